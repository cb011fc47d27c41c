==================
Munas CPU budget
==================

1 Cost of each bench
====================

Every figure below is ngspice's CPU time with one thread per run, as the
command benches print it (``cpu_*_s``, from the operating system's account
of each ngspice process) or as a plain deck prints it (``cpu_deck_s``), and
names the run that made it. The CI machine of this project has changed
between runs: on the one used since 2026-12-21 the same integrator step
deck took 88 to 94 s a corner against 43 to 49 s before, so figures of the
two machines are not compared one to one.

The table below gives each large bench's cost per run before and after the
savings of section 2, beside the target of the plan. The figures after the
savings come from the clean-clone CI run of 2026-12-21, which had every
saving of section 2 except the edge bench's relative tolerance of 1e-3,
added after it.

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 18 12

   * - Bench
     - What one run holds
     - Before (CI of 2026-12-20, earlier machine)
     - After (clean-clone CI of 2026-12-21, this machine)
     - Target
   * - ``mismatch``
     - trim search, integrator steps, comparator offset, the model's
       integrating runs and nominal block runs
     - 432 to 533 s as printed (the report counted each seed twice)
     - 609 to 723 s
     - 7 min
   * - ``channel``
     - trim search, offset conversion, untrimmed and trimmed conversions
     - 1293 to 1931 s of wall time
     - 1667 to 2719 s
     - 18 min
   * - ``model``
     - blocks at the corner, one conversion, the blocks again at 27 C
     - 967 to 1623 s
     - 1310 to 2268 s
     - 15 min
   * - ``edge``
     - trim search with codes 0, 15, 16 and 31, 2 us run for the settled
       X, squarer over amplitude
     - 491 to 741 s of wall time
     - 769 to 865 s at ``tt``
     - 7 min

