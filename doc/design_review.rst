==========================
Munas design review record
==========================

1 Findings on the plan
======================

The plan was reviewed before any circuit existed by readers who had no part
in it and were given only the requirements and the plan. Each finding below
names the failing case, its severity, the fix now in the design and the test
or run that covers it. Where that test belongs to later work, the entry says
so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - 300 mV at 17.5 MHz: a separate 40-unit pedestal capacitor and the
       top-plate parasitic put every code 3.9 to 4.9% high.
     - serious
     - Pedestal from bits 5 and 3 held high while sampling, array kept at
       1024 units, gain set end to end with ``(1 + Ctop / 1024 Cu)``.
       ``Csp``, ``Csn`` and ``Chp`` share one MIM unit cell.
     - ``cdac_transfer`` (stretch row ``cdac_slope``) at every corner,
       ``code_typical``, and ``model_agreement`` (the channel model against
       one transistor conversion at every corner).
   * - DR-2
     - The macro's load on the tank changed with the integrate phase, and the
       error was taken against the nominal ``vpk``.
     - serious
     - Samplers run on every step; outside integrate each transfer returns
       the charge to ``vref`` (``phi2d``). The error is taken against the
       amplitude at ``vin``.
     - ``channel`` prints ``vin_amplitude_mv`` and ``vin_vs_vpk_pct`` and
       takes its error against the measured amplitude. A run at N = 1
       against N = 8 is not made.
   * - DR-3
     - A tank started with ``uic`` left X 0.1 V off ``vref``; -2.9% at
       100 mV.
     - serious
     - No ``uic``. A current source carries the steady-state inductor
       current through the operating point and steps to zero at t = 0
       (``benches/tank.inc``).
     - ``channel`` and ``edge`` print ``x_offset_mv``; the project's rows
       ``x_offset_100mv``, ``x_offset_500mv`` and ``x_offset_edge`` hold its
       magnitude to 2 mV at every corner. The edge bench measures 2.9 to
       5.7 mV with the samplers dumping, so that row is unmet and pending.
   * - DR-4
     - CI time could not close with the planned bench list.
     - serious
     - One conversion's CPU time was measured first and the bench list
       built on it (CPU budget, section 2 of the datasheet).
     - ``.ci/run`` prints its wall time and every run's CPU time.
   * - DR-5
     - A stopped tone froze the step domain; the next conversion held 5 of 8
       steps.
     - serious
     - The SAR domain clears the step domain and the enable latch of the
       phase generator during ``rst_n``, every reset phase and every
       timeout; the clear is released through two flip-flops on
       ``step_clk``; ``arm`` rises only after ``int_done`` reads low.
     - In ``rtl/munas_ctrl.sv``. ``logic_bench`` stops ``step_clk`` after 3
       of 8 steps and just after ``int_done``, holds it past the time-out
       and restarts it in reset and in integrate. ``logic_reset`` also runs
       with ``step_clk`` stopped.
   * - DR-6
     - One conversion per delay code and one offset conversion left up to
       1.3 ns of edge error and 1.1 LSB of offset noise.
     - serious
     - The tester procedure averages four conversions per code, keeps the
       middle of the plateau and stores the mean of 16 offset conversions in
       quarter LSBs.
     - The ``model`` bench runs the procedure on the channel model with
       the comparator noise at 300 mV and 17.5 MHz at every corner, and the
       ``mismatch`` bench at 100 mV and 20 MHz for each sample. Both print
       the edge error of the code kept (``tester_edge_error_ns``) beside the
       delay-line bench's code. Unit tests of the trim procedure cover the
       tie rule on plateaus stepped up and down. The channel bench trims on
       the front end.
   * - DR-7
     - No noise line in the budget.
     - minor
     - Noise line at 2 sigma in the budget.
     - ``comparator_noise`` at every corner. The channel model draws the
       comparator, hold and sampler noise in every conversion, and the
       mismatch bench prints each sample's error with the noise and without
       it (``model_error_noiseless_pct``).
   * - DR-8
     - Offset captured 0.5 us after tone-off saw a 47 mV ring.
     - minor
     - Wait 2 us after tone-off, discard the first result.
     - A unit test of the trim procedure on a ringing tank: after the 2 us
       wait the stored offset matches the silent tank, and 0.5 us after
       tone-off without the discard it is 12 quarter codes off. The channel
       bench captures the offset on a silent tank.
   * - DR-9
     - With ``step_clk`` rising at a sample cycle only N - 1 transfers reached
       ``Ci``.
     - minor
     - ``step_clk`` rises as each transfer cycle begins; the phase generator
       latches ``int_en`` and the counter counts on that edge.
     - ``channel`` counts ``phi2`` pulses (row ``phi2_count``, N = 8).
       ``logic_bench`` counts the transfers at N = 1, 2, 4 and 8 on its
       model of the phase generator.
   * - DR-10
     - The shortest delay came within 0.3 ns of the need at ``ss_cold``.
     - minor
     - ``d0`` near 5 ns, LSB near 0.55 ns.
     - ``edge`` prints ``line_code0_ns``, ``line_code31_ns``, ``need_ns`` and
       ``span_margin_ns`` at every corner.
   * - DR-11
     - Standard-Vt switches near 1.0 V measured tens of kOhm at ``ss_cold``.
     - serious
     - LVT switches and drivers near 1.0 V.
     - ``integrator_settling`` and the channel rows at ``ss_cold``. The
       hold-droop figure at ``ss_hot`` is not built yet.
   * - DR-12
     - A 4 fF DAC unit moved the DAC gain term by up to 1%.
     - minor
     - 9.2 fF unit (2 x 2 um), 50 pF ``vref`` decoupling.
     - ``cdac_transfer`` at every corner.
   * - DR-13
     - Squarer delay changed with amplitude and was neither budgeted nor
       measured.
     - minor
     - At most 0.5 ns from 100 to 500 mV.
     - ``edge`` prints ``squarer_spread_ns`` (stretch row
       ``squarer_spread``). The first-cut squarer misses it at the ``ss``
       corners; see the squarer note.

