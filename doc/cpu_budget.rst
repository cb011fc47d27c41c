==================
Munas CPU budget
==================

1 Measured cost
===============

The bench list is built from measured runs. Every figure below comes from
ngspice on this 8-core machine with one thread per run, on the schematic
netlists, and names the run that made it. CPU seconds are ngspice's own
``rusage`` figures as the benches print them (``cpu_*_s``).

The table below gives the cost of each kind of run.

.. list-table::
   :header-rows: 1
   :widths: 36 24 40

   * - Run
     - Cost
     - Source
   * - delay line alone with its bias and load, 400 ns at code 16, ``tt``
     - 17.2 CPU s for the first-cut line of 313 transistors, 0.9 CPU s for
       the line of 41 transistors
     - scratch decks of the delay-line design, not kept
   * - whole channel, 300 mV at 17.5 MHz, ``tt``, no ``xtrtol``: trim,
       offset transient, transient of two conversions
     - 68 + 419 + 724 CPU s, 20.2 CPU min in all
     - ``signoff sim signoff/munas.toml channel --corner tt``
   * - one trimmed conversion, 100 mV at 20 MHz, without and with
       ``xtrtol = 7``
     - 448 and 236 CPU s at ``tt``, 451 and 232 CPU s at ``ss_cold``
     - ``make xtrtol-check``
   * - whole channel with ``xtrtol = 7``, 100 mV at 20 MHz and 500 mV at
       15 MHz, every corner
     - trim 56 to 86 s, offset 160 to 310 s, two conversions 370 to 580 s,
       712 to 1002 CPU s a run in CI
     - ``signoff sim signoff/munas.toml channel`` at each row's setting,
       and ``.ci/run`` on a clean clone
   * - edge bench, trim search and squarer over amplitude, every corner and
       frequency
     - 59 to 160 CPU s a run
     - ``signoff sim signoff/munas.toml edge`` and ``.ci/run``
   * - whole channel with the balance samplers, schematic integrator,
       100 mV at 20 MHz, ``ss_hot``
     - trim 64 s, offset 209 s, two conversions 453 s, 726 CPU s
     - ``signoff sim signoff/munas.toml channel --corner tt,ss_hot``, before
       the integrator was drawn
   * - whole channel on the extracted integrator, every row setting and
       corner
     - 1293 to 1931 s of wall time a run on a core of its own; the two ``ff_cold`` runs took 1823 and 1931 s, over 30 minutes
     - ``.ci/run`` on a clean clone
   * - edge bench with the 2 us run that reads the settled X
     - 491 to 741 s of wall time a run
     - ``.ci/run`` on a clean clone
   * - mismatch bench, one seed at ``ss_cold``: trim, integrator steps,
       comparator offset search
     - 205 to 233 CPU s a seed, 20 seeds
     - ``.ci/run`` on a clean clone
   * - the same with the channel model's runs (integrating runs on the tone
       and in offset mode, nominal CDAC transfer, comparator and noise)
     - 432 to 533 CPU s a seed as the bench prints it, about 8 minutes of
       wall time
     - second ``.ci/run`` on a clean clone of 2026-12-20
   * - drawn integrator: DRC (KLayout and Magic), LVS, extraction,
       settling at four corners
     - DRC 18 s, LVS 5 s, extraction 5 s, settling 43 to 49 s a corner, the layout fault 6 s
     - ``signoff run signoff/integrator.toml`` in ``.ci/run``
   * - gate-level power deck, first 600 ns (operating point, reset, first
       steps), ``tt``
     - 4965 time points and 708 CPU s at ``reltol`` 1e-4, 1767 time points
       and 193 CPU s with device bypass and ``reltol`` 1e-3, operating
       point included
     - scratch copies of the power deck, kept out of the tree
   * - gate-level power bench, one conversion at 20 MHz
     - 768 s of wall time on a core of its own
     - ``.ci/run`` on a clean clone
   * - model bench at 300 mV and 17.5 MHz: trim search, integrator steps,
       integrating runs on the tone and in offset mode, CDAC transfer,
       noise estimates, one conversion of the whole macro, and the same
       blocks again at 27 C and 1.8 V away from ``tt``
     - trim 188 to 236 s, integrator 229 to 257 s, conversion 346 to
       506 s, the 27 C blocks 410 to 489 s; 890 to 1500 CPU s a corner
       as the bench prints it
     - ``signoff sim signoff/munas.toml model`` at each corner, and the
       same figures in the second ``.ci/run`` of 2026-12-20
   * - ``adc_model``, one mismatch sample: CDAC mismatch deck, top-plate AC
       run, comparator noise
     - 2.7 to 4.5 CPU s a sample, 80 samples
     - ``signoff sim signoff/munas.toml adc_model --samples 20`` at each
       corner
   * - logic testbench, reset test and OpenROAD flow of ``munas_ctrl``
     - under 1 s of Icarus each; the flow 2.9 minutes of wall time on 2
       cores
     - ``signoff sim signoff/munas.toml logic_bench logic_reset logic_flow``

Two settings were each checked against a run without them before the
benches relied on them. ``xtrtol = 7`` in the channel decks moved ``vout``
at the end of integration by 0.028 mV at ``tt`` and 0.052 mV at ``ss_cold``
and the ``vin`` amplitude by 0.005% and 0.003%, within the 0.1 mV and 0.05%
that the plan allows (``make xtrtol-check``, 100 mV at 20 MHz). In the power
deck, over its first 600 ns at ``tt``, a 50 ps step cap moved the mean
supply power from 0.8110 to 0.8102 mW, and device bypass with ``reltol``
1e-3 moved it from 0.8086 to 0.8091 mW.

2 What it led to
================

The first-cut channel cost over 35 CPU minutes for one conversion. Three
changes brought a whole channel run, with its trim, offset transient and two
conversions, to 12 to 17 CPU minutes on the schematic.

- The delay line is two starved stages with switched loads, 41
  transistors in place of 313.
- The channel decks set ``xtrtol = 7`` after the comparison above.
- The trim runs two pairs of codes and a check on the front end alone
  instead of a sweep.

The gate-level power bench was slowed by two faults of its own. A control
output left undriven by the gate writer made the operating point fall back
to gmin stepping (see the failure notes), and the deck carried a 50 ps step
cap. Device bypass and ``reltol`` 1e-3 cut its time points by 2.8 times at
the cost above.

The drawn integrator then raised the cost again. Its extracted netlist
carries about a thousand coupling capacitors, and with it and the balance
samplers a whole channel run takes 22 to 32 minutes on a core of its own,
over the 30 minutes a run that the plan allows at ``ff_cold``. The channel bench's time-out is 60 minutes until that cost is
mended, and the overrun stands in ``signoff/pending`` (row
``channel-cost``). Every other bench's ``minutes`` is set at about twice its
worst measured run and never over 30.

3 CI
====

CI prints the wall time of the whole run and, from
``benches/cpu_report.py``, the CPU seconds of every bench run. The
``.ci/run`` on a clean clone on 2026-12-20 took 3753 s of wall time on 8 cores, for 32560 s of bench time in all. Its nine channel
runs were the longest single runs, and the last of them starts only when a
core frees, so the channel bench sets the wall time.

The second ``.ci/run`` of that day, with the channel model, the ADC model,
the logic benches and flow and two more planted faults, took 5379 s of wall
time, for 48425 s of bench time. The four model runs (967 to 1623 s each)
and the mismatch bench's model runs added most of it. CI is now three
times the 30 minutes that the plan aims at, and the overrun stands in
``signoff/pending`` with the channel's cost (row ``channel-cost``).
