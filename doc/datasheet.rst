================
Munas datasheet
================

1 Design
========

Munas is a hard macro on SKY130 that digitises the amplitude of a 15 to
20 MHz inductive-sensor tone to 10 bits, with two more bits below the LSB
once the stored offset is subtracted. It runs from 1.62 to 1.98 V and -40 to
125 C, and after production trim its error is specified within 3% of
reading. The tone at ``vin`` feeds a timing path and an amplitude path.

::

            +-- Chp --X-- Csp / Csn --[ integrator, OTA ]-- vout --[ CDAC ]-- top --[ comparator ]-- cmp
            |         |   peak / trough           ^                 ^ bits            ^ cmp_clk      |
            |        Rhp -- vref             phases|                 |                 |              |
    vin ----+                          [ phase generator ]    [ munas_ctrl, SystemVerilog ] <--------+
            |                              ^       ^     |          ^          ^
            +--[ squarer ]-- mux -- sq --[ delay line ]-- dl    step_clk    clk_sar
                             ^                ^ trim[4:0]
                          clk_off          ibias --[ bias ]

The timing path places two sampling edges, one on the positive peak of the
tone and one on the negative peak. An AC-coupled common-source stage with
resistive self-bias and a self-biased inverter limiter square the tone into
``sq``. In offset mode a kit multiplexer passes ``clk_off`` instead. The
delay line is two current-starved stages, and the node of each carries
binary-weighted MIM loads of 1 to 16 units (9.2 fF each), switched by the
5-bit code ``trim[4:0]``. It delays ``sq`` into ``dl`` by about 5 ns at
code 0 plus 0.55 ns a code, which spans the quarter period less the
squarer's delay at every corner. The peak pulse ``sq AND NOT dl`` falls on the positive peak,
and the trough pulse ``NOT sq AND dl`` falls half a period later on the
negative peak. The phase generator builds these pulses and the
non-overlapping switch phases from ``sky130_fd_sc_hd`` gates, and opens the
``vref`` side of each sampling capacitor before its X side: each X-side
drive is a latch that holds until the ``vref``-side drive has fallen.

The amplitude path is a switched-capacitor integrator behind a high-pass
network. ``Chp`` (8 pF) and ``Rhp`` (200 kOhm to ``vref``) hold node X at
1.0 V with a corner near 100 kHz. ``Csp`` samples X at the positive peak and
``Csn`` at the negative peak of one tone cycle, and both charges are
transferred into the integrator in the next cycle, so one step takes two
tone cycles. The charges that the two samples draw from X cancel, and a pair
of balance samplers repeats the same kicks in the transfer cycle so that the
mean of X stays near ``vref``. The integrating capacitor ``Ci`` is switched to
N units (N = 1, 2, 4 or 8) around a folded-cascode OTA, so after N steps
``vout`` holds the mean of N peak-to-trough differences. The samplers run on
every step. Outside the integrate phase each transfer returns the charge to
``vref``, which keeps the load on the tank constant.

In the hold phase a 10-bit binary top-plate-sampled capacitor DAC of 1024
units (``cap_mim_m3_1``, 9.25 fF each) samples ``vout``, and a StrongARM
comparator with an SR latch converts it against ``vref``. Bits 5 and 3 are
held high while the top plate tracks and are dropped before the MSB trial,
which adds a pedestal of 40 LSB with no extra capacitor. The stored offset
code removes the pedestal together with every other offset. The gain is set
end to end to 1.0, so the ideal code is ``1024 * Vpk / vref`` (102.4 at
100 mV, 307.2 at 300 mV and 512 at 500 mV, with ``vref`` at 1.0 V).

The control logic ``munas_ctrl`` (SystemVerilog) counts the steps, holds the
integrator, runs the successive approximation and subtracts the offset code.
``munas_bias`` mirrors the 10 uA at ``ibias`` into the OTA and the delay
line.

The integrator with its OTA, switches and capacitors is drawn in Magic and
is the only drawn block. The plot below is drawn from its layout by
``make layout-plot``. In the CI run of section 4 it measured
138,338 um2, with no DRC violation, an LVS match of 139 devices and 19
ports, and 4526 fF of extracted wiring capacitance.

.. figure:: munas_integrator_layout.png
   :width: 100%

   Drawn integrator: the 16 units of ``Chp`` (left) and the array of
   sampling, balance and integrating units (right) above the row of
   switches and OTA devices.

2 Pins
======