2 Second reading of the plan
============================

A second reading of the plan and the specification raised the three cases
below. Each entry gives the case, what was run or built for it and where it
stands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Run or fix
     - Standing
   * - R2-1
     - One offset code captured at N = 8 and used at N = 1: the single
       charge injection of the reset switch is divided by N, so the stored
       code is wrong by about 2.7 codes at 100 mV.
     - The channel bench captures the offset at the N of the conversion it
       corrects, which is the rule for the tester as well: one stored code
       for each ``nsel`` setting.
     - Holds for the plan. A unit test of the trim procedure at 100 mV and
       N = 1 reads about 10% high with the offset captured at N = 8 and
       within half an LSB with the one captured at N = 1. The 100 mV, N = 1
       run on transistors is not made.
   * - R2-2
     - Transferring the peak means ``Csp``'s X-side plate lands on the
       virtual ground, so the junctions on that plate add ``Cp / 2 Cs`` to the
       gain, and ``Cp`` moves apart from the MIM over corners.
     - The effect is real and is set into the gain end to end. The fix that
       was proposed (joining the X-side plates in transfer) was worked
       through: the two X-side charges are equal and opposite, so the joined
       node carries no charge and nothing reaches ``Ci``. It is not used. The
       switches on that plate are kept small instead, and the channel rows
       at every corner measure the remaining spread.
     - The proposed fix is wrong; the case stays open until the corner runs
       of the channel show the spread inside its 0.8% line.
   * - R2-3
     - The output was the raw code minus the quarter-LSB offset, rounded to
       a whole code, which adds up to 0.5 LSB (3.2% at 100 mV in the worked
       example).
     - ``code[11:0]`` now carries two fraction bits, the raw code times four
       minus ``offset_code``, clipped at 0. The channel bench takes the
       offset's fraction from the top-plate residue of the settled offset
       conversion.
     - Fixed.

3 Findings on the first cut
===========================

