==========================
Munas design failure notes
==========================

Each note gives a failure met while the first cut was built, its cause and
the fix now in the design. Every figure is a schematic figure. Those of the
integrator, comparator, edge and channel notes come from ``signoff sim`` runs
of the named bench on 2026-12-20; those of the squarer, delay line, OTA and
front-end time-step notes come from scratch ngspice decks run while each
block was designed, which are not kept.

1 Comparator
============

1.1 Latch kept its old state
   The NAND SR latch was driven straight from the StrongARM latch nodes,
   which then saw unequal loads that depended on the stored state, so the
   comparator kept its starting state. An inverter now buffers each latch node
   and a NOR SR latch follows.

1.2 Kickback larger than the input
   With a clocked tail the floating top plate dropped about 0.4 mV (3.4 fC)
   at each clock edge while ``vref`` stayed put, and a +0.1 mV input was
   decided wrongly. The tail is now always on, so the pair's gate charge no
   longer changes at the edge, and cascodes isolate the pair's drains.
   Kickback fell to about 0.3 fC.

1.3 Integration too short
   Without added capacitance the integrating nodes fell within about 50 ps,
   which gave a wide noise bandwidth. A MIM capacitor on each integrating
   node sets the integration time.

1.4 Noise bandwidth of the estimate
   The first noise bench integrated the input-referred density up to
   1/(4 t_int). A plain average over t_int has a noise bandwidth of
   1/(2 t_int), so the bench now integrates up to that, which raised the
   estimate by the square root of two (0.32 mV rms at ``ss_hot``).

1.5 Noise at the fast, hot, low-cap crossing
   With 3 by 3 um integrating capacitors the noise estimate was 0.435 mV rms
   at ``ff``, 125 C and 1.62 V with the resistors and capacitors low, and
   0.404 mV at ``sf``, 125 C and 1.98 V (``signoff sim
   benches/crossed_corners.toml comparator_noise`` at those corners). Fast
   devices and a low MIM corner cut the integration time to 1.37 ns, which
   widens the noise bandwidth. The integrating capacitors are now 4 by 4 um,
   and the same crossings give 0.345 and 0.321 mV. At the locked corners the
   estimate fell from 0.19 to 0.32 mV to 0.15 to 0.26 mV, and the slowest
   decision, at ``ss_hot``, grew from 6.1 to 8.4 ns, inside its 10 ns
   budget (``comparator_noise`` and ``cdac_transfer`` at ``tt``,
   ``ss_cold``, ``ss_hot`` and ``ff_cold``, before and after). The CDAC
   transfer codes moved by at most one code. A scratch copy with 5 by 5 um
   capacitors gave 0.281 mV at the fast crossing with a 5.3 ns decision.

2 Squarer
=========

2.1 Standard-Vt self-bias starved
   A self-biased inverter of ``nfet_01v8`` and ``pfet_01v8`` drew 0.1 uA at
   ``ss_cold`` because of the PMOS threshold. The gain stage and the limiter
   use LVT devices.

2.2 Linearised gain stage
   Capacitive feedback that set the gain near 2 left the limiter slow edges,
   and the rise and fall delays differed by 1.4 to 2.4 ns. The stage now runs
   open loop.

2.3 Duty-cycle pull of the self-bias loop
   A self-bias loop around a clipping stage forces the mean of its output to
   its trip point, which is not exactly vdd/2. The rise and fall delays differ
   by up to 0.75 ns and the delay moves by up to 1.56 ns from 100 to 500 mV
   at the ``ss`` corners. This is not fixed in the first cut. Biasing the gain
   stage and the limiter from a replica inverter through a large resistor
   would remove the pull.

3 Delay line
============

3.1 Floating bias net
   A second label on the ``idl`` pin made a separate, floating net, because
   xschem does not merge two differently named labels on one point. The
   PMOS gate line is ``idl`` itself.

3.2 Rise and fall mismatch from the multiplexers
   The kit ``mux2_1`` falls in 0.37 ns and rises in 0.15 ns at ``ss_cold``.
   With five multiplexers of alternating polarity one was left uncancelled.
   A sixth multiplexer, held, in the fixed section makes them cancel in
   pairs.

3.3 Shortest delay too long at ``ss_cold``
   With seven fixed units ``d0`` was 6.24 ns at ``ss_cold``. The fixed
   section has five units.

Notes 3.4 to 3.9 belong to the line that replaced the first cut. It has two
current-starved stages whose nodes carry the binary trim load, each sensed
by an inverter. The scratch decks named below drive the line and
``munas_bias`` with a 17.5 MHz square wave through a kit buffer and load
``dl`` with an ``inv_2`` and a ``nor3_1`` input.

3.4 Line too costly to simulate
   The first cut held 313 transistors and 78 starved inverters, and 400 ns
   of the line alone cost 17.2 CPU s at ``tt`` (scratch deck, code 16,
   ``tran 0.5n 400n``). The present line holds 41 transistors and the same
   run costs 0.9 CPU s.

3.5 Starved stage as the detector of a loaded node
   A third, lightly loaded starved stage after the second loaded node gave a
   fall delay 1.40 ns longer than the rise delay at code 31 (scratch deck,
   ``tt``). A starved stage flips only when the switch current of one half
   falls below the source current of the other. Between those inputs both
   halves conduct, and the output moves at the difference of the two source
   currents, so the threshold depends on the load. Each loaded node now
   drives a plain inverter, and both stages are built alike, so that both
   nodes see the same threshold.

3.6 Ramps unfinished at long codes
   Without a rail bypass the code step fell from 0.61 ns to 0.48 ns above
   code 21 (scratch deck, ``tt``), because the second node had not reached
   its rail before the next edge. Once the detector has switched, a bypass
   transistor now shorts the starving source, and the node settles within
   a few nanoseconds.

