munas_squarer bench, gain stage self-bias loop
*=============================================================================
* gain_loop.sp  Self-bias loop margin and gain of the squarer
*=============================================================================

.param fsig  = 17.5e6
.param ltank = 1u
.param wsig  = {2*3.14159265*fsig}
.param ctank = {1/(wsig*wsig*ltank)}
.param rtank = {10*wsig*ltank}

*-----------------------------------------------------------------------------
* Supply and controls
*-----------------------------------------------------------------------------
vdd     vdd     0  {vdd}
vctl    ctl     0  pwl(0 0 1n 0)
xmode   ctl     0  0  vdd  vdd  offset_mode  sky130_fd_sc_hd__buf_2
xclk    ctl     0  0  vdd  vdd  clk_off      sky130_fd_sc_hd__buf_2

*-----------------------------------------------------------------------------
* Sensor tank, Q = 10 at fsig, driven by a current
*-----------------------------------------------------------------------------
vtank   tank    0     0.9
ltank   vin     tank  {ltank}
ctank   vin     tank  {ctank}
rtank   vin     tank  {rtank}
itone   tank    vin   dc 0 ac 0

*-----------------------------------------------------------------------------
* Squarer and its load
*-----------------------------------------------------------------------------
xsq     vdd  0  vin  clk_off  offset_mode  sq  munas_squarer
xload1  sq   0  0  vdd  vdd  load1  sky130_fd_sc_hd__inv_2
xload2  sq   0  0  vdd  vdd  load2  sky130_fd_sc_hd__inv_2

*-----------------------------------------------------------------------------
* Loop break
*-----------------------------------------------------------------------------
* The self-bias resistor carries no DC current, so 1 F capacitors to AC
* sources leave the operating point exactly as it is. One run forces the
* gate and reads the drain (forward gain A), the other forces the drain and
* reads the gate (feedback network B, with the tank, the input coupling cap
* and every gate capacitance in place). The loop gain is T = -A*B, whose
* zeros of 1 + T are the closed-loop poles. Phase margin is 180 deg plus
* the phase of T where |T| first falls through 0 dB.
cgate   xsq.gate   force_gate   1e-21
vgate   force_gate  0  dc 0 ac 0
cdrain  xsq.drain  force_drain  1e-21
vdrain  force_drain 0  dc 0 ac 0

.control
set num_threads=1
save vin xsq.gate xsq.drain

* forward gain, gate forced
alter cgate  = 1
alter vgate  acmag = 1
ac dec 40 1k 2g
let forward = v(xsq.drain)/v(xsq.gate)

* feedback network, drain forced
alter cgate  = 1e-21
alter vgate  acmag = 0
alter cdrain = 1
alter vdrain acmag = 1
ac dec 40 1k 2g
let loop    = -ac1.forward*v(xsq.gate)/v(xsq.drain)
let loopdb  = db(loop)
let loopph  = 180/pi*cph(loop)
meas ac fcross  when loopdb=0 fall=1
meas ac phcross find loopph at=fcross
meas ac dcloop  find loopdb at=1e3
let pm = 180 + phcross
echo "phase_margin_deg = $&pm"
echo "loop_crossing_hz = $&fcross"
echo "loop_dc_db = $&dcloop"

* closed-loop stage gain, tank driven
alter cdrain = 1e-21
alter vdrain acmag = 0
alter itone  acmag = 1m
ac lin 11 17e6 18e6
let stage = db(v(xsq.drain)/v(vin))
meas ac gain find stage at=17.5e6
echo "stage_gain_db = $&gain"
deck_cpu
.endc

.end