The first cut was read as netlists and block results and timed on 400 ns of
the whole channel. A further reader, given the changed plan and the
specification, worked through it by reading and arithmetic. Each finding
below gives the failing case, its severity, the fix now in the design and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - One whole-channel conversion had not finished after 35 CPU minutes,
       so no channel row could be measured. The delay line held 391 of the
       macro's 988 transistors.
     - serious
     - Delay line of two starved stages with binary switched MIM loads
       (41 transistors), a trim from two pairs of codes and a check, no
       50 ps step cap in the power bench. ``xtrtol`` as DR-21 allows.
     - Every channel row measured in CI. ``.ci/run`` prints each run's CPU
       time, and the CPU budget keeps the measured figures.
   * - DR-15
     - MIM copies drawn with ``m`` alone share one mismatch draw, so the
       CDAC MSB moved by a unit's sigma, 22.6 times its true value.
     - serious
     - CDAC bits carry ``mult`` equal to their copies. ``Chp``, every
       ``Ci`` unit and the delay line's loads are one instance per unit.
     - ``cdac_mismatch`` (stretch row ``cdac_dnl``, 20 fixed seeds at every
       corner) prints each bit's weight error, whose spread falls as one
       over the square root of the bit's units.
   * - DR-16
     - ``Ci`` units of 21.83 um squares against ``Cs`` of 15.66 um moved
       ``Cs/Ci`` by 0.34% over the cap corners.
     - minor
     - Each ``Ci`` unit is the common 15.66 um unit and one fractional
       square (``ci_frac``), about 0.02% over the cap corners.
     - The channel rows at every corner and ``cdac_transfer``.
   * - DR-17
     - X sits off ``vref`` with the samplers running.
     - minor
     - Partly fixed. The shift that grew with the tone came from the
       samplers' kicks, both in the sample cycle, not from the switches'
       gate area. Balance samplers in the transfer cycle kick X every half
       period, and the edge bench reads X once it has settled (failure note
       on the sampler kicks). On the extracted integrator X still sits 1.0
       to 3.0 mV off ``vref`` in the channel runs and up to 8.1 mV on the
       edge bench at ``ss_cold``.
     - ``x_offset_edge``, ``x_offset_100mv`` and ``x_offset_500mv`` at every
       corner, missed and pending.
   * - DR-18
     - The comparator noise bench typed in its own copy of the input pair.
     - minor
     - ``benches/comparator_noise.py`` copies the pair, cascodes and tail
       from the cell's netlist and fails when there is no such pair.
     - ``comparator_noise`` and its unit tests.
   * - DR-19
     - The gain end to end had never been seen in one conversion.
     - serious
     - The first whole conversion at ``tt`` set ``ci_frac``. Its code and
       gain error are in the channel's failure note.
     - ``code_typical`` and ``model_agreement``.
   * - DR-20
     - The OTA's sampled noise was missing from the noise budget.
     - minor
     - A ``.noise`` estimate of the integrator in hold, as the CDAC samples
       it, at N = 1 and 8.
     - ``integrator_noise`` (stretch rows ``integrator_hold_noise_n1`` and
       ``integrator_hold_noise_n8``). The model's noise terms come later.
   * - DR-21
     - ``xtrtol`` accepted on a check too coarse for 100 mV.
     - serious
     - ``xtrtol`` is set only where ``vout`` at the end of integration moves
       by at most 0.1 mV and the ``vin`` amplitude by at most 0.05% at
       100 mV and 20 MHz, at ``tt`` and ``ss_cold``.
     - ``make saving-check`` (saving ``xtrtol``), recorded in the CPU budget.
   * - DR-22
     - The gate-level power bench capped its step at 50 ps and was set at
       15 CPU minutes.
     - serious
     - The step is set by the simulator (0.5 ns at most), checked once
       against a capped run, and the bench's time comes from a measured
       run.
     - ``supply_power`` and the CPU budget.
   * - DR-23
     - A straight two-code trim on a delay that bends missed by 0.25 ns,
       and a long code at 20 MHz made no sampling pulse.
     - minor
     - Switches scaled with their loads for equal ``Ron * C``. The trim
       estimates from codes 0 and 31 (the edge at code 0 and the line's
       slope), runs the two codes on either side, and runs a neighbour
       while the chosen code misses by more than half an LSB. Codes whose
       line passes half a period are not used for the edge.
     - ``sampling_edge`` at every corner, with the delay at codes 0, 15, 16
       and 31 printed (``line_bend_ns``), and the ``delayline`` bench.
   * - DR-24
     - One truncated offset conversion left up to 1 LSB of offset error.
     - minor
     - The channel bench stores the offset with its residue's fraction, less
       half an LSB.
     - The channel rows at 100 mV, and a unit test of the stored code.

4 Findings of the corner, mismatch and layout runs
===================================================