3.7 Bias lines kicked at every edge
   With sources of W 24 um and L 1 um and no decoupling, the rise delay was
   1.13 ns shorter than the fall delay at code 31 (scratch deck, ``tt``).
   The source drains swing at every edge and move ``idl`` and ``vbn``
   through the gate capacitance, and the diodes restore them only over tens
   of nanoseconds, so the two ramps of an edge ran at different currents.
   The sources now have L 0.5 um, which quarters their gate area, and a
   2 pF MOS capacitor holds each bias line. The worst difference is
   0.085 ns (``delayline`` bench, ``ff_cold``).

3.8 Detector lag bowed the delay
   The lag of an inverter on a slow ramp grows as the square root of the
   ramp time. With standard-Vt detectors the delay at codes 15 and 16 stood
   0.14 ns above the line through codes 0 and 31 at ``ss_cold``
   (``delayline`` bench). LVT detectors have more overdrive at that corner,
   and the bow fell to 0.027 ns.

3.9 Fingered switches took the wrong model bin
   An ``nfet_01v8`` of 8 or 16 fingers of 0.42 or 0.5 um is binned by its
   total width (3 to 5 um or 5 to 7 um), and with narrow fingers those bins
   stopped the simulation with a negative ``pclm`` at ``ss`` and a negative
   ``u0`` at ``tt``. Every trim switch is one finger of the full width.

4 OTA and integrator
====================

4.1 LVT PMOS cascode gain
   An LVT PMOS cascode gave 50 to 58 dB because of its low output resistance
   at 0.25 to 0.35 V across it. The PMOS cascodes are standard-Vt.

4.2 Cascode bias did not track
   Diode-connected cascode bias left the folding sources anywhere from 0.04 to
   0.5 V across. Each cascode gate now comes from a replica at the cascode's
   own current density under a ``res_high_po`` drop.

4.3 Reset and hold without margin
   With only Ci on the input and 0.2 pF on the output the OTA has 0 to 19
   degrees of margin in reset and hold. The integrator switches 1 pF onto
   ``vout`` whenever no transfer runs.

4.4 Unselected Ci units loaded the output
   The first integrator parked only the virtual-ground plate of the Ci units
   that N does not select, so 7 pF hung on ``vout`` at N = 1 and the step
   took over 70 ns. Both plates of an unselected unit are now switched off and
   parked on ``vref``.

4.5 Transfer switches too small
   With 2/0.15 um transfer switches the step settled in 37.7 ns at
   ``ss_hot``. They are 4/0.15 um (NMOS) and 8/0.35 um (PMOS), which gives
   27.1 ns.

