* integrator_fingers: fingers of two devices as Magic writes them
.subckt pair vdd vss inp out tail
X0 out inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.87 ps=6.29 w=4 l=0.5
X1 tail inp out vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.58 ps=4.29 w=4 l=0.5
X2 out inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X3 tail inp out vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.75
X5 out vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X6 out vdd sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
C0 out inp 1.5e-15
.ends pair