The measured causes were these. In a 225 ns front-end transient at ``tt``
(trim deck, one code) 3759 time points were taken, 606 of them rejected,
with 3.8 Newton iterations a point, and device loading took 89 of the 118 s
of the transient. Expanding the netlist took 17 s before the first point,
and this time grows faster than the number of transistors (100 transistors
1.2 s, 400 transistors 8.6 s, the header's model files alone 0.6 s). The
front-end deck holds 684 transistors: the phase generator 284, the
extracted integrator 251, the kit buffers of the pins 84, the delay line
41. One conversion of the whole macro took 19452 time points in its first
1.6 us at ``tt`` (a mean step of 82 ps, 27% rejected, 4.7 iterations a
point), spread evenly over the run, so the many edges of the phase
generator, the SAR clock and the logic set the step, not ``tmax``.

A second profile took the offset conversion of the channel bench at
``tt``, 100 mV and 20 MHz, with every node saved (scratch run of
2026-12-21, one ngspice at a time on this machine, the integrator from its
extracted layout and every other block from its schematic). Its 2.13 us
took 19737
time points, 880 to 1010 every 100 ns from reset to the last bit, so the
SAR phase adds only a tenth to the rate that the tone sets in the front
end. Each step was put to the node that moved most in it: of the steps
under 40 ps, 40% fall in the phase generator, 17% in the delay line, 9% in
the integrator, 7.5% in the squarer, and most of the rest on the SAR and
offset clocks and their kit buffers. Each edge of a kit cell's stage takes
6 to 13 points, and the phase generator passes its edges through chains
of up to three ``dlygate4sd3_1`` cells of four stages each. In a front-end
transient at ``tt`` with every delay gate of the phase generator replaced
by a ``buf_2`` (a probe of the cost, not a design) the time points fell
12% and the CPU time 19%. The first 0.5 us of the same conversion spent 76%
of its time loading devices (4.5 Newton iterations a point), 9% factoring
and 2.3 s expanding the netlist. The 14 kit buffers that drove the macro's
output pins were 84 of its transistors.

The phase generator was mended next (failure note 4.11): each X-side drive
is now a latch held by its vref-side drive, which keeps the sampling order
by construction where three delay gates kept it by a margin, and thirteen
delay gates became three. The design gains with it: the order holds at any
corner and mismatch, the X side tracks from the start of its pulse, the
slow corners read 100 mV at 20 MHz about 0.6% closer to ``tt`` (``ss_cold``
-1.97% against -2.61%, ``ss_hot`` -1.84% against -2.42%; ``signoff sim
signoff/munas.toml channel`` at each corner, 2026-12-21, against the second
clean-clone CI run; the integrator from its extracted layout, every other
block from its schematic, and the same figures in the third CI run) and ``tt`` reads 300 mV at 17.5 MHz +0.71% against
+0.64%. One front-end transient at the trimmed code took 21% less CPU at
``tt``, 29% at ``ss_cold`` and 22% at ``ff_cold``, and the integrating run
17%, 16% and 23% less (scratch comparison, failure note 4.11). The power
bench's deck, run with each generator at ``tt``, 100 mV and 20 MHz, read
0.8994 against 0.9017 mW.

2 Savings and their checks
==========================

Each saving was compared with a run without it by ``make saving-check``
(``benches/saving_check.py``, runs of 2026-12-21 with the integrator from
its extracted layout and every other block from its schematic): at 100 mV
and 20 MHz, at ``tt`` and
``ss_cold``, one trimmed conversion of the whole macro (``vout`` held for
the CDAC, the ``vin`` amplitude over the integrated periods, the code) and
one front-end transient at the trimmed code (peak and trough edge errors,
held X difference, line delay, mean of X over the last two periods) are run
with and without it. The plan allows 0.1 mV on ``vout`` and 0.05% on the
amplitude. The table gives the larger shift of the two corners and the CPU
time of the run with the saving against the run without it.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Saving
     - Largest shift, ``tt`` and ``ss_cold``
     - CPU time
   * - Integrator fingers merged into one device with the total width and
       ``nf`` (``tools/merge_fingers.py``, 251 fingers to 102 devices, 6
       tied dummies dropped)
     - ``vout`` 0.022 mV, amplitude 0.003%, code unchanged; edges
       0.011 ns, held difference 0.006%, X 0.002 mV
     - conversion 17 to 18% less, front end 25 to 31% less
   * - ``xtrtol = 7`` (run again on the merged netlist)
     - ``vout`` 0.052 mV, amplitude 0.007% at ``ss_cold``; 0.028 mV and
       0.005% at ``tt`` in the first check
     - conversion 41% less at ``ss_cold``
   * - Relative tolerance 1e-3 in place of the header's 1e-4 for the edge
       bench's trim search, whose rows are the edges themselves
     - edges 0.075 ns, held difference 0.049%, line delay 0.0012 ns, X
       0.052 mV over a 225 ns transient. The settled-X run took it too in
       the clean-clone CI run of 2026-12-21 (09:47), and over its 2 us X
       moved up to 13.4 mV (failure note 5.22), so that run takes 1e-4
       again
     - front end 31 to 35% less
   * - The macro's output pins (``code``, ``done``, ``no_tone``) driven
       by the logic bridge in place of 14 kit buffers; no block of the
       macro loads them, and the analog blocks keep their kit buffers
     - none: the same time points, and ``vout``, amplitude and code equal
       to the last digit at both corners
     - conversion 9.5% less at ``tt``, 13% less at ``ss_cold``
   * - Charge tolerance (``chgtol``) of 2e-14 C in place of ngspice's
       1e-14 for the front-end decks: trim searches and the integrating
       runs of the model and mismatch benches
     - front end at the trimmed code: edges 0.037 ns, held difference
       0.018%, line delay 0.008 ns, X 0.022 mV; integrating runs: gain
       0.034%, fall a step in offset mode 5.6 uV, ``vout`` before the
       first transfer 0.3 uV; trim code unchanged (11 at ``tt``, 6 at
       ``ss_cold``). The trim searches of the nine channel settings, run
       again with it (``signoff sim``, 2026-12-21), kept the code of the
       clean-clone CI run at eight; at ``ff_cold``, 100 mV and 20 MHz they
       took 15 in place of 14, a near tie (sums of squared edge errors 0.66
       and 0.63 ns2 against 0.62 and 0.65 without it), with the worse edge
       at 0.76 ns in place of 0.74 ns
     - front end 11 to 17% less, integrating runs 21 to 25% less
   * - Power bench: charge tolerance of 2e-14 C and a largest step of
       2 ns (``tran 2n``) in place of 0.5 ns; the bench runs at ``tt``
       only, and its mean supply current is the charge drawn over the
       conversion
     - at ``tt`` (``signoff sim``, 2026-12-21): 0.83269 against 0.83526 mW
       (0.31%), the conversion's length unchanged (2.1706 us). With
       ``chgtol`` alone: 0.83507 mW, and the conversion 120 ns shorter,
       one synchroniser decision taken on another step edge. At
       ``ss_cold`` the bench's operating point is false with device bypass
       (the kit buffers at mid-rail, ``vref`` at 0.93 V) with and without
       the saving, so that corner was run without bypass: 0.62826 against
       0.62894 mW (0.11%)
     - 877 against 1383 CPU s at ``tt``, 1419 against 1868 s at
       ``ss_cold`` without bypass (runs at different hours of the same
       day on a shared machine)
   * - Every transient of a trim search, and the edge bench's settled-X
       run, in one ngspice session (pipe mode): one expansion of the
       circuit and one mismatch draw for all of them
     - none at ``tt``: the edges, held difference, line delay and X of the
       transient at the trimmed code are equal to the last digit
     - one expansion a search in place of three to five (about 20 s each
       on the front end)
   * - Front-end pins that only hold a level (offset mode, the enables, N
       select, trim code, and the integrator's clear and reset where they
       do not step) driven by a DC source on the pin in place of a kit
       buffer, in the edge bench's trim search and settled-X run only;
       pins with edges keep their kit buffers (``make saving-check``, entry
       ``saving_pin_sources``, 2026-12-21)
     - front end: edges 0.043 ns at ``tt`` (0.023 ns at ``ss_cold``), held
       difference 0.020% (0.003%), line delay 0.0025 ns (0.0034 ns), X
       0.007 mV (0.003 mV); integrating runs: gain 0.016% (0.004%), fall a
       step in offset mode 2.7 uV (2.2 uV), ``vout`` before the first
       transfer 0.15 uV (1.1 uV). The edge bench at ``ss_cold`` at 15, 17.5
       and 20 MHz (``signoff sim``, 2026-12-21) kept the trim codes of the
       third clean-clone CI run (13, 9, 6), ``error_ns`` within
       0.0002 ns, the settled X within 0.033 mV and the line's step to the
       last digit
     - front end 30% less at ``tt``, 34% at ``ss_cold``; integrating runs
       6% and 19% less; an edge run at ``ss_cold`` 359 to 399 CPU s
       against 523 to 560 s in that CI run

The model bench no longer runs the integrator's driven steps, whose gain
it only printed beside the gain from the phase generator's own phases. The
integrator step deck, which simulates the merged integrator in
``signoff/munas.toml``, took 38.9 CPU s at ``tt`` against 95.8 s on
Magic's own netlist in ``signoff/integrator.toml`` (``signoff sim``, one
run each, 2026-12-21).

