* munas_ota bench, loop gain in the transfer phase
*=============================================================================
* ota_loop.sp  Phase margin of the OTA loop in the transfer phase
*=============================================================================

*-----------------------------------------------------------------------------
* Supplies, reference and bias
*-----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vref   vrefs  0      {vref}
Rref   vrefs  vref   10
Iota   iota   vss    {2*ibias}

*-----------------------------------------------------------------------------
* OTA and transfer-phase network
*-----------------------------------------------------------------------------
xota   vdd vss vref inb out iota munas_ota

* Ci of nsteps units, both sampling capacitors, output switch and wiring
xci    out  fb    sky130_fd_pr__cap_mim_m3_1 W=21.87 L=21.87 MF={nsteps} m={nsteps}
xcsp   fb   vref  sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
xcsn   fb   vref  sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
xcp    out  vss   sky130_fd_pr__cap_mim_m3_1 W=9.85  L=9.85  MF=1 m=1

* The inductor closes the loop at DC only, so the operating point is the
* reset one (out = inn = vref) while the probe sees the open loop in AC.
Lbias  out  fb    1G

* Loop probe at the OTA input (voltage and current injection)
Vprobe inb  fb    dc 0 ac 1
Iprobe 0    inb   dc 0 ac 0

*-----------------------------------------------------------------------------
* Analysis
*-----------------------------------------------------------------------------
.control
set num_threads=1
save fb inb out vprobe#branch

op

* voltage injection, then current injection
ac dec 40 1 3G
set vinj = $curplot
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 1 3G
set iinj = $curplot

* Middlebrook's double injection gives the loaded loop gain T
let tv      = -{$vinj}.v(fb)/{$vinj}.v(inb)
let ti      = {$iinj}.i(vprobe)/(1 - {$iinj}.i(vprobe))
let tloop   = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(tloop)
let margin  = 180 + 180/pi*cph(tloop)
let open_db = db({$vinj}.v(out)/{$vinj}.v(inb))

* Start every figure at a value no measure can give, so a failed measure
* leaves it there and the figure is not printed.
let loop_fu  = -1
let pm       = -1000
let ota_fu   = -1
let gain     = -1000

meas ac loop_fu when loop_db=0 fall=1
meas ac pm find margin when loop_db=0 fall=1
meas ac ota_fu when open_db=0 fall=1
meas ac gain find open_db at=10

if loop_fu > 0
  if pm > -999
    echo "phase_margin_deg = $&pm"
  end
end
if ota_fu > 0
  let ota_mhz = ota_fu/1e6
  echo "unity_gain_mhz = $&ota_mhz"
end
if gain > -999
  echo "dc_gain_db = $&gain"
end
deck_cpu
.endc

.end