4.6 X above ``vref`` with the samplers running
   The edge bench put X 2.9 to 5.7 mV below ``vref`` with the samplers
   dumping. A scratch deck ran the integrator alone on the tank at ``tt``,
   17.5 MHz and 300 mV, with ``munas_phasegen`` driven from pulse sources
   through kit buffers and ``int_en`` low. Its figure is the mean of
   v(X) - ``vref`` over each step of two tone periods, and the settled value
   comes from an exponential fit to the last steps (time constant 0.6 us,
   set by ``Rhp`` and the samplers' own conductance). The deck is not kept.
   The runs of 3.5 us and 2 us gave the schematic figures below.

   ============================================  ==========  ========  =======
   Case                                          First step  0.17 us   Settled
   ============================================  ==========  ========  =======
   as drawn, tone on                             -4.96       -3.02     +6.84
   as drawn, tone off                            -0.44       -0.24     +1.33
   switch drives held, tone on                   -1.60       -1.47     -0.22
   X-side NMOS 28/0.15 (gate area of the PMOS)   -4.62       -2.07     +11.05
   X-side NMOS 2/0.15                            -5.10       -3.30     +5.75
   ``Csp`` dump switch 4/0.15 and 8/0.35         -5.19       -3.16     +7.04
   half-size dummies, NMOS 3/0.15, PMOS 6/0.35   -6.15       -4.74     +2.90
   dummies, NMOS 3/0.15, PMOS 10/0.35            -6.35       -4.80     +3.57
   NMOS dummy 4/0.15 alone                       -31.52      -30.47    +1.85
   ============================================  ==========  ========  =======

   All figures are in mV. The case with the switch drives held is read at
   3.4 us, still decaying towards zero. The negative figure of the edge
   bench is a start-up transient, not the settled offset. The edge bench
   reads X about 200 ns after the tone starts. By then the high-pass network
   still carries the start of a tone that begins at its zero crossing (about
   -1.6 mV here, seen with the switch drives held, decaying with
   ``Rhp * Chp``) and the first steps of the samplers, whose plates float at
   the operating point. Settled, X sits above ``vref``, by 6.8 mV with the
   tone and 1.3 mV without it, so the stored offset cannot take the shift
   out. As drawn, 2 us runs of the same deck settle at +3.80 mV at
   ``ss_cold``, +6.68 mV at ``ss_hot`` and +5.35 mV at ``ff_cold``.

   The suspected cause, the larger gate area of the PMOS, does not hold. A
   larger NMOS raises X, NMOS dummies on the capacitor side lower it
   strongly, and PMOS dummies raise it. The dump switch plays no part. NMOS
   dummies of 4/0.15 um alone, run at all four corners, settle at +1.85 mV
   at ``tt``, +0.43 mV at ``ss_cold``, +2.93 mV at ``ss_hot`` and -1.17 mV
   at ``ff_cold``, which misses the 2 mV line at ``ss_hot``. They also pull
   the floating capacitor plates at the operating point from 0.9 V to
   between 0.08 and 0.74 V, so X starts 12 to 34 mV low and needs about
   2 us to recover. No switch change is in the design yet. A fix needs a
   dummy sized over the corners and a defined state of the sampling plates
   at the operating point (for example, the dump switches closed while
   idle). The cause and the fix that was kept are in 4.8.

4.7 Slow-corner gain loss
   With the top plate settled (see 6.3) the channel reads 100 mV at 20 MHz
   about 2% lower at the ``ss`` corners than at ``tt``, and 500 mV at
   15 MHz about 1% lower at ``ss_hot`` (``signoff sim signoff/munas.toml
   channel`` at both row settings). Tracking through the sampling gates was
   the first suspect, because near 1.0 V at the ``ss`` corners their LVT
   NMOS is off. A run with the X-side and bottom-plate gates of ``Csp`` and
   ``Csn`` at 12/0.15 and 36/0.35 um in place of 6/0.15 and 12/0.35 um made
   it worse: 100 mV read 4.1% low at ``ss_hot``, and the mean of X rose to
   11 to 17 mV above ``vref`` at ``tt`` from the larger charge injection.
   The gates were put back. Most of the loss came from the order of the
   sampling switches (4.9), and the rest from tracking at ``ss_cold``
   (4.10).

4.8 Sampler kicks lifted the mean of X
   The shift of 4.6 grows with the tone because of the sampling pattern,
   not the switches. Each sampler starts from ``vref`` and draws
   ``Cs * (X - vref)`` from X while it tracks, so X steps down by about
   ``Cs / Chp`` of the tone at the peak sample and back up at the trough
   sample. Both samples fall in the sample cycle and none in the transfer
   cycle, so X spends a quarter of every two periods below its level and
   the mean of X rises through ``Rhp`` until the samplers' charge balances.
   An ideal-switch model of the node gives the sign and about half the
   size (2.7 mV at 300 mV and 17.5 MHz), the rest coming from the switches'
   channel charge.

   The fix adds a pair of balance samplers to ``munas_integrator``, each a
   sampling unit with the sampling switch of ``Csp`` or ``Csn``, driven by
   ``munas_phasegen`` with the same peak and trough windows in the transfer
   cycle and reset to ``vref`` in the sample cycle. X then takes one kick
   every half period. The alternatives were run first on the front end at
   the trimmed code, with the integrator's netlist edited and the transient
   stretched to 2 or 2.5 us (scratch decks, not kept). The table gives the
   mean of v(X) - ``vref`` over the last two periods, in mV.

   ============================================  =========  ==========  ==========  ==========
   Case                                          tt         ss_hot      ss_hot      ff_cold
                                                 500 mV     500 mV      100 mV      500 mV
                                                 15 MHz     15 MHz      20 MHz      15 MHz
   ============================================  =========  ==========  ==========  ==========
   as drawn                                      +8.98                  +3.53
   ``Chp`` 32 units, ``Rhp`` 50 kOhm             +2.96
   ``Chp`` 32 units, ``Rhp`` 25 kOhm             +1.87
   balance samplers                              +0.85      -0.60       -0.96       +0.27
   balance samplers, ``Rhp`` 100 kOhm            +0.72
   ============================================  =========  ==========  ==========  ==========

   The runs end at 2.5 us at ``tt`` and 2 us elsewhere, where X still moves
   by a few tenths of a mV. A larger ``Chp`` with a smaller ``Rhp`` takes
   the shift down only in proportion and loads the tank (vin fell 3% with
   25 kOhm), so it was not kept. The balance samplers cost two sampling
   units, eight LVT switches and two inverters, and load ``vin`` by about
   0.7% more at 500 mV.

   The edge bench read X about 200 ns after the tone starts, before the
   high-pass node settles, which gave its start-up transient (-6.7 mV at
   ``tt`` and -10.7 mV at ``ss_hot``, 300 mV at 15 MHz, with the balance
   samplers). It now runs one more transient of 2 us at the trimmed code,
   with a 0.5 ns step, and reads X over its last two periods: +0.44 mV at
   ``tt`` and -1.12 mV at ``ss_hot`` (``signoff sim signoff/munas.toml edge
   --corner tt,ss_hot --at fsig=15e6 --at vpk=0.3``). The start-up figure
   is still printed as ``x_offset_start_mv``.

   In the first drawn integrator the balance samplers gave back only part
   of this: the settled X sat 5.52 mV above ``vref`` at ``tt``, 300 mV and
   17.5 MHz, against 0.81 mV on the schematic (edge bench, with and without
   ``--schematic``). Scratch copies of the extracted netlist with groups of
   parasitic capacitors removed put it on the balance plates: without those
   of ``ap2`` and ``an2`` X settled at -0.05 mV, without those of ``ap`` and
   ``an`` at +4.47 mV. The two balance units stood side by side in an array
   of their own with adjacent tracks, and 27 fF joined their top plates,
   which float between reset and sample, so one carried a part of the
   other's swing into its own sample. The units now sit in the sampling
   array with a unit tied to ``vss`` between them, and their tracks lie
   between quiet nets. The coupling is 4.5 fF and X settles at +0.45 mV in
   the same run.

4.9 Bottom plate opened with the X side at the slow corners
   The mismatch bench found no sampling edge in four of its 20 samples at
   ``ss_cold`` (failure note 5.8). The vref-side drives (``sbp``, ``sbn``)
   fell only 35 to 48 ps before the X-side drives (``sxp``, ``sxn``) at
   ``ss_cold``, against about 225 ps at ``tt``, and under mismatch the order
   inverted. In a scratch copy of the mismatch bench's integrator deck at
   ``ss_cold``, opening the X side 0.1 ns before the bottom plate lowered the
   gain by 1.75%. Each X-side drive now passes three delay gates in place of
   one. With two, the lead at ``ss_cold`` was 0.40 to 0.44 ns on the trim
   runs of ``signoff sim signoff/munas.toml channel --corner ss_cold --at
   fsig=20e6 --at vpk=0.1 --at nsteps=8``, and 100 mV at 20 MHz read 0.66%
   low at ``ss_hot`` in the same command there, against 2.60% low with one
   gate. The two runs also differ in the integrator, extracted in the
   second, so the 1.9% is not all the order's. With three gates the lead is
   0.73 to 0.76 ns at ``ss_cold``, 1.02 to 1.05 ns at ``tt`` and 0.66 to
   0.68 ns at ``ff_cold``, read at half ``vdd`` on the trim runs at code 0
   of the channel bench in the CI run (100 mV at 20 MHz).

4.10 Tracking at ``ss_cold`` against settling
   With the order mended, ``ss_cold`` still read 100 mV at 20 MHz 2.9%
   below ``tt`` (-1.09% against +1.83%, extracted integrator, two delay
   gates). Near 1.0 V at 1.62 V and -40 C only the PMOS of the X-side gates
   conducts, and the sample lags the tone. With the X-side gates of ``Csp``
   and ``Csn`` doubled to 12/0.15 and 24/0.35 um on the schematic, the
   spread fell to 1.2% (+0.26% at ``tt``, -0.93% at ``ss_cold``, ``signoff
   sim signoff/munas.toml channel --schematic`` at the same settings). The
   extracted integrator then settled in 30.05 ns at ``ss_hot``, over its
   30 ns (29.95 ns with the PMOS alone doubled, 29.45 ns as drawn,
   ``signoff sim signoff/integrator.toml integrator_step``), and the settled
   X sat 1.9 mV below ``vref`` at ``ss_cold`` from the larger injection (edge
   bench, schematic, 100 mV at 20 MHz). The gates stay at 6/0.15 and
   12/0.35 um, and the ``Ci`` fraction centres the corners instead. Wider
   gates need margin in the integrator's settling first.

4.11 Sampling order kept by open-loop delay gates
   The three delay gates of note 4.9 kept the order only by a margin that
   changes with the corner (0.66 to 1.05 ns), cost ten ``dlygate4sd3_1``
   cells with the transfer window's chain, and set 40% of the macro's
   short time steps (CPU budget). Each X-side drive is now a latch, an
   ``a21o`` and a ``buf_2``: its pulse sets it, and it holds while the
   vref-side drive is high, so the X side can only open after ``sbp`` or
   ``sbn`` has fallen past the latch's threshold, at any corner and under
   any mismatch. The transfer window waits for the toggle through one
   delay gate in place of three and still for ``sxn`` to be low through
   two; the balance pulses pass an ``or2`` and a buffer in place of a delay
   gate, as the main X side has an ``a21o`` and a buffer after its pulse.
   Thirteen delay gates became three. In scratch runs of one front-end
   transient at the trimmed code of the second clean-clone CI run (100 mV
   at 20 MHz, ``signoff sim`` of a comparison command bench that is not
   kept, 2026-12-21; the integrator from its extracted layout, every other
   block from its schematic), against the delay-gate generator, the X side opened
   0.28 ns after the vref side at ``tt`` (1.02 ns before), 0.46 ns at
   ``ss_cold`` (0.74 ns) and 0.20 ns at ``ff_cold`` (0.67 ns), read at half
   ``vdd``; the edges moved 0.022 to 0.032 ns, the held X difference rose
   0.05 to 0.14% (the X side now tracks from the start of its pulse), and
   the integrator's gain from the integrating run moved +0.03% at ``tt``,
   +0.18% at ``ss_cold`` and -0.17% at ``ff_cold``. The front-end transient
   took 21 to 29% less CPU and the integrating run 16 to 23% less.

5 Benches
=========

5.1 Floating CDAC controls in the step bench
   The first integrator step bench left the CDAC's sample and bit inputs on
   an undriven net, the top-plate switch partly conducted and loaded the OTA.
   The controls now come from a kit buffer held low.

5.2 Front-end time step
   The trim search's delays moved by 0.8 ns between a 0.2 ns and a 0.1 ns
   time step, because the starved stages ramp slowly and the step was capped
   by it. The front-end transients use a 0.1 ns step, within 0.1 ns of a
   0.05 ns run.

5.3 Edge errors taken against the wrong extreme
   The first edge measure paired every fall of ``sbp`` with the nearest
   peak. ``sbp`` also falls at the end of each transfer, and at long delay
   codes that fall lay nearer the peak than the sampling fall, so the search
   chose code 29 at 20 MHz. The measure now takes only the ``sbp`` fall that
   ends a sampling pulse (the one just before ``sxp`` falls) and the extreme
   of the half cycle in which that pulse started.

5.4 False operating point with device bypass
   With ngspice's device bypass on, the operating point of a later transient
   in the same run settled with every kit buffer at mid-rail and 0.29 A in
   ``vdd``. Bypass is off; the logic bridge also drives an unknown output
   low, so the kit buffers behind it start from a rail. Bypass was tried
   again as a saving on the merged integrator, and at ``ss_cold`` the
   macro's operating point again came out false (``vref`` at 0.93 V, the
   clock buffers at 0.77 V), so the conversion ended at its first point
   (``make saving-check``, saving ``bypass``). It stays off.