3 Savings tried and not used
============================

The savings below were run through the same check and failed it.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Saving
     - Outcome
   * - Device bypass
     - At ``ss_cold`` the operating point of the macro came out false
       (``vref`` at 0.93 V, the clock buffers at mid-rail), and the
       conversion ended at once. The same happened earlier (failure note on
       bypass). At ``tt`` the front end took about the same CPU time with
       and without it.
   * - DC pins of the front end through 1 kOhm in place of kit buffers
     - 15% less CPU and no shift at ``tt``, but at ``ss_cold`` the
       operating point took another path (true gmin stepping), the phase
       generator started in another state and X swung 121 mV, which moved
       the edges by 0.94 ns. That check ran on the phase generator with
       delay-gate chains; a DC source on the pin, on the latched
       generator, passed it (section 2).
   * - The macro's 18 controls of the analog blocks driven by the logic
       bridge in place of kit buffers (``saving_control_buffers``), or
       only its 11 controls of the CDAC's bits and the comparator clock
       (``saving_cdac_buffers``), 2026-12-21
     - All 18: 25% less CPU on a conversion at ``tt`` and 22% at
       ``ss_cold``, the code unchanged, but ``vout`` moved 1.09 mV at
       ``tt`` (0.59 mV at ``ss_cold``). The 11 of the CDAC and the
       comparator: 16% and 11% less, ``vout`` moved 0.94 mV at both
       corners. Both are over the 0.1 mV allowed: the bits step the
       bottom plates while the top plate tracks ``vout``, and their edges
       set what it holds. The buffers stay (failure note 5.26).
   * - DC sources on the static pins of the channel, model and mismatch
       benches' front-end decks (``saving_pin_sources``, 2026-12-21)
     - The check passed (section 2), but the channel bench at ``ss_cold``,
       100 mV and 20 MHz then trimmed to code 5 in place of 6 and read
       -3.03% against -1.97%, and the mismatch seeds drew other front-end
       devices, of which 14 of 20 read within 3% against 19 of 20 on the
       draw of the CI run (failure note 5.24). Not used there; the edge
       bench takes it.
   * - Relative tolerance 1e-3 for the trim search
     - The front-end transient at the trimmed code took 31 to 35% less CPU
       and moved its edges by up to 0.075 ns, the held difference by
       0.049% and X by 0.052 mV. In a whole sign-off run that shift turned
       a near tie of the trim at ``ss_cold`` and 20 MHz (sums of squared
       edge errors 0.31 and 0.42 ns2 for codes 6 and 5 at 1e-4, 0.36 and
       0.35 at 1e-3) to code 5, and 100 mV then read -3.68% against -2.61%
       at code 6.
   * - Relative tolerance 1e-3 for the integrating runs of the model and
       mismatch benches
     - 22 to 25% less CPU, but the gain from the held X difference to the
       fall of ``vout`` moved 0.24% at ``tt`` (0.07% at ``ss_cold``) and
       the fall a step in offset mode 34 uV, more than the 0.1 mV that
       ``vout`` may move over a conversion.
   * - Relative tolerance 1e-3 for the macro
     - The control logic's co-simulation stopped with "time reversal" in
       Icarus at 0.637 us at both corners, because a rejected time point
       stepped back past an event that Icarus had already taken.
   * - Charge tolerance of 2e-14 C for the macro
     - 21 to 25% less CPU on a conversion, and the code did not change,
       but ``vout`` moved 0.235 mV at ``ss_cold`` (0.054 mV at ``tt``),
       over the 0.1 mV allowed, so the macro keeps ngspice's 1e-14.
   * - Charge tolerance of 4e-14 C for the front end
     - 25% less CPU than 1e-14, but the edges moved 0.056 ns and the held
       difference 0.039% at both corners, half as far as the relative
       tolerance that flipped a trim; 2e-14 is used.
   * - ``trtol`` of 14, 20 and 35 for the front end
     - 18, 20 and 31% less CPU on a front-end transient at ``tt``, code 0
       (scratch runs), with the held difference moved 0.065, 0.17 and
       0.64%, against 0.014% for a charge tolerance of 2e-14 at 19% less.
   * - Time step of the trim searches (``tstep``, which also sets the
       largest step) of 0.2 or 0.5 ns in place of 0.1 ns
     - Two thirds of the front end's accepted steps sat at the 0.1 ns
       cap, over 81% of the simulated time (scratch run at ``tt``, code
       0), and the check took 17 to 23% off a front-end transient. But at
       the trimmed code the edges moved 0.116 ns at ``tt`` with 0.2 ns and
       0.080 ns at ``ss_cold`` with 0.5 ns, and the line delay 0.114 ns:
       the starved ramps of the delay line cross their thresholds between
       points. For the integrating runs, on top of the charge tolerance,
       0.5 ns moved the gain 0.011 to 0.027% and the fall a step in offset
       mode 3.9 to 8.4 uV (0.2 ns: 0.008 to 0.052%, 1.8 to 4.7 uV) and took
       15 to 19% off, but in two mismatch samples at ``ss_cold`` (``signoff
       sim``, seeds 1 and 2) the model's reading moved by 0.12 and 0.04%
       against the second clean-clone CI run, more than the 0.1 mV of
       ``vout`` allows at 100 mV. Not used.
   * - ``itl4`` of 20 and 40 for the macro
     - the same 6147 time points and 1568 rejections on 0.5 us of the
       offset conversion at ``tt`` as with 10: the rejections come from the
       time-step control, not from Newton iterations that run out.
   * - ``tmax`` of 1 or 2 ns for the macro, and Gear integration
     - 1.6 us of the macro at ``tt`` took 19225 and 19253 time points
       against 19452 (the step is set by the edges), and Gear took 28973
       points and 37% more CPU.