Every macro pin is listed below. Digital pins swing from ``vss`` to
``vdd``. The benches drive every digital input through a kit buffer. Every
digital output leaves the macro from the control logic's own cells, behind
the port buffers that its OpenROAD flow places; in the co-simulation view
the logic bridge drives the output pins and a ``sky130_fd_sc_hd__buf_2``
each control that reaches an analog block.

=======================  =========  =====================================  ===============================
Pin                      Direction  Description                            Level
=======================  =========  =====================================  ===============================
``vdd``                  supply     supply                                 1.62 to 1.98 V
``vss``                  supply     ground                                 0 V
``vin``                  input      sensor tank node                       DC set by the tank (0.9 V in
                                                                           the benches), up to 0.55 V peak
``vref``                 input      reference of X, the integrator and     1.0 V, source impedance 10 Ohm
                                    the comparator
``ibias``                input      bias current into the macro            10 uA
``clk_sar``              input      SAR clock                              25 MHz, digital
``clk_off``              input      clock at the sensor frequency for      15 to 20 MHz, digital
                                    offset capture
``offset_mode``          input      1 selects ``clk_off`` and outputs the  digital
                                    raw code
``start``                input      conversion request, held high for      digital
                                    continuous conversion
``rst_n``                input      asynchronous reset, active low         digital
``nsel1``, ``nsel0``     input      ``nsel[1:0]``, 0 to 3 select           digital
                                    N = 1, 2, 4, 8
``trim4`` to ``trim0``   input      ``trim[4:0]``, delay code 0 to 31      digital
``oc11`` to ``oc0``      input      ``offset_code[11:0]``, stored offset   digital
                                    in quarter LSB
``code11`` to ``code0``  output     ``code[11:0]``, result in quarter LSB  digital
``done``                 output     high for one SAR clock as each         digital
                                    conversion ends
``no_tone``              output     high after a conversion that timed     digital
                                    out
=======================  =========  =====================================  ===============================

3 Operation and timing
======================

3.1 Conversion
--------------

A conversion starts on a rising edge of ``clk_sar`` that finds ``start``
high, and ``nsel``, ``offset_code`` and ``offset_mode`` are taken at that
edge. With ``start`` held high the conversions follow each other. The phases
are listed below.

=========  =====================  ==========================================================
Phase      Length                 Action
=========  =====================  ==========================================================
reset      8 SAR clocks           integrator shorted with the OTA in unity gain, step domain
                                  cleared, CDAC top plate tracking
integrate  N steps and the        N transfers into ``Ci``, each step two tone cycles
           synchronisers
sample     4 SAR clocks           top plate tracks ``vout`` for 3 clocks with bits 5 and 3
                                  high, then opens
convert    10 SAR clocks          one bit a clock from the MSB down, the comparator deciding
                                  in the low half of each clock
=========  =====================  ==========================================================

One more clock opens each conversion and one closes it, and one clock arms
the step domain after reset. The SAR truncates, so a raw code lies 0 to
1 LSB below its input.

3.2 Clock domains and time-out
------------------------------

The logic has two clock domains. The SAR domain runs on ``clk_sar``. The
step counter runs on ``step_clk``, which the phase generator raises as each
transfer cycle begins, once every two tone cycles. The arm signal crosses
into the step domain and the done signal crosses back, each through two
flip-flops, and arm rises only after done reads low. The SAR domain clears
the step domain and the phase generator's enable latch asynchronously while
``rst_n`` is low, during every reset phase and after a time-out. The clear
is released through two flip-flops on ``step_clk``.

Every wait on the step domain ends after 64 SAR clocks (2.56 us at 25 MHz).
Without a tone there is no ``step_clk``, so the conversion ends with
``code`` at 0 and ``no_tone`` high, and the next conversion starts clean
when the tone returns. At N = 8 the integrate wait stays inside the time-out
for any tone above about 9 MHz. The logic testbench stops the tone after 3
of 8 steps and just after the done signal, holds it past the time-out and
restarts it in reset and in integrate (section 4.6).

3.3 Output word
---------------

The output ``code[11:0]`` is in quarter LSB. Outside offset mode it is the
raw code times four less ``offset_code``, clipped at 0. In offset mode it is
the raw code times four, pedestal included. The amplitude at ``vin`` is
``code / 4 * vref / 1024``. ``code`` and ``no_tone`` change on the rising
edge of ``clk_sar`` that raises ``done``, and hold until the next conversion
ends.

3.4 Conversion time
-------------------

