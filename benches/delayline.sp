* munas_delayline bench, delay against trim code
*=============================================================================
* delayline.sp  Delay line span, step and skew over trim code
*=============================================================================
* One transient per code at 17.5 MHz. Each delay runs from the buffered sq
* to dl, both at half supply, on the third edge of each sense, so that every
* starved node and floating bottom plate has settled into its cycle.

.param fsq   = 17.5e6
.param tedge = 100p
.csparam vsupply = {vdd}
.csparam period  = {1/fsq}

*-----------------------------------------------------------------------------
* supplies and bias
*-----------------------------------------------------------------------------
Vdd    vdd       0  {vdd}
Vss    vss       0  0
Ibias  vdd       ibias  {ibias}
xbias  vdd vss ibias vdd idl  munas_bias

*-----------------------------------------------------------------------------
* square wave and trim code through kit buffers
*-----------------------------------------------------------------------------
Vsq    sq_src    0  PULSE(0 {vdd} 10n {tedge} {tedge} {0.5/fsq-tedge} {1/fsq})
xbsq   sq_src    vss vss vdd vdd sq      sky130_fd_sc_hd__buf_2
Vt0    t0_src    0  0
Vt1    t1_src    0  0
Vt2    t2_src    0  0
Vt3    t3_src    0  0
Vt4    t4_src    0  0
xbt0   t0_src    vss vss vdd vdd trim0   sky130_fd_sc_hd__buf_2
xbt1   t1_src    vss vss vdd vdd trim1   sky130_fd_sc_hd__buf_2
xbt2   t2_src    vss vss vdd vdd trim2   sky130_fd_sc_hd__buf_2
xbt3   t3_src    vss vss vdd vdd trim3   sky130_fd_sc_hd__buf_2
xbt4   t4_src    vss vss vdd vdd trim4   sky130_fd_sc_hd__buf_2

*-----------------------------------------------------------------------------
* delay line and the phase generator gates on sq and dl
*-----------------------------------------------------------------------------
xdl    vdd vss sq trim0 trim1 trim2 trim3 trim4 idl dl  munas_delayline
xsqn   sq        vss vss vdd vdd sq_n    sky130_fd_sc_hd__inv_2
xdln   dl        vss vss vdd vdd dl_n    sky130_fd_sc_hd__inv_2
xpp    sq_n dl vss  vss vss vdd vdd pp   sky130_fd_sc_hd__nor3_1

.control
set num_threads=1
save v(sq) v(dl)

compose codes values 0 8 15 16 24 31
let ncodes = length(codes)
let rise   = vector(ncodes)*0
let fall   = vector(ncodes)*0
let vhalf  = vsupply/2
let tstop  = 10n + 3.3*period
let ok     = 1

let n = 0
while n lt ncodes
  let code = codes[n]
  let bit  = 0
  while bit lt 5
    let level = vsupply*(floor(code/(2^bit)) % 2)
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
  * A 0.1 ns step keeps every delay within 10 ps of a 20 ps step at a third
  * of its CPU time. A 0.5 ns step moved the skew by 30 ps.
  tran 0.1n $&tstop

  * sentinels, overwritten only by a measure that succeeds
  let drise = -1
  let dfall = -1
  meas tran drise trig v(sq) val=$&vhalf rise=3 targ v(dl) val=$&vhalf rise=3
  meas tran dfall trig v(sq) val=$&vhalf fall=3 targ v(dl) val=$&vhalf fall=3
  if (drise le 0) | (dfall le 0) | (drise ge period/2) | (dfall ge period/2)
    let ok = 0
  end
  let rise[n] = drise*1e9
  let fall[n] = dfall*1e9
  destroy all
  let n = n + 1
end

*-----------------------------------------------------------------------------
* span, step, skew and bow against the line through codes 0 and 31
*-----------------------------------------------------------------------------
if ok
  let delay = (rise + fall)/2
  let last  = ncodes - 1
  let d0    = delay[0]
  let d31   = delay[last]
  let d15   = delay[2]
  let d16   = delay[3]
  let lsb   = (d31 - d0)/31
  let rise_fall    = vecmax(abs(rise - fall))
  let nonlinearity = vecmax(abs(delay - d0 - lsb*codes))
  echo "d0_ns = $&d0"
  echo "d15_ns = $&d15"
  echo "d16_ns = $&d16"
  echo "d31_ns = $&d31"
  echo "lsb_ns = $&lsb"
  echo "rise_fall_ns = $&rise_fall"
  echo "nonlinearity_ns = $&nonlinearity"
else
  echo "delayline: a delay was missing or longer than half a period"
end
deck_cpu
.endc

.end