4 CI
====

CI prints its wall time and, from ``benches/cpu_report.py``, the CPU
seconds of every bench run and their sum for each bench. The report of the
CI run of 2026-12-20 counted each mismatch seed twice, its total and its
parts; it now takes the total where a bench prints one. ``signoff run``
takes its runs in the order of the locked rows, so the power bench, a
single run, starts only after the channel, model, mismatch, integrator
step, edge, comparator noise and ADC model runs, and the faults follow
the last run.

Three clean-clone ``.ci/run`` runs were made on 2026-12-21 on 8-core
machines of the same kind, whose speed moved by about a fifth with their
other load over the day (the same channel conversion took 5 to 20% more
CPU in the second run). The third ran on a fresh machine of that kind.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - 
     - First (03:36), savings of the previous section up to the session
       search
     - Second (09:47), with the output pins, the charge tolerance, the
       power bench's step, the edge bench's tolerance and the integrator's
       configuration alongside
     - Third (16:17), with the mends of failure notes 5.21 and 5.22 and
       the latched X-side drives of the phase generator (failure note 4.11)
   * - channel, 9 runs
     - 18565 s (1667 to 2719 s a run)
     - 19080 s (up to 2467 s)
     - 13852 s (up to 1888 s)
   * - mismatch, 20 seeds
     - 13513 s (609 to 723 s)
     - 12796 s (up to 789 s)
     - 9498 s (up to 560 s)
   * - edge, 12 runs
     - 8769 s
     - 6421 s (up to 638 s)
     - 6562 s (up to 640 s), with the settled-X run at 1e-4 again
   * - model, 4 runs
     - 7320 s (1310 to 2268 s)
     - 6275 s (up to 1901 s)
     - 5314 s (up to 1614 s)
   * - power
     - about 1300 s, started at 109 minutes
     - 947 s, started at 97.7 minutes
     - 1107 s, dispatched last of the large runs
   * - faults
     - not reached
     - 433 s, set by the ADC fault's 80 runs of ``adc_model``
     - 391 s
   * - all runs
     - about 56000 s; stopped at 115 minutes
     - 49848 s; 7273 s of wall time (121 minutes)
     - 39519 s; 6121 s of wall time (102 minutes)