The mean conversion time with ``start`` held high is 27.5 SAR clocks plus
N + 2.5 steps of two tone cycles. The SAR clocks are one opening, 8 reset,
one arm, 2.5 on average for the done synchroniser, 4 sample, 10 convert and
one closing. The done signal comes on the (N + 3)th ``step_clk`` edge after
arm, and the first edge lags arm by half a step on average. The table below
gives the conversion time at a 25 MHz SAR clock, computed by
``conversion_time`` of the trim model from these counts.

====  ==========  ==========
N     15 MHz      20 MHz
====  ==========  ==========
1     1.567 us    1.450 us
2     1.700 us    1.550 us
4     1.967 us    1.750 us
8     2.500 us    2.150 us
====  ==========  ==========

The gate-level power bench of the CI run of 2026-12-20 completed one
conversion at N = 8 and 20 MHz in 2.09 us; in the CI runs of 2026-12-21 at
16:17 and 21:52 it took 3.17 us: its operating point, found with device
bypass, is false, and the logic released its step-domain clear about
0.8 us late. The same deck with its operating point found without bypass
converted in 2.29 us (scratch run of 2026-12-21 at ``tt``, integrator
from its extracted layout, logic as kit gates; Munas design failure notes,
section 5.25; pending ``power-bench-sequence``).

4 Electrical characteristics
============================

The figures of sections 4.2 and 4.3 come from the clean-clone CI run of
2026-12-21 started at 16:17 (the ``signoff run`` of both sign-off
configurations, 102 minutes of wall time on 8 cores), the first with the
phase generator's latched X-side drives (Munas design failure notes,
section 4.11), and from the bench named beside each. The fourth
clean-clone CI run of that day, started at 21:52, changed only the edge
bench's decks and gave every other figure again to the last digit; the
edge bench's figures (``sampling_edge`` and ``x_offset_edge``) come from
it. Every other figure in
this section comes from the second clean-clone CI run of 2026-12-20 (89.7
minutes), made before that change, unless it names its run. The figures of
sections 4.5 and 4.6 come from the channel model, built from block runs on
transistors at each corner, and those of section 4.7 from RTL simulation
and the OpenROAD flow. Where the source is given as extracted, the integrator and its OTA are simulated from their
extracted layout (capacitance only) and every other block from its xschem
netlist with junction areas and estimated wire loads. A row's figure is its worst over
the corners with the range over them. The status of
``integrator_settling_extracted`` comes from the clean-clone CI run of
2026-12-21, which signed off ``signoff/integrator.toml`` (SIGNOFF PASS) with
the same settling figures.

4.1 Operating conditions
------------------------

The macro is specified and run at the conditions below.

==========================  ===================================================
Parameter                   Value
==========================  ===================================================
supply ``vdd``              1.62 to 1.98 V
temperature                 -40 to 125 C
``vref``                    1.0 V
``ibias``                   10 uA
``clk_sar``                 25 MHz
tone frequency              15 to 20 MHz
tone amplitude at ``vin``   up to 0.55 V peak, run at 100, 300 and 500 mV
N                           1, 2, 4 or 8
supply power                0.83 mW at ``tt``, 20 MHz, 300 mV, N = 8 (CI,
                            ``power``)
==========================  ===================================================

Every row runs at the four corners below unless it names fewer.

===========  =======  =======  ========  ========  ========
Corner       Process  vdd (V)  Temp (C)  Resistor  MIM
===========  =======  =======  ========  ========  ========
``tt``       tt       1.80     27        typical   typical
``ss_cold``  ss       1.62     -40       high      high
``ss_hot``   ss       1.62     125       high      high
``ff_cold``  ff       1.98     -40       low       low
===========  =======  =======  ========  ========  ========

4.2 Specification rows
----------------------

The rows of the specification measured on transistors are listed below.
The rows of the channel model (``model_agreement``, ``single_trim_27c``,
``mismatch_yield``, ``adc_enob``) are in sections 4.5 and 4.6, and those of
the control logic in section 4.7.

=================================  ==========  =========================  ==================  ====================  ==========  =======
Row                                Limit       Figure (range)             Corner              Bench                 Source      Status
=================================  ==========  =========================  ==================  ====================  ==========  =======
``code_typical``                   max 1 %     0.71 %                     ``tt``, 300 mV,     ``channel``           extracted   met
                                                                          17.5 MHz
