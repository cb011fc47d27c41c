* munas power bench, one conversion with the logic as kit gates
*=============================================================================
* power.sp  Supply power over one conversion, 20 MHz tone
*=============================================================================
* The operating point is the settled state: the tank starts in its steady
* state and every bias is at its operating point. One conversion runs from
* reset to done, and the mean supply current over it gives the power.

.include spice/munas_analog.spice
.include spice/munas_gl.spice
.include build/gates/munas_ctrl_gates.spice
.include benches/tank.inc

* Device bypass and reltol 1e-3 cut the gate-level run about fourfold. Over
* the first 600 ns of this deck the mean supply power moved by 0.1% against
* a run at reltol 1e-4 without bypass, and a 50 ps step cap moved it by 0.1%.
* A charge tolerance of 2e-14 C and a largest step of 2 ns (tran 2n) took
* about a third off at tt and moved the mean supply power by 0.31% (CPU
* budget); the power is the charge drawn over the conversion, which the
* step does not change. With bypass the operating point at ss_cold is false
* (kit buffers at mid-rail), so this bench holds at tt only, as its row.
.option klu bypass=1 reltol=1e-3 chgtol=2e-14

*-----------------------------------------------------------------------------
* supplies, tank and clock
*-----------------------------------------------------------------------------
vdd     vdd      0       {vdd}
vref_s  vref_s   0       {vref}
rref    vref_s   vref    10
ibias   vdd      ibias   {ibias}
xtank   vin      0       munas_tank fsig={fsig} vpk={vpk} cload=0.55p gload={24.5e-6 + 2.1e-12*(fsig - 15e6)}

vclk    clk_s    0       pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
xbclk   clk_s    0 0 vdd vdd clk_sar   sky130_fd_sc_hd__buf_2
vrst    rst_s    0       pwl(0 0 20n 0 20.2n {vdd})
xbrst   rst_s    0 0 vdd vdd rst_n     sky130_fd_sc_hd__buf_2

*-----------------------------------------------------------------------------
* static pins: N from the row, mid trim code 16, offset code 160
*-----------------------------------------------------------------------------
vhi     hi       0       {vdd}
vlo     lo       0       0
vns0    ns0_s    0       {(nsteps == 2 || nsteps == 8) ? vdd : 0}
vns1    ns1_s    0       {nsteps > 2 ? vdd : 0}
xbhi    hi       0 0 vdd vdd high      sky130_fd_sc_hd__buf_2
xblo    lo       0 0 vdd vdd low       sky130_fd_sc_hd__buf_2
xbns0   ns0_s    0 0 vdd vdd nsel0     sky130_fd_sc_hd__buf_2
xbns1   ns1_s    0 0 vdd vdd nsel1     sky130_fd_sc_hd__buf_2

*-----------------------------------------------------------------------------
* macro, logic as kit gates
*-----------------------------------------------------------------------------
xm vdd 0 vin vref ibias clk_sar low low high rst_n nsel0 nsel1
+ low low low low high
+ low low low low low high low high low low low low
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
+ done no_tone munas_gl

.control
set num_threads=1
save i(vdd) i(vref_s) v(done)
stop when v(done) > 0.9
tran 2n 4u
meas tran tdone when v(done)=0.9 rise=1
meas tran ivdd avg i(vdd) from=20n to=tdone
meas tran iref avg i(vref_s) from=20n to=tdone
if tdone > 0
  let supply_mw = -(ivdd * @vdd[dc] + iref * @vref_s[dc]) * 1e3
  let vdd_ma = -ivdd * 1e3
  let vref_ma = -iref * 1e3
  let conversion_us = tdone * 1e6
  echo "supply_mw = $&supply_mw"
  echo "vdd_ma = $&vdd_ma"
  echo "vref_ma = $&vref_ma"
  echo "conversion_us = $&conversion_us"
end
deck_cpu
.endc
.end