The second run ended SIGNOFF FAIL: ``sampling_edge`` read 22.2 ns at
``ff_cold`` and 15 MHz from a measure that took the wrong half cycle where
the squarer leads the tone, and its settled-X run, at the search's
tolerance of 1e-3, moved ``x_offset_edge`` (failure notes 5.21 and 5.22).
Both are mended after it; the tree with those two mends has not been
through a whole CI run. The settled-X run at 1e-4 adds about 1500 CPU s,
about 3 minutes on 8 cores, so on this machine CI would take about 124
minutes, over the 70 of the plan and over the 120 after which nothing
lands (pending ``channel-cost``). The phase generator, which set 40% of
the macro's time steps, was mended after it (section 1).

The third run ended SIGNOFF OPEN for ``signoff/munas.toml``, with the three
X offset rows failing on the pending list and ``mismatch_yield`` passed at
0.95 on that run's draw, and SIGNOFF PASS for ``signoff/integrator.toml``.
It took 39519 CPU s, a fifth less than the second, and 6121 s of wall time on 8 cores: under
the 120 minutes after which nothing lands, over the 70 of the plan. The
run's CPU divided over 8 cores is 82 minutes; the other 20 come from the
order of the runs, which puts the power bench (1107 s alone) after every
large run, and from the faults, which follow the last run.