``code_100mv_20mhz``               max 3 %     1.97 % (0.34 to 1.97)      ``ss_cold``         ``channel``           extracted   met
``code_500mv_15mhz``               max 3 %     1.03 % (0.09 to 1.03)      ``ss_hot``          ``channel``           extracted   met
``untrimmed_100mv_20mhz``          printed     20.0 % (0.15 to 20.0)      ``ss_cold``         ``channel``           extracted   printed
``untrimmed_500mv_15mhz``          printed     1.74 % (0.00 to 1.74)      ``ff_cold``         ``channel``           extracted   printed
``integrator_settling``            max 30 ns   29.16 ns (12.19 to 29.16)  ``ss_hot``, N = 1   ``integrator_step``   extracted   met
``integrator_settling_extracted``  max 30 ns   29.33 ns (12.16 to 29.33)  ``ss_hot``, N = 1   ``integrator_step``   extracted   met
                                                                                              of the integrator
                                                                                              configuration
``sampling_edge``                  max 1 ns    0.57 ns (0.32 to 0.57)     ``tt``, 15 MHz      ``edge``              extracted   met
``comparator_noise``               max 0.4 mV  0.26 mV (0.15 to 0.26)     ``ss_hot``          ``comparator_noise``  schematic,  met
                                                                                                                    ``.noise``
``supply_power``                   max 6 mW    0.83 mW                    ``tt``, 20 MHz      ``power``             extracted,  met
                                                                                                                    logic as
                                                                                                                    kit gates
``ota_stability``                  min 60 deg  63.5 deg (63.5 to 74.0)    ``ff_cold``, N = 8  ``ota_loop``          schematic   met
``gain_stage_stability``           min 60 deg  73.4 deg (73.4 to 87.6)    ``ss_cold``         ``gain_loop``         schematic   met
``startup``                        max 20 us   7.82 us (4.34 to 7.82)     ``ss_hot``          ``startup``           extracted   met
=================================  ==========  =========================  ==================  ====================  ==========  =======

The channel rows run at N = 8. ``integrator_settling`` loads the extracted
integrator with the CDAC's schematic. It is the step response with ``vin``
held and the balance samplers idle during the transfer, read before
``phi2`` falls. With a tone at ``vin``, ``vout`` also follows the tone and
the balance samplers' edges during the transfer, so the figure does not
hold in that form; that part repeats at the same tone phase on every step
and is included in the channel rows. The same run in the integrator's own
configuration, which also loads it with the CDAC's schematic, is signed off
there (SIGNOFF PASS). ``comparator_noise`` and the integrator's hold noise
are ``.noise`` estimates, because ngspice has no periodic noise analysis and
its devices are silent in a transient. ``ota_stability`` runs the OTA's
schematic without wire loads at N = 1 and 8. ``supply_power`` is the mean
over one conversion from a settled state, with the control logic as kit
gates (0.458 mA from ``vdd`` at 1.8 V, ``ibias`` included, and 3.6 uA from
``vref``).

The plot below is the step of ``integrator_settling`` at its worst corner,
``ss_hot``, drawn from the waveform of the extracted integrator in the CI run
of 2026-12-20 by
``make datasheet-plots`` (``DATASHEET_RUN`` names the run's folder and
``DATASHEET_LABEL`` the run). The transfer starts at 161 ns, and ``vout`` stays
within 0.1% of its 0.536 V step from 29.34 ns later.

.. figure:: integrator_settling.png
   :width: 100%

   Integrator step at N = 1, ``ss_hot``, extracted layout, clean-clone CI
   run of 2026-12-20.

4.3 Channel at each corner
--------------------------

The signed errors of the channel rows at each corner are given below, in
percent of the ideal code from the amplitude measured at ``vin``. The
channel bench trims at its own corner and frequency (section 5.3). Untrimmed
means delay code 16 and an offset code of 160, the nominal pedestal.

===========  ====  =====  =========  =======  ====  =====  =========  =======
\            100 mV at 20 MHz                 500 mV at 15 MHz
-----------  -------------------------------  -------------------------------
Corner       Code  vin    Untrimmed  Trimmed  Code  vin    Untrimmed  Trimmed
===========  ====  =====  =========  =======  ====  =====  =========  =======
``tt``       11    -0.24  -0.15      +0.34    19    +0.04  +0.35      +0.64
``ss_cold``  6     -1.13  -19.99     -1.97    14    -0.30  -0.09      -0.09
``ss_hot``   7     -0.76  -11.43     -1.84    15    -0.20  +0.00      -1.03
``ff_cold``  14    +0.08  +4.41      -0.47    22    +0.18  -1.74      +0.94
===========  ====  =====  =========  =======  ====  =====  =========  =======

