* munas_integrator bench, step settling at N = 1
*=============================================================================
* integrator_step.sp  Step settling of the integrator
*=============================================================================
* One peak and one trough sample of a full-scale input (0.55 V peak at vin
* through a 1.1 kOhm source), then one transfer into Ci. The post script
* measures when vout last leaves 0.1% of its step.

.param vstep  = 0.55
.param tsp    = 110n
.param tsn    = 140n
.param ttr    = 161n

*-----------------------------------------------------------------------------
* supplies, bias and input
*-----------------------------------------------------------------------------
vdd     vdd      0       {vdd}
vref_s  vref_s   0       {vref}
rref    vref_s   vref    10
iota    iota     0       {2*ibias}
vin_s   vin_s    0       pwl(0 0.9 105n 0.9 107n {0.9+vstep} 132n {0.9+vstep}
+                            135n {0.9-vstep} 163n {0.9-vstep} 166n 0.9)
rin     vin_s    vin     1.1k

*-----------------------------------------------------------------------------
* phases through kit buffers
*-----------------------------------------------------------------------------
.param e = 100p
vrst    rst_s    0  pwl(0 {vdd} 100n {vdd} {100n+e} 0)
vsxp    sxp_s    0  pwl(0 0 {tsp} 0 {tsp+e} {vdd} {tsp+20.3n} {vdd} {tsp+20.3n+e} 0)
vsbp    sbp_s    0  pwl(0 {vdd} {tsp+20n} {vdd} {tsp+20n+e} 0 {ttr} 0 {ttr+e} {vdd})
vsxn    sxn_s    0  pwl(0 0 {tsn} 0 {tsn+e} {vdd} {tsn+20.3n} {vdd} {tsn+20.3n+e} 0)
vsbn    sbn_s    0  pwl(0 {vdd} {tsn+20n} {vdd} {tsn+20n+e} 0)
vphi2   phi2_s   0  pwl(0 0 {ttr} 0 {ttr+e} {vdd})
vsrn    srn_s    0  pwl(0 {vdd} 100n {vdd} {100n+e} 0 {ttr} 0 {ttr+e} {vdd})
vlo     lo_s     0  0
vn      n_s      0  {nsteps > 1 ? vdd : 0}
vn4     n4_s     0  {nsteps > 2 ? vdd : 0}
vn8     n8_s     0  {nsteps > 4 ? vdd : 0}
xbrst   rst_s    0 0 vdd vdd rst    sky130_fd_sc_hd__buf_2
xbsxp   sxp_s    0 0 vdd vdd sxp    sky130_fd_sc_hd__buf_2
xbsbp   sbp_s    0 0 vdd vdd sbp    sky130_fd_sc_hd__buf_2
xbsxn   sxn_s    0 0 vdd vdd sxn    sky130_fd_sc_hd__buf_2
xbsbn   sbn_s    0 0 vdd vdd sbn    sky130_fd_sc_hd__buf_2
xbphi2  phi2_s   0 0 vdd vdd phi2   sky130_fd_sc_hd__buf_2
xbsrn   srn_s    0 0 vdd vdd srn    sky130_fd_sc_hd__buf_2
xbphid  lo_s     0 0 vdd vdd phi2d  sky130_fd_sc_hd__buf_2
xblo    lo_s     0 0 vdd vdd lo     sky130_fd_sc_hd__buf_2
xbn2    n_s      0 0 vdd vdd n2     sky130_fd_sc_hd__buf_2
xbn4    n4_s     0 0 vdd vdd n4     sky130_fd_sc_hd__buf_2
xbn8    n8_s     0 0 vdd vdd n8     sky130_fd_sc_hd__buf_2

*-----------------------------------------------------------------------------
* integrator and its load: CDAC top-plate switch and wiring, open while
* integrating
*-----------------------------------------------------------------------------
.include build/xschem/munas_cdac.spice
xint vdd 0 vin vref vout sxp sbp sxn sbn phi2 phi2d srn lo lo rst n2 n4 n8 iota munas_integrator
xcdac vdd 0 vref vout top lo lo lo lo lo lo lo lo lo lo lo munas_cdac

.control
set num_threads=1
save v(vout) v(phi2)
tran 20p 230n
wrdata integrator_step.txt v(vout) v(phi2)
deck_cpu
.endc
.end
