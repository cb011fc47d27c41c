* munas_integrator bench, output noise in hold at N = 1 and 8
*=============================================================================
* integrator_noise.sp  Hold-phase noise estimate of the integrator
*=============================================================================
* The figures are estimates from .noise, because ngspice has no periodic
* noise analysis and its devices are silent in a transient. The integrator
* is held as after its last transfer (transfer and reset switches open, N
* units of Ci selected) while the CDAC tracks vout with its pedestal bits
* high, and the noise of the top plate is what one CDAC sample holds.

.param vin_dc = 0.9
.param vhold  = 0.3

*-----------------------------------------------------------------------------
* supplies, bias and input
*-----------------------------------------------------------------------------
vdd     vdd      0       {vdd}
vref_s  vref_s   0       {vref}
rref    vref_s   vref    10
iota    iota     0       {2*ibias}
vin_s   vin_s    0       {vin_dc} ac 1
rin     vin_s    vin     1.1k

*-----------------------------------------------------------------------------
* hold-phase levels through kit buffers
*-----------------------------------------------------------------------------
vlo     lo_s     0  0
vhi     hi_s     0  {vdd}
vn2     n2_s     0  0
vn4     n4_s     0  0
vn8     n8_s     0  0
xblo    lo_s     0 0 vdd vdd lo     sky130_fd_sc_hd__buf_2
xbhi    hi_s     0 0 vdd vdd hi     sky130_fd_sc_hd__buf_2
xbn2    n2_s     0 0 vdd vdd n2     sky130_fd_sc_hd__buf_2
xbn4    n4_s     0 0 vdd vdd n4     sky130_fd_sc_hd__buf_2
xbn8    n8_s     0 0 vdd vdd n8     sky130_fd_sc_hd__buf_2

*-----------------------------------------------------------------------------
* integrator and the tracking CDAC
*-----------------------------------------------------------------------------
xint vdd 0 vin vref vout lo lo lo lo lo lo lo lo lo lo n2 n4 n8 iota munas_integrator
xcdac vdd 0 vref vout top hi lo lo lo hi lo hi lo lo lo lo munas_cdac

* In hold the virtual ground floats, so the operating point would rest on the
* leakage of the open switches. The inductor closes the loop at DC only and
* holds vout vhold below vref, as after a 300 mV tone, and is open for the
* noise band. xint.vg is the virtual ground by its flattened name.
lhold   vout     hold    1G
vset    xint.vg  hold    {vhold}

.control
set num_threads=1

* KLU breaks .noise, so the whole run keeps the default sparse solver.
option sparse

* The band runs from 100 kHz, below which the reset removes the drift
* (at most 1.2 us pass from reset to the CDAC sample, N = 8 at 15 MHz), up
* to 1 GHz, far above the top plate's tracking bandwidth, because one sample
* aliases the whole band.
set fstart = 100e3
set fstop  = 1e9

* N = 1
op
let vsup = v(vdd)
set supply = "$&vsup"
let offset = abs(v(vref) - v(vout) - 0.3)
if offset < 0.01
  noise v(top) vin_s dec 40 $fstart $fstop
  let hold = onoise_total*1e3
  echo "hold_noise_n1_mv_rms = $&hold"
else
  echo "integrator_noise: N = 1 holds vout $&offset V off its set level"
end

* N = 8
alter vn2 dc=$supply
alter vn4 dc=$supply
alter vn8 dc=$supply
op
let offset = abs(v(vref) - v(vout) - 0.3)
if offset < 0.01
  noise v(top) vin_s dec 40 $fstart $fstop
  let hold = onoise_total*1e3
  echo "hold_noise_n8_mv_rms = $&hold"
else
  echo "integrator_noise: N = 8 holds vout $&offset V off its set level"
end
deck_cpu
.endc

.end