5.5 Whole-channel conversion too slow for CI
   One offset conversion of the whole channel (about 2.4 us of tone) had not
   finished after 35 CPU minutes, about five times the plan's estimate. The
   first-cut delay line was the cause (see 3.4), together with ngspice's
   cut of ``trtol`` for XSPICE devices. With the new line one whole channel
   run (trim, offset transient, two conversions) costs about 20 CPU minutes
   without ``xtrtol`` and 12 to 17 with it; see the CPU budget.

5.6 Transfers of the earlier conversion counted
   The channel bench counted ``phi2`` pulses in a fixed window of 80 SAR
   clocks before ``done``, which reaches back into the integrate phase of
   the conversion before. The first whole run at ``tt`` counted 11
   transfers for N = 8 although each conversion had exactly 8 (``signoff
   sim signoff/munas.toml channel --corner tt``, 300 mV at 17.5 MHz). The
   window now starts no earlier than the previous ``done``.

5.7 A control output left floating in the gate-level macro
   Yosys merged the flip-flops behind ``step_clr`` and ``rst_int``, which the
   logic always drives alike, so both ports named one net. The gate writer
   named that net after one port only and left ``step_clr`` undriven, so
   the phase generator's enable clear floated in the power bench, its
   operating point failed (gmin and source stepping) and the run fell back
   to a slow transient operating point. The writer now gives each extra
   output on a shared net a kit buffer of its own, and fails when an input
   shares a net with another port.