A fourth clean-clone ``.ci/run`` was made on 2026-12-21, started at 21:52,
with the edge bench's static pins driven by DC sources (section 2) and no
other change to any deck; every other bench's figures equal the third
run's to the last digit. It ended SIGNOFF OPEN on the three X offset rows
alone, as the third, and SIGNOFF PASS for the integrator. It took 6029 s of
wall time (100.5 minutes) and 39055 CPU s: channel 14981 s, mismatch
10307 s, edge 4275 s (286 to 454 s a run against 441 to 640 s), model
5290 s, power 1080 s. The channel and mismatch runs took about 8% more CPU
time than the same decks in the third run (a channel run's tone transient
7 to 13% more), while the model and power runs took about the same, so the
machine's speed moved during the run. The edge bench's saving of about
2300 CPU s went into that: the run's CPU divided over 8 cores is 81
minutes, the power bench started at about 78 minutes, and the wall time
fell by 1.5 minutes.

5 What is left for 70 minutes
=============================

Three findings of 2026-12-21 set what is left.

- The cost grows with the number of transistors in a deck, not with their
  activity. Device loading takes three quarters of a macro transient (4.6
  Newton iterations a point, a quarter of the points rejected), and
  dropping 108 of its 592 transistors (the 18 kit buffers of the controls,
  quiet most of the time) took 21% off 1 us of the macro at ``tt``
  (scratch profile of 2026-12-21, integrator from its extracted layout,
  every other block from its schematic), and dropping the thirteen buffers of the front end's
  static pins took 30 to 34% off a front-end transient. An absolute current tolerance of 1e-10 A or a
  voltage tolerance of 1e-5 V moved the macro's cost by under 1%, and
  KLU, already used, saves a fifth against ngspice's own solver.
- Every saving that moves the front end's edges by a few hundredths of a
  nanosecond can flip the near tie of the trim at ``ss_cold`` and 20 MHz,
  where one code moves the reading by about 1%, and every change to the
  devices that come before the timing path in a deck redraws the mismatch
  samples (failure note 5.24). Savings in the channel, model and mismatch
  benches wait for the slow-corner tracking to be mended (design review
  record, DR-25), which is what makes the tie matter.
- The power bench runs last and alone for 15 to 20 minutes. Its operating
  point with device bypass is false at ``tt`` too, which starts the
  conversion about 0.8 us late; without bypass in the operating point it
  converts in 2.29 us in place of 3.17 us but took 1240 against 1002 CPU s
  in a scratch run of 2026-12-21 at ``tt`` (failure note 5.25, pending
  ``power-bench-sequence``). A reset pin that
  starts high and falls after 1 ns, to make the buffer behind it move,
  gave an operating point drawing 1.3 A and was stopped.

Neither saving on the macro's control buffers passed its check (section 3).