Code is the delay code chosen, and vin is the amplitude at ``vin`` against
the tank's nominal peak, in percent. At ``tt`` the 300 mV, 17.5 MHz row
trimmed to code 14 and read +0.71% (+1.77% untrimmed), with ``vin`` 0.12%
above its nominal peak. The offset codes stored by the bench were 171 to 181
quarter LSB over the corners.

4.4 Project rows
----------------

The project's own rows, which follow from the design review, are listed
below. Every row but the ``x_offset`` rows and ``phi2_count`` is a stretch
row, which is printed and gates nothing. The ``x_offset`` rows come from
the clean-clone CI run of 2026-12-21 started at 21:52, the others from the
run that section 4 names.

==============================  ===========  =========================  ============  ====================  ==========  =======
Row                             Limit        Figure (range)             Corner        Bench                 Source      Status
==============================  ===========  =========================  ============  ====================  ==========  =======
``x_offset_100mv``              max 2 mV     2.61 mV (1.05 to 2.61)     ``ff_cold``   ``channel``           extracted   missed
``x_offset_500mv``              max 2 mV     2.82 mV (2.01 to 2.82)     ``ss_cold``   ``channel``           extracted   missed
``x_offset_edge``               max 2 mV     7.64 mV (0.10 to 7.64)     ``ss_cold``,  ``edge``              extracted   missed
                                                                        20 MHz
``phi2_count``                  max 0        0                          all, N = 8    ``channel``           extracted   met
``cdac_slope``                  printed      1.50 % (0.78 to 1.50)      ``ff_cold``   ``cdac_transfer``     schematic   printed
``cdac_dnl``                    max 0.5 LSB  0.14 LSB (0.03 to 0.14)    ``ff_cold``,  ``cdac_mismatch``     schematic   met
                                                                        20 seeds
``squarer_spread``              printed      0.97 ns (0.12 to 0.97)     ``ss_cold``,  ``edge``              schematic   printed
                                                                        20 MHz
``integrator_hold_noise_n1``    printed      0.088 mV (0.067 to 0.088)  ``ss_hot``    ``integrator_noise``  extracted,  printed
                                                                                                            ``.noise``
``integrator_hold_noise_n8``    printed      0.085 mV (0.065 to 0.085)  ``ss_hot``    ``integrator_noise``  extracted,  printed
                                                                                                            ``.noise``
``delay_d0``                    printed      4.87 to 5.58 ns            all           ``delayline``         schematic   printed
``delay_d31``                   printed      20.59 to 24.77 ns          all           ``delayline``         schematic   printed
``delay_lsb``                   printed      0.507 to 0.619 ns          all           ``delayline``         schematic   printed
``delay_rise_fall``             printed      0.085 ns (0.029 to 0.085)  ``ff_cold``   ``delayline``         schematic   printed
``delay_nonlinearity``          printed      0.027 ns (0.010 to 0.027)  ``ss_cold``   ``delayline``         schematic   printed
``mismatch_trim_code``          printed      4 to 7                     ``ss_cold``,  ``mismatch``          extracted   printed
                                                                        20 seeds
``mismatch_edge_error``         printed      0.14 to 0.70 ns            ``ss_cold``,  ``mismatch``          extracted   printed
                                                                        20 seeds
``mismatch_integrator_gain``    printed      +1.54 to +2.44 %           ``ss_cold``,  ``mismatch``          extracted   printed
                                                                        20 seeds
``mismatch_integrator_offset``  printed      -20.4 to +25.7 mV          ``ss_cold``,  ``mismatch``          extracted   printed
                                             (sd 13.6)                  20 seeds
``mismatch_comparator_offset``  printed      -36.7 to +29.7 mV          ``ss_cold``,  ``mismatch``          extracted   printed
                                             (sd 14.5)                  20 seeds
==============================  ===========  =========================  ============  ====================  ==========  =======

The ``x_offset`` rows read the mean of v(X) - ``vref`` before integration on
the channel bench, and with the samplers dumping over the last two periods
of a 2 us run on the edge bench. ``mismatch_integrator_gain`` is taken
against the drawn ``Cs/Ci`` and is set into the end-to-end gain.

4.5 Channel model
-----------------

The channel model (``model/``) writes the conversion as its equations. A
step holds the peak-to-trough difference of X, ``g Vpk (cos(w ep) +
cos(w et))``, where ``g`` is the sample gain and ``ep``, ``et`` are the
peak and trough edge errors, and moves ``vout`` by ``G`` times that
difference plus the integrator offset. The CDAC and comparator truncate the
level ``40 + (vref + Voff - vout) (1024 + Ctop) / vref`` bit by bit, and the
output is the raw code in quarter LSB less the stored offset code. Noise is
drawn at every conversion from the samplers' kT/C, the integrator's hold
noise and the comparator's noise (both ``.noise`` estimates).