5.8 No sampling edge in some mismatch samples
   The first 20-sample run of the mismatch bench (``signoff sim
   signoff/munas.toml mismatch --corner ss_cold --samples 20``, 100 mV at
   20 MHz, N = 8) stopped the trim search in samples 3, 5, 10 and 16 with
   no sampling edge at the code run. In those samples the X-side drive
   (``sxp`` or ``sxn``) fell before the bottom-plate drive (``sbp`` or
   ``sbn``), by up to 7 ps, so the front-end measure found no bottom-plate
   fall that ends a sampling pulse. Over the 20 samples the bottom-plate
   drive led by -7 to 80 ps, read at half ``vdd`` on the trim transients of
   that run. Without mismatch it leads by 35 to 48 ps at ``ss_cold`` and by
   about 225 ps at ``tt`` (scratch runs of the front-end deck at code 5).
   In a scratch copy of the bench's integrator deck without mismatch at
   ``ss_cold``, opening the X-side switch 0.1 ns before the bottom plate
   lowered the integrator's gain by 1.75% (+2.95% against the drawn
   ``Cs/Ci`` in the bench's order, +1.19% with the X side first). The
   phase generator kept less margin than the 0.5 ns of the plan. It now
   has three delay gates on each X-side drive (4.9), and in the CI run of
   the mismatch bench every one of the 20 samples trims, with an edge error
   of 0.14 to 0.70 ns. The bench runs the integrator and comparator parts of a sample
   whose trim fails, prints their figures and exits non-zero.

5.9 Mismatch bench read the extracted integrator's capacitors
   In the first CI run with the drawn integrator every sample of the
   mismatch bench failed its integrator part with "the integrator has no
   XCsp and XCsn", because the drawn ``Cs/Ci`` was read from the netlist
   that signoff passes, which is now extracted and renames the capacitors.
   The bench now reads the ratio from the schematic netlist, and in the
   next CI run all 20 samples printed their integrator figures.

5.10 Integrator gain read on driven phases
   The first channel model took the integrator's per-step gain from the
   mismatch bench's integrator steps, whose phases are driven by PWL
   sources through kit buffers. Against one conversion on transistors at
   300 mV and 17.5 MHz the model read 0.55% low at ``tt``, 1.13% at
   ``ss_cold`` and 2.23% at ``ss_hot``, over the 1.5% of
   ``model_agreement`` (``signoff sim signoff/munas.toml model`` at each
   corner). The X differences that the samplers held in that conversion
   matched the model's front end within 0.5%, but vout fell 1.7 to 4.1%
   more a step than the driven steps gave for the same difference. The
   timing path integrating through the phase generator's own phases at the
   trimmed code gives 0.06701 a step at ``tt`` and 0.06626 at ``ss_hot``,
   against 0.06693 and 0.06633 in the conversion. The model now takes the
   gain from that run and only the offset from the driven steps.

5.11 Integrator gain and offset from two mismatch draws
   The mismatch bench first combined the gain from the integrating run
   with the offset from the driven steps. The two decks are other circuits
   and draw their own devices, so at 100 mV a few mV of offset between them
   moved the gain by several percent (0.0695 and 0.0611 a step in the first
   two samples against 0.064 nominal, ``signoff sim signoff/munas.toml
   mismatch --corner ss_cold --samples 2``). The integrating run now also
   runs in offset mode with the tank silent, after only control lines
   change, so the gain and the offset come from one draw. The same split
   took the model's reading of 100 mV at 20 MHz at ``ss_cold`` from about
   -1.0% to -2.4%, beside the -2.61% of the transistors.