The channel was run at every corner, each block's shortest bench at the
crossed corners, the mismatch bench with 20 seeds at ``ss_cold``, and the
integrator was drawn and extracted. These findings came from the project's
own runs and are numbered apart from the review's (C-1 to C-9). Each finding
below gives the failing case, its severity, the fix now in the design and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C-1
     - The vref-side switch of each sampler opened only 35 to 48 ps before
       the X side at ``ss_cold``, and after it in 4 of 20 mismatch samples,
       where the trim found no sampling edge. Opening the X side first
       lowers the gain by about 1.75%.
     - serious
     - Three delay gates on each X-side drive in place of one.
     - The mismatch bench (every sample must trim) and the channel rows at
       the ``ss`` corners.
   * - C-2
     - In the first drawn integrator the two balance capacitors stood side
       by side with adjacent tracks, and 27 fF between their floating top
       plates lifted X 5.5 mV above ``vref`` at 300 mV, against 0.8 mV on
       the schematic. Figures from the edge bench at ``tt`` and 17.5 MHz, extracted
       and schematic (failure note on the sampler kicks).
     - serious
     - The balance units sit in the sampling array, apart, and their tracks
       lie between quiet nets (4.5 fF left).
     - ``x_offset_100mv``, ``x_offset_500mv`` and ``x_offset_edge`` on the
       extracted integrator.
   * - C-3
     - The comparator's noise estimate reached 0.435 mV at the crossed
       corner ``ff_hot_lowv_rclow``.
     - serious
     - Integrating capacitors 4 by 4 um in place of 3 by 3 um.
     - ``comparator_noise`` and the crossed-corner record.
   * - C-4
     - The extracted integrator gives a 2% larger step than its schematic,
       so the channel read 2.1% high at ``tt``.
     - serious
     - The ``Ci`` fraction was set again from a whole conversion at ``tt``
       on the extracted integrator.
     - ``code_typical`` and the other channel rows on the extracted
       integrator.
   * - C-5
     - ``ss_cold`` reads 100 mV at 20 MHz about 3% below ``tt`` because the
       X-side gates track slowly there. Doubling them narrows the spread to
       1.2% but takes the extracted integrator's settling over 30 ns.
     - minor
     - Not fixed. The ``Ci`` fraction centres the corners.
     - The channel rows at every corner. Pending until the settling has
       margin.
   * - C-6
     - The row ``integrator_settling_extracted`` cannot be signed off while
       its bench loads the integrator with the undrawn CDAC.
     - minor
     - Fixed as DR-27 below.
     - ``integrator_settling_extracted`` in ``signoff/integrator.toml``.
   * - C-7
     - The comparator's offset under mismatch (sd 14.5 mV, worst -36.7 mV at
       ``ss_cold``) nearly uses up the 40-LSB pedestal, so the offset
       conversion may clip at code 0.
     - serious
     - Not fixed.
     - Pending. ``logic_bench`` checks a code clipped at 0, and the
       mismatch bench's model captures each sample's offset with its own
       comparator offset.
   * - C-8
     - The OTA's phase margin moves about 8 deg with the resistor corner,
       60.7 deg at ``ss_cold_rclow`` with N = 8.
     - minor
     - Not fixed.
     - Pending, with the crossed-corner record.
   * - C-9
     - The edge bench read X about 200 ns after the tone starts, a
       start-up transient of the high-pass node.
     - minor
     - The bench runs a 2 us transient at the trimmed code and reads X over
       its last two periods.
     - ``x_offset_edge``.

5 Findings on the drawn channel
===============================