Every parameter comes from block runs that the ``model`` bench makes at the
row's corner: the trim search on the timing path (``g``, the edge errors
and the step of the delay line), the timing path integrating through the
phase generator's own phases on the tone and in offset mode (``G`` and the
offset), the CDAC transfer deck (``Ctop`` and ``Voff``), and the noise
benches. The bench then runs the tester's procedure of section 5 on the
model and one conversion of the whole macro on transistors at the delay
line bench's code, and sets the model's raw level against the conversion's
level taken with its fraction from the top plate's residue. The results at
300 mV, 17.5 MHz and N = 8 are given below.

=============  ===========  ==========  ===========  ==========  ===========
Corner         Agreement    Model gain  Error after  Delay code  One trim
               (% reading)  error (%)   trim (%)     kept        at 27 C (%)
=============  ===========  ==========  ===========  ==========  ===========
``tt``         +0.07        +0.88       +0.72        14          0.72
``ss_cold``    +0.31        -0.78       -0.87        9           1.04
``ss_hot``     +1.01        +0.13       +0.09        11          0.01
``ff_cold``    +0.12        +1.53       +1.47        17          0.78
=============  ===========  ==========  ===========  ==========  ===========

Agreement is the model's raw level less the transistors', in percent of
the ideal code. The gain error is the model's end-to-end gain at zero edge
error. The error after trim is the model's reading after the tester's
procedure with every noise term drawn. The code kept by the tester's
procedure equals the delay line bench's code at every corner. One trim at
27 C keeps the delay and offset codes that the procedure stores at 27 C and
1.8 V on the same process and reads the tone at the corner with them.

The plots below are the model's code and its error after trim against the
tone amplitude at each corner, at 17.5 MHz with the edge errors of the
300 mV trim, each point the mean reading over the conversion noise. The
squarer's delay change over amplitude is not in them. They are drawn by
``make datasheet-plots`` from the ``model_curves.json`` that each model run
writes.

.. figure:: model_code.png
   :width: 100%

   Code after trim against amplitude, channel model.

.. figure:: model_error.png
   :width: 100%

   Error after trim against amplitude, channel model.

4.6 Converter, mismatch and noise
---------------------------------

``adc_enob`` takes the bit weights and ``Ctop`` of each of 20 mismatch
samples from the CDAC mismatch deck, the comparator noise from its
``.noise`` estimate at the corner and the top plate's kT/C, and converts a
coherent sine on the model's CDAC and comparator. The ENOB was 9.54 to 9.83
bits over the four corners, worst at ``ss_hot``, against the limit of 8.7.

``mismatch_yield`` runs the delay line, integrator and comparator of each
of 20 samples at ``ss_cold``, runs the tester's procedure on the model built
from them at 100 mV and 20 MHz, and counts the samples within 3% of
reading. In the run that section 4 names (clean-clone CI, 2026-12-21,
16:17), 19 of 20 samples read within 3% (-1.38 to -3.24%). A redraw of the
same 20 seeds read 14 of 20 (-4.53 to +0.84%, ``signoff sim`` of
2026-12-21), so the row is unmet. In the same CI run the worst sample's
comparator offset (-36.7 mV, section 4.4) leaves its offset conversion at a
raw code of about 7 of the 40-LSB pedestal (pending
``comparator-offset-pedestal``).

4.7 Control logic
-----------------

The control logic is checked by a self-checking testbench around a
behavioural model of the channel, a reset test and the stock OpenROAD flow.
The results are listed below.

=====================  ==========  ==========  ================================================
Row                    Limit       Figure      Run
=====================  ==========  ==========  ================================================
``logic_bench``        0 failures  0 of 36     Icarus, every N, stopped tone, offset mode,
                                               reset in mid-conversion, code clipped at 0
``logic_reset``        0 unknown   0 of 832    Icarus, also with ``step_clk`` stopped
                                   bits
``logic_routed``       0           0           ORFS on ``sky130_fd_sc_hd``, 634 cells
``logic_setup_slow``   min 0 ns    6.37 ns     ``ss_n40C_1v60``, 5% derate
``logic_hold_slow``    min 0 ns    1.07 ns     ``ss_n40C_1v60``, 5% derate
``logic_setup_fast``   min 0 ns    8.73 ns     ``ff_n40C_1v95``, 5% derate
``logic_hold_fast``    min 0 ns    0.17 ns     ``ff_n40C_1v95``, 5% derate
=====================  ==========  ==========  ================================================

