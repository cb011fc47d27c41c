* munas_comparator bench, input-referred noise estimate
*=============================================================================
* comparator_noise.sp  Comparator noise, integration and resolve time
*=============================================================================
* benches/comparator_noise.py runs this deck. It adds the models, the cells
* and comparator_pair.spice, a subcircuit holding the comparator's own input
* pair, cascodes and tail as copied from the cell's netlist.
*
* The noise figure is an estimate from .noise, because ngspice has no
* periodic noise analysis and its devices are silent in a transient. The
* copied pair is biased as at the start of evaluation (tail on, cascode
* drains held at vdd through sense sources, gates at vref), and .noise gives
* its input-referred density. That density is integrated from 1 MHz up to
* the equivalent noise bandwidth of the integration, 1/(2 t_int), that of a
* plain average over t_int. The integrating capacitance enters through
* t_int, which is measured on the real comparator as the time from the clock
* edge until the integrating nodes have fallen by the threshold of the
* cross-coupled NMOS. The 1 MHz floor leaves out drift slower than one
* conversion, which the stored offset code takes up.

*-----------------------------------------------------------------------------
* supplies and reference
*-----------------------------------------------------------------------------
Vdd    vdd      0   {vdd}
Vss    vss      0   0
Vref   vref_src 0   {vref}
Rref   vref     vref_src  10

*-----------------------------------------------------------------------------
* sampled top plates, +0.1 mV and -0.1 mV against vref
*-----------------------------------------------------------------------------
* The 100 MOhm source leaves the top plate floating over the run, so the
* kickback stays on it as it would on the CDAC.
Vinp1  inp1_src 0   {vref + 0.1m}
Rinp1  inp1     inp1_src  100Meg
XC1    inp1     vss sky130_fd_pr__cap_mim_m3_1 W=65 L=65 MF=1 m=1
Vinp2  inp2_src 0   {vref - 0.1m}
Rinp2  inp2     inp2_src  100Meg
XC2    inp2     vss sky130_fd_pr__cap_mim_m3_1 W=65 L=65 MF=1 m=1

*-----------------------------------------------------------------------------
* SAR clock, 20 ns low then 20 ns high, through kit buffers
*-----------------------------------------------------------------------------
Vclk   clk_src  0   PWL(0 0 20n 0 20.2n {vdd} 40n {vdd} 40.2n 0 60n 0)
xbuf1  clk_src vss vss vdd vdd clk1 sky130_fd_sc_hd__buf_2
xbuf2  clk_src vss vss vdd vdd clk2 sky130_fd_sc_hd__buf_2

*-----------------------------------------------------------------------------
* comparators, each loaded by one logic input
*-----------------------------------------------------------------------------
x1     vdd vss inp1 vref clk1 cmp1 munas_comparator
x2     vdd vss inp2 vref clk2 cmp2 munas_comparator
xload1 cmp1 vss vss vdd vdd load1 sky130_fd_sc_hd__inv_2
xload2 cmp2 vss vss vdd vdd load2 sky130_fd_sc_hd__inv_2

* Each SR latch starts against its coming decision.
.ic v(cmp1)=0 v(x2.cmpb)=0

*-----------------------------------------------------------------------------
* input pair, cascodes and tail of munas_comparator, copied by the bench
*-----------------------------------------------------------------------------
.include comparator_pair.spice
Vnin   ninp     vref      0  ac 1
xpair  vdd vss ninp vref nd1 nd2  munas_comparator_pair
Vsns1  vdd nd1  0
Vsns2  vdd nd2  0
Hsns1  nout1 0  Vsns1 1k
Hsns2  nout2 0  Vsns2 1k

.control
set num_threads=1

* KLU breaks .noise, so the whole run keeps the default sparse solver.
option sparse

* transient of the real comparators
save v(vdd) v(clk1) v(cmp1) v(cmp2) v(inp1) v(x1.intp) v(x1.intn)
save @m.x1.xm3.msky130_fd_pr__nfet_01v8[vth]
tran 10p 60n

* sentinels, overwritten only by a measure that succeeds
let tclk    = -1
let tcmp1   = -1
let tcmp2   = -1
let tend    = -1
let c1eval  = -1
let c2eval  = -1
let c1hold  = -1
let c2hold  = -1
let vbefore = -1
let vhigh   = -1
let vlow    = -1

* clock edge and decisions
let vsup  = v(vdd)[0]
let vhalf = vsup/2
meas tran tclk   when v(clk1)=$&vhalf rise=1
meas tran tcmp1  when v(cmp1)=$&vhalf rise=1
meas tran tcmp2  when v(cmp2)=$&vhalf fall=1
let tvalid = tclk + 10n
meas tran c1eval find v(cmp1) at=$&tvalid
meas tran c2eval find v(cmp2) at=$&tvalid
meas tran c1hold find v(cmp1) at=59.5n
meas tran c2hold find v(cmp2) at=59.5n

* end of integration, when the cross-coupled NMOS turns on
let vth3 = @m.x1.xm3.msky130_fd_pr__nfet_01v8[vth]
let drop = vsup - (v(x1.intp) + v(x1.intn))/2 - vth3
meas tran tend   when drop=0 rise=1

* kickback, largest top-plate excursion before the decision times 8.5 pF
meas tran vbefore find v(inp1) at=19.9n
meas tran vhigh  max v(inp1) from=20n to=$&tcmp1
meas tran vlow   min v(inp1) from=20n to=$&tcmp1

let ok = (tclk gt 0) and (tcmp1 gt tclk) and (tcmp2 gt tclk) and (tend gt tclk)
let ok = ok and (c1eval gt 0.9*vsup) and (c2eval lt 0.1*vsup)
let ok = ok and (c1hold gt 0.9*vsup) and (c2hold lt 0.1*vsup)
let ok = ok and (vbefore gt 0) and (vhigh gt 0) and (vlow gt 0)

let t_int   = (tend - tclk)*1e9
let tres1   = tcmp1 - tclk
let tres2   = tcmp2 - tclk
let resolve = tres1*1e9
if tres2 > tres1
  let resolve = tres2*1e9
end
let kick = vhigh - vbefore
if vbefore - vlow > kick
  let kick = vbefore - vlow
end
let kick_fc = kick*8.5p*1e15
let fenbw   = 1e9/(2*t_int)

* input-referred noise of the copied pair, integrated up to 1/(2 t_int)
if ok
  * The saves of the transient would also filter the noise vectors.
  delete all
  noise v(nout1,nout2) Vnin dec 50 1e6 $&fenbw
  let nv = inoise_total*1e3
  echo "noise_mv_rms = $&nv"
  setplot tran1
  echo "t_int_ns = $&t_int"
  echo "resolve_ns = $&resolve"
  echo "kick_fc = $&kick_fc"
else
  echo "comparator_noise: a measure failed or a decision was wrong"
end
.endc

.end
