=========================
Munas design failure notes
=========================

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
   idle).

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
   low, so the kit buffers behind it start from a rail.

5.5 Whole-channel conversion too slow for CI
   One offset conversion of the whole channel (about 2.4 us of tone) had not
   finished after 35 CPU minutes, about five times the plan's estimate, so
   the channel bench as planned cannot run its nine settings within CI. Its
   rows stand pending; see the CPU budget.
