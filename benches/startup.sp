* munas start-up bench, supply and bias ramp
*=============================================================================
* startup.sp  Bias and gain-stage settling after a supply ramp
*=============================================================================
* vdd and the bias current ramp together over 10 us with the tone off and
* the integrator held in reset. The post script finds the last time each
* watched node leaves its band around the final value.

.include spice/munas_analog.spice
.include benches/tank.inc

*-----------------------------------------------------------------------------
* ramped supply and bias
*-----------------------------------------------------------------------------
vdd     vdd      0       pwl(0 0 10u {vdd})
vref_s  vref_s   0       pwl(0 0 10u {vref})
rref    vref_s   vref    10
ibias   vdd      ibias   pwl(0 0 10u {ibias})
xtank   vin      0       munas_tank fsig=17.5e6 vpk=0 cload=0.55p gload=24.5u

*-----------------------------------------------------------------------------
* static controls through kit buffers, reset held
*-----------------------------------------------------------------------------
xbhi    vdd      0 0 vdd vdd high      sky130_fd_sc_hd__buf_2
xblo    0        0 0 vdd vdd low       sky130_fd_sc_hd__buf_2

* clk_off offset_mode trim[0:4] = 16, rst_n int_en en_clr rst_int, N = 8,
* sample with the pedestal bits 3 and 5, cmp_clk
xa vdd 0 vin vref ibias low low
+ low low low low high
+ high low high high
+ high high high
+ high low low low high low high low low low low low
+ step_clk cmp munas_analog

.control
set num_threads=1
save v(xa.iota) v(xa.idl) v(xa.vout) v(xa.xsq.drain) v(xa.xint.x) v(vdd)
tran 10n 40u
wrdata startup.txt v(xa.iota) v(xa.idl) v(xa.vout) v(xa.xsq.drain) v(xa.xint.x) v(vdd)
deck_cpu
.endc
.end
