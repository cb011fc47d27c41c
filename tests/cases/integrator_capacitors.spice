*=============================================================================
* integrator_capacitors.spice  MIM capacitors of a small integrator
*=============================================================================
.subckt munas_integrator vdd vss vin vref vout sxp sbp sxn sbn phi2 phi2d srn rst n2 n4 n8 iota
XChp[1] x vin sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XChp[0] x vin sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCsp ap bp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCsn an bn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCi1 vg vout sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCi1f vg vout sky130_fd_pr__cap_mim_m3_1 W=ci_frac L=ci_frac MF=1 m=1
XCi2 g2 h2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCi2f g2 h2 sky130_fd_pr__cap_mim_m3_1 W=ci_frac L=ci_frac MF=1 m=1
XCi4[1] g4 h4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCi4[0] g4 h4 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCi4f[1] g4 h4 sky130_fd_pr__cap_mim_m3_1 W=ci_frac L=ci_frac MF=1 m=1
XCi4f[0] g4 h4 sky130_fd_pr__cap_mim_m3_1 W=ci_frac L=ci_frac MF=1 m=1
XCi8 g8 h8 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=4 m=4
XCi8f g8 h8 sky130_fd_pr__cap_mim_m3_1 W=ci_frac L=ci_frac MF=4 m=4
XCl cl vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=2
.param ci_frac = 5
.ends