5.12 Mismatch yield against the typical code
   In the second clean-clone CI run of 2026-12-20, 15 of 20 mismatch
   samples read 100 mV at 20 MHz at ``ss_cold`` within 3% after the
   tester's trim on the channel model (-1.43 to -3.31%), against the 19
   that ``mismatch_yield`` needs. The nominal corner reads -2.61% on
   transistors, because the X-side gates track slowly at ``ss_cold``. A
   gain raised through the ``Ci`` fraction would bring the samples in (16
   within at +0.2%, all 20 at +0.36%, worst -2.96%, worked on the same
   samples' figures), but ``code_typical`` at ``tt`` would then read 0.84%
   and 1.00% against its 1%. The two rows cannot both be held by the gain,
   so the fix is the tracking itself, whose one attempt (wider gates) took
   integrator settling to 30.05 ns. Not fixed.

5.13 Mismatch bench without the model package
   The first mismatch run with the model stopped in every sample with "No
   module named 'model'", because the bench put only its own folder on
   Python's path, and the import error was not one of the failures that
   the bench lists, so the sample printed no figure at all. The bench now
   puts the project's root on the path as the model bench does.

5.14 DC pins through resistors moved the start at ``ss_cold``
   Driving the front end's static pins through 1 kOhm in place of kit
   buffers saved 15% of a front-end transient at ``tt`` with no shift. At
   ``ss_cold`` the operating point then failed dynamic gmin stepping and
   took true gmin stepping, the phase generator came up in another state
   with two extra sampling pulses before reset ended, and X swung to
   0.73 V, which moved the edges at the trimmed code by 0.94 ns (``make
   saving-check``, saving ``pins``). The pins keep their buffers.

5.15 Layout fault stopped by the merged netlist's build
   With the merged integrator netlist built by ``make layout``, the planted
   layout fault's build failed, because the netlist is written from an
   extraction that must match the schematic, and the fault breaks that
   match. signoff counts a failed build as no catch. The fault's build now
   remakes only the GDS, which LVS reads.

5.16 Relative tolerance 1e-3 and the co-simulated logic
   At a relative tolerance of 1e-3 the conversion of the whole macro
   stopped at 0.637 us at ``tt`` and ``ss_cold`` with "time reversal in
   Icarus Shim VPI", because a rejected time point went back past an event
   that Icarus had already taken. The macro decks keep the header's 1e-4.

5.17 Model check outside signoff
   Decks copied out of a run folder and run by hand stopped at ``ss_cold``
   with negative ``Dsub`` and ``Pclm`` in a bin of the kit's HVT PMOS of a
   delay cell, while the same decks ran under signoff, whose ngspice
   settings skip the model check (``ng_nomodcheck``). Copies run by hand
   need signoff's ``.spiceinit`` beside them.

5.18 Mismatch seeds counted twice in the CPU report
   The CI report added every ``cpu_*_s`` line of a command bench, and the
   mismatch bench prints its total ``cpu_s`` beside its parts, so each seed
   appeared at twice its cost (about 1000 against 500 s). The report now
   takes a bench's total where it prints one.

5.19 Trim flipped by a looser tolerance
   With the trim search at a relative tolerance of 1e-3, which moved the
   front end's edges by at most 0.075 ns in the saving check, the channel
   bench at ``ss_cold``, 100 mV and 20 MHz chose code 5 in place of 6 and
   read -3.68%, over the 3% of ``code_100mv_20mhz`` (sign-off run of
   2026-12-21 in the working tree). The two codes were nearly tied (sums of
   squared edge errors 0.31 and 0.42 ns2 at 1e-4, 0.36 and 0.35 at 1e-3),
   and at ``ss_cold`` the reading moves about 1% with one code, which the
   slow tracking there explains. The trim search keeps the header's 1e-4.

5.20 Power bench's operating point with device bypass at ``ss_cold``
   Run at ``ss_cold`` to check its new time step (``signoff sim
   signoff/munas.toml power --corner ss_cold``, 2026-12-21), the power bench
   found a false operating point after true gmin stepping: ``clk_sar``,
   ``rst_n`` and the pins held high stood near 0.77 V with their sources at
   the rails, and ``vref`` at 0.93 V, as in the bypass note above (5.4).
   The conversion then ended at 1.61 us, and the mean supply power read
   0.605 mW. Without bypass the same corner started from a true operating
   point, converted in 2.05 us and read 0.629 mW. The ``supply_power`` row
   and its bench run at ``tt`` alone, whose operating point is true, so the
   sign-off figure stands; a run of this bench at another corner needs
   bypass off.

5.21 Sampling edge taken against the wrong half cycle at ``ff_cold``
   The clean-clone CI run of 2026-12-21 (started 09:47) failed
   ``sampling_edge`` with 22.2 ns at ``ff_cold``, 300 mV and 15 MHz: the
   edge bench trimmed to code 0. There the squarer leads the tone (its
   rising edge 0.7 to 1.0 ns before the zero crossing of ``vin``), and the
   X-side pulse began only 0.04 to 0.14 ns after the crossing; in the edge
   bench's run it began just before it, and the measure took the peak of
   the cycle before. The peak error read 22.2 ns against -11.1 ns for the
   trough's half cycle, and the search's estimate fell below code 0. The
   measure now takes the half cycle from the zero crossing nearest to the
   pulse's start, within a quarter period. Over the 106 trim transients of
   that run (channel, model, mismatch and edge benches) it gives the same
   errors to the last digit in 101; in the five of that edge run it gives
   -11.1 ns at code 0 and +4.6 ns at code 31, which put the trim near code
   22, as the channel bench found at 500 mV.

5.22 Settled X read at a relative tolerance of 1e-3
   In the same run the edge bench's 2 us settled-X run took the relative
   tolerance of 1e-3 of its search, which the saving check had compared
   only over the 225 ns of a trim transient (X moved 0.052 mV there). Over
   2 us the settled X moved much further: 13.4 mV at ``ff_cold`` and
   17.5 MHz, and 0.40 against 0.77 mV at ``tt`` and 6.79 against 8.13 mV at
   ``ss_cold`` at 20 MHz, against the clean-clone run of the morning at
   1e-4. The settled-X run takes the header's 1e-4 again; the search keeps
   1e-3, whose edges moved at most 0.075 ns. Run so (``signoff sim
   signoff/munas.toml edge --corner ff_cold``), the settled X read 0.195 mV
   at 15 MHz and 0.049 mV at 17.5 MHz, with sampling edges of 0.52 and
   0.56 ns. signoff took 0.049 mV for a figure without its unit's prefix,
   so the edge and channel benches list ``x_offset_abs_mv`` as printed in
   mV.

5.23 Macro run without the control logic's model
   On a fresh checkout built with ``make netlists layout gates`` and not
   ``make logic``, three channel runs of ``signoff sim`` (2026-12-21) ran
   their trim searches and then 6 us of the macro each, and failed with
   "offset conversion never finished": ngspice's co-simulation found no
   ``munas_ctrl_cosim.vvp``, the logic never left reset, and nothing said
   so. The macro's deck now refuses to be written without that model and
   names ``make logic`` (unit test in ``tests/test_munas_sim.py``); the
   deck text is otherwise unchanged.

5.24 Static pins as DC sources: a trim flip and other mismatch dice
   DC sources on the front end's static pins in place of kit buffers
   passed the saving check (edges moved at most 0.043 ns, 30 to 34% less
   CPU), but two runs of the benches that rely on the trim showed what
   that check does not (``signoff sim``, 2026-12-21, the integrator from
   its extracted layout and every other block from its schematic; the
   mismatch figures from the channel model on the block runs). The
   channel bench at
   ``ss_cold``, 100 mV and 20 MHz chose code 5 in place of 6 (sums of
   squared edge errors 0.368 and 0.372 ns2 against 0.372 and 0.356 with
   the buffers) and read -3.03%, over the 3% of ``code_100mv_20mhz``,
   against -1.97% at code 6 in the third clean-clone CI run. And the
   thirteen buffers of the static pins come before the timing path in the
   deck, so every mismatch seed drew other values for the front end's
   devices (the comparator's own deck drew the same: -36.7 to 29.7 mV): 14
   of the 20 new samples read within 3% (-4.53 to +0.84%, six misses, trim
   codes 4 to 6), against 19 of 20 (-3.24 to -1.38%) on the draw of the CI
   run.
   A scratch deck of sample 1 with the sources on the pins and the thirteen
   buffers kept before the timing path, driving nets of their own, read
   code 0's edges within 0.011 ns and its line delay within 0.003 ns of
   the CI run's sample 1, against 0.51 and 0.52 ns apart with the buffers
   gone: the pins themselves do not move the samples, the order of the
   draws does. Both draws are samples of the same design. A deck with its
   devices under test first would keep its draws through later changes to
   its pins, at the cost of one redraw. The trim's near tie at
   ``ss_cold`` and the spread of the mismatch samples are the slow-corner
   faults of the design review (DR-25), not of the saving; until they are
   mended, the channel, model and mismatch benches keep the buffers, and
   only the edge bench, whose rows are the edges themselves, takes the
   sources.

5.25 Power bench's operating point with device bypass at ``tt``
   The gate-level power bench converted in 3.17 us in the clean-clone CI
   runs of 2026-12-21 at 16:17 and 21:52, against 2.09 us on 2026-12-20.
   Scratch runs of its deck at ``tt``, 300 mV and 20 MHz (integrator from
   its extracted layout, logic as kit gates, every other block from its
   schematic) showed the logic holding its step-domain clear high until
   1.09 us. With the operating point found without bypass, the clear fell
   at 0.29 us and the conversion ended at 2.29 us (0.8289 mW against
   0.8272 mW), but the run took 1240 CPU s against 1002 s. The gate-level
   logic alone, with ideal clocks and bypass, released the clear at 0.37 us
   and integrated 8 steps. So the cause is the operating point with
   bypass, false at ``tt`` as at ``ss_cold`` (5.20): a reset pin that
   started high and fell after 1 ns, to make its buffer move, gave an
   operating point drawing 1.3 A. Not mended; the row's figure is 7 times
   inside its limit in every run (pending ``power-bench-sequence``).

5.26 Kit buffers of the macro's controls left out
   Driving the 18 controls of the analog blocks straight from the logic
   bridge took 22 to 25% off a conversion, but moved ``vout`` held for the
   CDAC by 1.09 mV at ``tt`` and 0.59 mV at ``ss_cold``; leaving out only
   the 11 of the CDAC's bits and the comparator clock still moved it
   0.94 mV (``make saving-check``, entries ``saving_control_buffers`` and
   ``saving_cdac_buffers``, 2026-12-21, integrator from its extracted
   layout). The bits step the bottom plates while the top plate tracks
   ``vout``, so their edges set what it holds; the 200 ps ramps of the
   bridge are not the kit cell's edges. The buffers stay.

6 CDAC and comparator bench
===========================

6.1 MIM copies shared one mismatch draw
   Each bit capacitor of the first CDAC was one ``cap_mim_m3_1`` instance of
   2 by 2 um with ``m`` equal to its unit count and no ``mult``. The kit's
   model (``libs.tech/combined``) scales the value with ``m`` but divides the
   mismatch by ``sqrt((w + dw) * (l + dw) * mult)``, so every bit moved by
   one unit's relative sigma (0.22%) and the MSB by 22.6 times its true
   value. Each bit now carries ``mult`` equal to ``m``, which gives it a
   single draw with the sigma of its whole area at no cost in devices or
   nodes. The unit is 9.25 fF at the nominal cap corner (7.5 fF at
   ``cap = "low"``, 11.2 fF at ``cap = "high"``).

   The table below gives the sigma of each bit's weight error, in percent,
   over 20 mismatch samples (seeds 1 to 20) at ``tt``. The figures come from
   ``signoff sim`` of the ``cdac_mismatch`` bench on the first cut and on the
   fixed array. The expected value follows from the kit's MIM mismatch of
   0.47% for 1 um2 of plate.

   ===  =====  =========  =====  ========
   Bit  Units  First cut  Fixed  Expected
   ===  =====  =========  =====  ========
   9    512    0.153      0.008  0.007
   8    256    0.224      0.013  0.012
   7    128    0.208      0.017  0.018
   6    64     0.295      0.031  0.027
   5    32     0.198      0.028  0.038
   4    16     0.260      0.062  0.054
   3    8      0.245      0.060  0.077
   2    4      0.307      0.105  0.109
   1    2      0.334      0.174  0.154
   0    1      0.274      0.223  0.219
   ===  =====  =========  =====  ========

   The worst DNL over the 20 samples fell from 2.85 LSB to 0.14 LSB.

6.2 Comparator noise bench described a typed-in pair
   The noise bench built its own copy of the comparator's input pair,
   cascodes and tail with sizes typed into the deck, so a resize of the cell
   would have left the figure unchanged. The bench now copies those devices,
   found by their connections, from the cell's netlist, and stops with no
   figure when the cell has no NMOS pair on ``inp`` and ``inn`` with a common
   tail. On the landed cell the figures are unchanged (0.276 mV rms at
   ``tt``, 0.319 mV rms at ``ss_hot``). A scratch netlist with the pair
   widened from 2 to 4 um gave 0.249 mV rms at ``tt``.

6.3 Top plate unsettled at the slow corners
   The first whole runs at every corner read 100 mV at 20 MHz 8.9% low at
   ``ss_cold`` and 6.5% low at ``ss_hot`` (``signoff sim signoff/munas.toml
   channel --corner ss_cold,ss_hot --at fsig=20e6 --at vpk=0.1 --at
   nsteps=8``). The top plate held 6.5 mV above ``vout`` when the sampling
   switch opened, because near 0.9 V at ``ss_cold`` the LVT NMOS of the
   4/0.15 and 8/0.35 um top-plate switch is off and the PMOS alone gave a
   time constant of about 40 ns against the 10 pF array, while the sample
   phase lasts three SAR clocks. A run with eight sampling clocks (a scratch
   copy of the logic) brought the top plate within 0.2 mV of ``vout``,
   which located the cause. The switch is now 16/0.15 and 32/0.35 um with a
   ``inv_2`` driver, and the same runs read 1.9% and 1.8% low.

6.4 Comparator noise deck under a mismatch header
   Run under a mismatch sample's header, the comparator noise bench
   stopped with a failed measure, because its decisions at plus and minus
   0.1 mV cannot flip against a drawn offset of several mV. The ADC model
   and the mismatch bench's model take the comparator noise from the
   corner's run with the kit's mismatch switched off, which is the run of
   the ``comparator_noise`` row.

7 Channel
=========

7.1 Gain set end to end
   The first whole conversion at ``tt`` (300 mV at 17.5 MHz, N = 8, run
   with a scratch two-stage stand-in for the delay line before the new line
   was in) read 308.5 against an ideal 305.47 from the 298.31 mV measured at
   ``vin``, 0.99% high, with ``Ci`` sized from the integrator step bench
   alone. The ``Ci`` unit's fractional square went from 15.12 to 15.28 um,
   and the same run with the new line read 305.5 against 305.41. The larger
   top-plate switch of 6.3 then raised the reading to 308 against 305.4,
   0.85% high. With ``Csp`` and ``Csn`` reading about 2% low at the ``ss``
   corners (see 4.7), the fraction is now 15.31 um, which puts
   ``code_typical`` near half its limit. Every run here is ``signoff sim
   signoff/munas.toml channel --corner tt`` at 300 mV and 17.5 MHz.

8 Drawn integrator
==================

The figures of this section come from the extracted layout of
``munas_integrator`` (capacitance only) unless a note says otherwise. The
layout checks are ``signoff run signoff/integrator.toml --only drawn`` and
the settling figures ``signoff sim signoff/integrator.toml integrator_step
--corner C``, all run on 2026-12-20. The plot in
``doc/munas_integrator_layout.png`` is drawn by ``make layout-plot``.

8.1 Metal3 lines too close to the MIM top plates
   The first layout had 25 Magic markers of capm.11 (MIM top plate to
   unrelated metal3 under 1.34 um). The metal3 lines of the last inner column
   of the capacitor array ran 0.5 um from the bottom plate of the dummy
   column, whose top plate sits only 0.2 um inside it. A gap that carries
   metal3 lines is now wide enough to keep them 1.34 um from the next top
   plate.

8.2 Small metal3 pads
   The stacked via3 and via2 where a metal4 line lands on a track left a
   metal3 pad of 0.19 um2, under the 0.24 um2 of m3.6 (25 KLayout and 75
   Magic markers). The pad is now 0.5 um square.

8.3 Stacked rows of the folding sources
   The two rows of interdigitated folding sources stood 1.5 um apart, and
   their wells broke nwell.2a. The sources are now one row of 74 fingers in
   ABBA order between dummies.

8.4 Body tap on a strap
   LVS found ``ap``, ``h2``, ``h4`` and ``h8`` joined to ``vss``. The via
   of the body tap above the lower corner of the guard ring landed on the
   lower source strap of the 1 um wide switches (``MN2``, ``MN16``, ``MN18``
   and ``MN20``). The tap now leaves the ring downwards.

8.5 Settling moved with the parasitics
   The first extracted layout, with one long device row and every net taken
   through both channels, settled in 23.1 ns at ``tt``, 31.6 ns at
   ``ss_cold`` and 36.6 ns at ``ss_hot``, against 16.5 ns and 27.4 ns on the
   schematic with its estimated wire loads. Without the extracted wiring
   capacitance the same netlist settled in 25.6 ns at ``ss_hot`` (a scratch
   copy of the run's deck, not kept), so the devices were not the cause.
   Scratch copies that dropped the wiring of one group of nets at a time put
   most of the loss on ``ap`` and ``bn``, which join the virtual ground in
   the transfer, and on ``vout``. The layout was changed step by step, with
   the ``ss_hot`` figure after each step.

   ========================================================================  ========
   Change                                                                    ss_hot
   ========================================================================  ========
   first layout                                                              36.6 ns
   slots packed, virtual-ground and output switches beside the OTA           32.0 ns
   capacitor and X nets straight down to the device channel                  31.2 ns
   ``Csp``, ``Csn`` and ``Ci1`` on the lowest array row, one source row      30.4 ns
   narrower signal tracks, more room around the capacitor nets               30.2 ns
   each transmission gate on one riser per net                               29.4 ns
   ========================================================================  ========

   The layout now settles in 17.4 ns at ``tt``, 27.0 ns at ``ss_cold``,
   29.4 ns at ``ss_hot`` and 12.1 ns at ``ff_cold``. The step at N = 1 is
   0.550 V at ``tt``, against 0.540 V on the schematic. The wiring
   capacitance causes it, since the scratch copy without it gave the
   schematic's step (0.532 V at ``ss_hot``).

8.6 MIM plate capacitance counted twice
   Magic extracts 22.3 fF between the two plates of a lone 15.66 um
   ``cap_mim_m3_1`` drawn by the kit's own generator (21.4 fF at 15.31 um),
   on top of the device, because it counts metal4 over metal3 across the top
   plate, where the MIM top plate itself lies between them. Every unit of
   ``Chp``, ``Cs`` and ``Ci`` carries about 4.5% more in the extracted
   netlist, so their ratios hold. A scratch copy of the ``ss_hot`` run with
   this capacitance taken out settled 1.0 ns sooner (30.3 against 31.3 ns,
   on a layout between the third and fourth steps above). The figures above
   keep it.

8.7 A dummy unit left floating inside the array
   With the balance units moved into the sampling array, one inner slot
   held a dummy unit. Dummies are tied to ``vss`` only through the ring
   they form, so the inner one floated, and every front-end transient at
   ``tt`` stopped at the operating point (singular matrix at the dummy's
   net, ``signoff sim signoff/munas.toml edge --corner tt --at
   fsig=17.5e6 --at vpk=0.3``). LVS passed, because a floating unit is no
   device of the schematic. The slot now holds a unit with both plates on
   their own ``vss`` lines, and the same run settles.