The landed channel with its drawn integrator was read and run again at its
corners, and one reader worked cases through the changed plan by hand. The
findings are numbered as in the review. Each gives the failing case, its
severity, the fix and the test or run that covers it. Items marked open are
listed in ``signoff/pending`` and belong to the work on the slow corners
(DR-25, DR-28 to DR-33) or on the offset headroom (DR-35).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-25
     - Both slow corners read 100 mV at 20 MHz about 3.5 LSB below ``tt``
       (+0.98% at ``tt``, -2.42% at ``ss_hot``, -2.61% at ``ss_cold``), and
       the sampling gates' resistance was never measured.
     - serious
     - Partly fixed. The X-side drives of the phase generator are latches
       held by the vref-side drives (failure note 4.11), so the X side
       tracks from the start of its pulse: in ``signoff sim`` runs of
       2026-12-21 and in the clean-clone CI run of that day at 16:17
       (extracted integrator) ``ss_cold`` read -1.97% and ``ss_hot`` -1.84%, and
       ``mismatch_yield`` read 0.95 (19 of 20 samples within 3%,
       -1.38 to -3.24%). That yield holds on one draw only, so the row is
       unmet: when the front end's static pins were DC sources, which
       moved the edges by at most 0.043 ns, the same 20 seeds drew other
       front-end devices and
       14 of 20 read within 3% (-4.53 to +0.84%), and the channel bench at
       ``ss_cold`` took code 5 in place of a near-tied 6 and read -3.03%
       (``signoff sim`` runs of 2026-12-21, failure note 5.24). The error
       budget term by term and a bench of the sampling path's resistance
       are still to come.
     - ``code_100mv_20mhz`` at every corner and ``mismatch_yield``
       (pending ``slow-corner-loss`` and ``mismatch-yield-redraw``).
   * - DR-26
     - CI took 90 to 94 minutes of wall time on 8 cores against the 120
       after which nothing lands.
     - serious
     - Partly fixed. The integrator's fingers are merged in the benches'
       netlist, each trim search runs in one ngspice session on one
       expansion of its circuit, the edge bench's runs take a relative
       tolerance of 1e-3, the other trim searches and the integrating runs
       a charge tolerance of 2e-14 C (the power bench also a 2 ns step), the macro's output pins take the
       logic bridge without kit buffers, the model bench drops the driven
       integrator steps, and the drawn integrator's configuration is signed
       off alongside the macro's. Each saving was compared with a run
       without it (CPU budget). CI is still over 70 minutes on the present
       CI machine, whose cores are about half as fast as before. A profile
       of the macro put 40% of its time steps in the phase generator, whose
       X-side drives are now latches held by the vref-side drives in place
       of delay-gate chains (failure note 4.11): the sampling order holds
       by construction, the slow corners read about 0.6% closer to ``tt``,
       and a front-end transient costs 21 to 29% less. The edge bench's
       static pins are DC sources (a third off its runs); the other benches
       keep their buffers, because the same change flipped the trim at
       ``ss_cold`` and redrew the mismatch samples (failure note 5.24), and
       the macro keeps its control buffers, without which ``vout`` moved 0.6
       to 1.1 mV. The clean-clone CI run of 2026-12-21 at 21:52 took 100.5
       minutes and 39055 CPU s (CPU budget, sections 4 and 5).
     - CI's wall time and each run's CPU time in its report (pending
       ``channel-cost``).
   * - DR-27
     - ``integrator_settling_extracted`` was held open because the analog
       configuration listed the undrawn CDAC.
     - moderate
     - Fixed. ``signoff/integrator.toml`` lists the integrator alone, and
       its bench includes the CDAC's schematic netlist as the load.
     - ``integrator_settling_extracted`` met in ``signoff/integrator.toml``.
   * - DR-28
     - The extracted integrator settles in 29.3 ns at ``ss_hot`` against
       30 ns.
     - moderate
     - Open.
     - ``integrator_settling`` and ``integrator_settling_extracted``
       (pending ``settling-margin``).
   * - DR-29
     - The tracking path runs through the ``vref``-side gate too, whose
       NMOS is also off at ``ss_cold``.
     - serious
     - Open. The requirement is on the whole path's time constant.
     - A bench of both gates and ``Cs``, then ``code_100mv_20mhz`` and
       ``mismatch_yield``.
   * - DR-30
     - A bootstrap capacitor returned to ``vss`` would draw 3.5 to 7 fC a
       sample from X.
     - serious
     - Open. Applies to a bootstrapped gate, which is not built.
     - The gate bench's charge per sample and the X offset rows.
   * - DR-31
     - The OTA has about 0.1 V to spare in its cascode bias at ``ss_cold``
       for more current.
     - moderate
     - Open.
     - ``ota_stability`` on the built ``Ci`` (pending ``ota-loop-ci``) and
       ``integrator_settling``.
   * - DR-32
     - X's level and time constant (0.33 to 0.41 us) are set by the
       samplers' reset conductance, not by ``Rhp``.
     - moderate
     - Open for a new common mode. The edge bench keeps its 2 us read of X.
     - The X offset rows.
   * - DR-33
     - The mismatch samples spread 1.9%, partly from up to 0.9 ns of the
       tester's edge residual at 100 mV.
     - moderate
     - Open.
     - The model's error terms at ``ss_cold`` and ``mismatch_yield``.
   * - DR-34
     - The CI targets did not follow from the measured causes.
     - moderate
     - Partly fixed with DR-26. The per-bench targets of the plan are
       compared with the measured runs in the CPU budget.
     - CI's wall time and each run's CPU time in its report.
   * - DR-35
     - The 40-LSB pedestal covers the comparator's offset at about 2.5
       sigma, so a few percent of dice would clip their offset conversion.
     - serious
     - Open.
     - The mismatch bench's raw offset codes and the model's clipping
       fraction (pending ``comparator-offset-pedestal``).