5 Trim procedure
================

5.1 Delay code
--------------

A tester trims every part at the sensor's own frequency with N = 8. It steps
``trim[4:0]`` from 0 to 31, discards the first result after each change of
code and averages the next four conversions. The codes whose mean lies
within 1 LSB of the largest mean share the largest output, and adjacent
sharing codes form runs. Only a run that holds a code at the largest mean
counts. The longest such run is kept, and between two of equal length the
one at the lower codes, because the high end of the line can pass half a
tone period, where the peak pulse ends on the fall of the square wave. The
code in the middle of the run is stored, and an even run keeps the lower of
its two middle codes, since the delay is concave in the code.

5.2 Offset code
---------------

The tester then stops the tone, sets ``offset_mode`` with ``clk_off``
running at the sensor frequency, and waits 2 us for the Q = 10 tank to ring
down (a 0.55 V ring falls below 0.1 mV). It discards the first result and
stores the mean of the next 16 conversions in quarter LSB, rounded half up
and clipped to 0 to 4095, as ``offset_code``. No half-LSB correction is
added, because the signal conversions truncate like the offset conversions
and the two biases cancel. The offset depends on N, because the charge
injection of the integrator's reset is divided by N, so one offset code is
captured and stored for each ``nsel`` setting in use. The delay code found
at N = 8 is used at every N.

With the conversion times of section 3.4, the delay steps take 160
conversions at N = 8 (400 us at 15 MHz, 344 us at 20 MHz), and each offset
capture takes the 2 us wait and 17 conversions at its own N (under 45 us).
The trim model implements this procedure against any converter, and its
unit tests run it on known plateaus of the delay code and on a ringing
tank.

5.3 Trim in the channel bench
-----------------------------

The transistor rows of section 4 were not trimmed by this procedure, which
would cost too many whole-channel conversions. The channel bench finds the
delay code on the squarer, delay line and phase generator alone at its own
corner and frequency. It runs transients at a first pair of codes at the
ends of the usable range, at a second pair that brackets the need, and at
the code chosen as a check. It runs one offset conversion with the tone
off, takes the offset with its fraction from the top plate's residue, and
stores it less half an LSB, which is the value that the tester's noisy
average of truncated codes converges to. The procedure of sections 5.1 and
5.2 runs on the channel model (section 4.5), which also gives the error of
one trim made at 27 C and 1.8 V.

6 Input of vin
==============

The samplers run whenever a tone or ``clk_off`` is present, so the tank sees
a constant load at ``vin`` in every phase of a conversion. The input is a
capacitance of 0.55 pF in parallel with a conductance of 24.5 uS at 15 MHz
that rises 2.1 uS per MHz, mostly the samplers' own. These figures were read
from the settled ``vin`` of edge and channel bench runs at 15 and 20 MHz
made before the CI run, and every bench tunes its tank with them. The table
below sets them against a Q = 10 tank on 1 uH, as in the benches.

=========  ==========  ============  ============  ==========  ==========  ============
Tone       Input G     Equivalent R  Tank C        Tank G      G share     Loaded Q
=========  ==========  ============  ============  ==========  ==========  ============
15 MHz     24.5 uS     40.8 kOhm     112.6 pF      1061 uS     2.3 %       9.77
17.5 MHz   29.8 uS     33.6 kOhm     82.7 pF       910 uS      3.3 %       9.68
20 MHz     35.0 uS     28.6 kOhm     63.3 pF       796 uS      4.4 %       9.58
=========  ==========  ============  ============  ==========  ==========  ============

The tank's capacitor must be made 0.55 pF smaller than ``1 / (w^2 L)``,
otherwise the loaded tank resonates 0.24% (37 kHz) low at 15 MHz and 0.43%
(87 kHz) low at 20 MHz. The drive for a given peak rises by the conductance
share. The reading is the amplitude at ``vin`` with this load in place, so
the load is part of the tank's steady state and not an error of the
conversion.

In the CI run, the tank tuned this way held ``vin`` within 0.35% of its
nominal peak at 300 and 500 mV at every corner. At 100 mV and 20 MHz
``vin`` sat 0.39% low at ``tt``, 0.92% low at ``ss_hot`` and 1.23% low at
``ss_cold``, as if the input conductance there were about 10 uS higher. The
channel rows take their error against the measured amplitude, so this does
not enter them, but ``ss_cold`` is over the 1% that the benches allow
between ``vin`` and the nominal peak (section 7).

7 Unmet and out-of-reach rows
=============================

The items below are unmet in the CI run of sections 4.2 and 4.3 (2026-12-21,
16:17) or in the run that the item names, or are figures of the design that
fall outside a target of the plan. Each stands in the pending list with its
best figure.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Item
     - Best figure
     - Standing
   * - ``x_offset_100mv``, ``x_offset_500mv``, ``x_offset_edge``
     - 2.61 mV at ``ff_cold``, 2.82 mV at ``ss_cold``, 7.64 mV at
       ``ss_cold`` and 20 MHz, against 2 mV. The edge bench is within
       0.7 mV at the other corners.
     - Missed after three recorded attempts: NMOS dummies, a larger ``Chp``
       with a smaller ``Rhp``, and the balance samplers (Munas design
       failure notes, sections 4.6 and 4.8). An offset ``d`` of X enters the
       peak-to-trough difference as about 0.055 ``d``, so 3 mV is under
       0.1% of reading at 100 mV. The channel rows are met with these
       offsets in place.
   * - ``mismatch_yield``
     - 0.95 on the CI run's draw (19 of 20 samples within 3% at
       ``ss_cold``, 100 mV and 20 MHz, -1.38 to -3.24%) against 0.95; 14
       of 20 on a redraw of the same seeds (-4.53 to +0.84%; channel model
       on block runs with the extracted integrator, ``signoff sim`` of
       2026-12-21).
     - Unmet. A bench change that came before the timing path in the deck
       drew other devices for the same seeds (Munas design failure notes,
       section 5.24). The cause is the slow-corner loss below: the nominal
       corner reads -1.97%, and the edge residual of the tester's trim and
       the integrator's spread take some samples past 3%.
   * - Channel cost
     - 1308 to 1888 CPU s a whole-channel run, the longest at ``ff_cold``
       (16:17 run); CI 100.5 minutes of wall time on 8 cores (21:52 run).
     - Over the 30 minutes a run that the plan allows on this CI machine,
       and CI over its 70 minutes (Munas CPU budget, section 4). The
       channel bench's time-out is 75 minutes until the cost is mended.
   * - Settling margin
     - 29.16 ns at ``ss_hot``, step with ``vin`` held, against 30 ns.
     - Met with 0.84 ns to spare. Wider X-side sampling gates, which would
       mend the slow-corner loss, take it to 30.05 ns.
   * - Slow-corner loss
     - 100 mV at 20 MHz reads -1.97% at ``ss_cold`` against +0.34% at
       ``tt`` (-2.61% against +0.98% before the phase generator's X-side
       latches).
     - The X-side gates track slowly at ``ss_cold``. The spread of 2.3% is
       wider than the plan's 0.8% gain-spread line. The ``Ci`` fraction
       centres the corners, so the row is met at both ends.
   * - Tank load
     - ``vin`` 1.13% below the nominal peak at ``ss_cold``, 100 mV and
       20 MHz.
     - Over the 1% between ``vin`` and the nominal peak (section 6).
   * - Squarer delay over amplitude
     - 0.97 ns from 100 to 500 mV at ``ss_cold`` and 20 MHz.
     - Over the plan's 0.5 ns at the ``ss`` corners and at ``ff_cold``
       (0.95 ns at 15 MHz, 0.50 ns at 17.5 MHz). A tester trims at one
       amplitude, and at 20 MHz each nanosecond of this spread costs about
       0.8% of reading at the other amplitudes (Munas design review record,
       DR-13).
   * - Peak and trough edge split
     - ``sampling_edge`` 0.95 ns at the crossed corner ``fs_hot_highv`` and
       15 MHz.
     - The high time of ``sq`` falls 0.09 to 1.38 ns short of half a period
       at 15 MHz over the crossed corners (Munas crossed corners, section 2,
       schematic runs made before the integrator was drawn). Centring it
       needs a replica bias in the squarer.
   * - Comparator offset against the pedestal
     - sd 14.5 mV, worst -36.7 mV over 20 seeds at ``ss_cold``.
     - Nearly uses up the 40-LSB pedestal (about 39 mV). In the mismatch
       bench's model the worst sample stores offset code 27 (raw code about
       7), seven codes above clipping. Not run on the whole channel.
   * - OTA margin at the resistor corner
     - 60.7 deg at the crossed corner ``ss_cold_rclow``, N = 8.
     - 0.7 deg inside the limit. The extracted OTA's margin is not run,
       and the loop bench's ``Ci`` is one square about 0.4% above the built
       unit.
