v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {munas_phasegen  Sampling, transfer and step phases from sq and dl} -400 -700 0 0 0.4 0.4 {}
T {Every gate is a kit sky130_fd_sc_hd cell on vdd and vss.} -400 -660 0 0 0.25 0.25 {}
C {devices/ipin.sym} -380 -560 0 0 {name=p1 lab=sq}
C {devices/ipin.sym} -380 -530 0 0 {name=p2 lab=dl}
C {devices/ipin.sym} -380 -500 0 0 {name=p3 lab=rst_n}
C {devices/ipin.sym} -380 -470 0 0 {name=p4 lab=int_en}
C {devices/ipin.sym} -380 -440 0 0 {name=p5 lab=en_clr}
C {devices/opin.sym} -250 -560 0 0 {name=p6 lab=sxp}
C {devices/opin.sym} -250 -530 0 0 {name=p7 lab=sbp}
C {devices/opin.sym} -250 -500 0 0 {name=p8 lab=sxn}
C {devices/opin.sym} -120 -560 0 0 {name=p20 lab=sxp2}
C {devices/opin.sym} -120 -530 0 0 {name=p21 lab=sxn2}
C {devices/opin.sym} -250 -470 0 0 {name=p9 lab=sbn}
C {devices/opin.sym} -250 -440 0 0 {name=p10 lab=phi2}
C {devices/opin.sym} -250 -410 0 0 {name=p11 lab=phi2d}
C {devices/opin.sym} -250 -380 0 0 {name=p12 lab=srn}
C {devices/opin.sym} -250 -350 0 0 {name=p13 lab=step_clk}
C {devices/iopin.sym} -380 -380 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -380 -350 0 0 {name=p15 lab=vss}

T {input inverters} 0 -600 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 100 -540 0 0 {name=xsqn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 -540 0 0 {name=l1 lab=sq}
C {devices/lab_pin.sym} 140 -540 0 1 {name=l2 lab=sq_n}
C {sky130_stdcells/inv_2.sym} 100 -460 0 0 {name=xdln VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 -460 0 0 {name=l3 lab=dl}
C {devices/lab_pin.sym} 140 -460 0 1 {name=l4 lab=dl_n}
C {sky130_stdcells/inv_1.sym} 100 -380 0 0 {name=xclrn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 -380 0 0 {name=l5 lab=en_clr}
C {devices/lab_pin.sym} 140 -380 0 1 {name=l6 lab=en_clr_n}

T {step toggle, changes on every trough (dl falling)} 300 -600 0 0 0.3 0.3 {}
T {rst_n gives the toggle a defined start} 300 -570 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 420 -480 0 0 {name=xtog VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 330 -500 0 0 {name=l7 lab=dl_n}
C {devices/lab_pin.sym} 330 -480 0 0 {name=l8 lab=tog_n}
C {devices/lab_pin.sym} 330 -460 0 0 {name=l9 lab=rst_n}
C {devices/lab_pin.sym} 510 -500 0 1 {name=l10 lab=tog}
C {devices/lab_pin.sym} 510 -480 0 1 {name=l11 lab=tog_n}

T {transfer enable, latched as each transfer cycle begins} 700 -600 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_1.sym} 820 -480 0 0 {name=xen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 730 -500 0 0 {name=l12 lab=tog}
C {devices/lab_pin.sym} 730 -480 0 0 {name=l13 lab=int_en}
C {devices/lab_pin.sym} 730 -460 0 0 {name=l14 lab=en_clr_n}
C {devices/lab_pin.sym} 910 -500 0 1 {name=l15 lab=en_q}

T {peak and trough pulses, sample cycle only} 0 -250 0 0 0.3 0.3 {}
C {sky130_stdcells/nor3_1.sym} 120 -160 0 0 {name=xpp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 -200 0 0 {name=l16 lab=sq_n}
C {devices/lab_pin.sym} 60 -160 0 0 {name=l17 lab=dl}
C {devices/lab_pin.sym} 60 -120 0 0 {name=l18 lab=tog}
C {devices/lab_pin.sym} 180 -160 0 1 {name=l19 lab=pp}
C {sky130_stdcells/nor3_1.sym} 120 0 0 0 {name=xtp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 -40 0 0 {name=l20 lab=sq}
C {devices/lab_pin.sym} 60 0 0 0 {name=l21 lab=dl_n}
C {devices/lab_pin.sym} 60 40 0 0 {name=l22 lab=tog}
C {devices/lab_pin.sym} 180 0 0 1 {name=l23 lab=tp}

T {Csp switches: the X side (sxp) is a latch that pp sets and that holds while sbp is high, so it opens only after the vref side} 300 -250 0 0 0.22 0.22 {}
T {has fallen past the latch threshold, at any corner and mismatch (three open-loop delay gates before: 40 ps lead with one at ss_cold)} 300 -225 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 420 -180 0 0 {name=xsbpo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 -200 0 0 {name=l24 lab=pp}
C {devices/lab_pin.sym} 360 -160 0 0 {name=l25 lab=phi_t}
C {devices/lab_pin.sym} 480 -180 0 1 {name=l26 lab=sbp_i}
C {sky130_stdcells/buf_2.sym} 620 -180 0 0 {name=xsbpb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 580 -180 0 0 {name=l27 lab=sbp_i}
C {devices/lab_pin.sym} 660 -180 0 1 {name=l28 lab=sbp}
C {sky130_stdcells/a21o_1.sym} 420 -100 0 0 {name=xsxpl VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 -140 0 0 {name=l29 lab=sbp}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l30 lab=sxp}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l560 lab=pp}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l561 lab=sxp_i}
C {sky130_stdcells/buf_2.sym} 620 -100 0 0 {name=xsxpb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 580 -100 0 0 {name=l31 lab=sxp_i}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l32 lab=sxp}

T {Csn switches, same latch on sbn} 300 -30 0 0 0.3 0.3 {}
C {sky130_stdcells/or2_1.sym} 420 40 0 0 {name=xsbno VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 20 0 0 {name=l33 lab=tp}
C {devices/lab_pin.sym} 360 60 0 0 {name=l34 lab=phi2d_i}
C {devices/lab_pin.sym} 480 40 0 1 {name=l35 lab=sbn_i}
C {sky130_stdcells/buf_2.sym} 620 40 0 0 {name=xsbnb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 580 40 0 0 {name=l36 lab=sbn_i}
C {devices/lab_pin.sym} 660 40 0 1 {name=l37 lab=sbn}
C {sky130_stdcells/a21o_1.sym} 420 120 0 0 {name=xsxnl VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 80 0 0 {name=l38 lab=sbn}
C {devices/lab_pin.sym} 340 120 0 0 {name=l39 lab=sxn}
C {devices/lab_pin.sym} 340 160 0 0 {name=l562 lab=tp}
C {devices/lab_pin.sym} 500 120 0 1 {name=l563 lab=sxn_i}
C {sky130_stdcells/buf_2.sym} 620 120 0 0 {name=xsxnb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 580 120 0 0 {name=l40 lab=sxn_i}
C {devices/lab_pin.sym} 660 120 0 1 {name=l41 lab=sxn}

T {transfer window: waits for the toggle through one delay gate and for sxn to be low two delay gates} 0 220 0 0 0.3 0.3 {}
T {so the trough sample is open at least 0.5 ns before charge moves to the OTA at ff_cold} 0 250 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 100 320 0 0 {name=xtd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 320 0 0 {name=l42 lab=tog}
C {devices/lab_pin.sym} 140 320 0 1 {name=l43 lab=tog_d1}
C {sky130_stdcells/dlygate4sd3_1.sym} 260 400 0 0 {name=xsxd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 400 0 0 {name=l67 lab=sxn_d1}
C {devices/lab_pin.sym} 300 400 0 1 {name=l68 lab=sxn_d}
C {sky130_stdcells/dlygate4sd3_1.sym} 100 400 0 0 {name=xsxd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 60 400 0 0 {name=l46 lab=sxn}
C {devices/lab_pin.sym} 140 400 0 1 {name=l47 lab=sxn_d1}
C {sky130_stdcells/and2b_1.sym} 460 360 0 0 {name=xwin VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 400 340 0 0 {name=l48 lab=sxn_d}
C {devices/lab_pin.sym} 400 380 0 0 {name=l49 lab=tog_d1}
C {devices/lab_pin.sym} 520 360 0 1 {name=l50 lab=phi_t}

T {transfer to the OTA or back to vref} 700 220 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} 820 300 0 0 {name=xphi2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 280 0 0 {name=l51 lab=phi_t}
C {devices/lab_pin.sym} 760 320 0 0 {name=l52 lab=en_q}
C {devices/lab_pin.sym} 880 300 0 1 {name=l53 lab=phi2_i}
C {sky130_stdcells/buf_2.sym} 1020 300 0 0 {name=xphi2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 980 300 0 0 {name=l54 lab=phi2_i}
C {devices/lab_pin.sym} 1060 300 0 1 {name=l55 lab=phi2}
C {sky130_stdcells/and2b_1.sym} 820 400 0 0 {name=xphi2d VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 380 0 0 {name=l56 lab=en_q}
C {devices/lab_pin.sym} 760 420 0 0 {name=l57 lab=phi_t}
C {devices/lab_pin.sym} 880 400 0 1 {name=l58 lab=phi2d_i}
C {sky130_stdcells/buf_2.sym} 1020 400 0 0 {name=xphi2db VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 980 400 0 0 {name=l59 lab=phi2d_i}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l60 lab=phi2d}
C {sky130_stdcells/buf_2.sym} 1020 480 0 0 {name=xsrnb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 980 480 0 0 {name=l61 lab=phi_t}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l62 lab=srn}
C {sky130_stdcells/buf_2.sym} 1020 560 0 0 {name=xstep VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 980 560 0 0 {name=l63 lab=tog}
C {devices/lab_pin.sym} 1060 560 0 1 {name=l64 lab=step_clk}
T {balance pulses: the same windows in the transfer cycle, for the balance samplers; an or2 and a buffer, as the main X side has after its pulse} 1100 -250 0 0 0.22 0.22 {}
C {sky130_stdcells/nor3_1.sym} 1220 -160 0 0 {name=xpp2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l501 lab=sq_n}
C {devices/lab_pin.sym} 1160 -160 0 0 {name=l502 lab=dl}
C {devices/lab_pin.sym} 1160 -120 0 0 {name=l503 lab=tog_n}
C {devices/lab_pin.sym} 1280 -160 0 1 {name=l504 lab=pp2}
C {sky130_stdcells/or2_1.sym} 1420 -160 0 0 {name=xsxp2o VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1360 -180 0 0 {name=l505 lab=pp2}
C {devices/lab_pin.sym} 1360 -140 0 0 {name=l505b lab=pp2}
C {devices/lab_pin.sym} 1480 -160 0 1 {name=l506 lab=sxp2_i}
C {sky130_stdcells/buf_2.sym} 1620 -160 0 0 {name=xsxp2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l507 lab=sxp2_i}
C {devices/lab_pin.sym} 1660 -160 0 1 {name=l508 lab=sxp2}
C {sky130_stdcells/nor3_1.sym} 1220 0 0 0 {name=xtp2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 -40 0 0 {name=l509 lab=sq}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l510 lab=dl_n}
C {devices/lab_pin.sym} 1160 40 0 0 {name=l511 lab=tog_n}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l512 lab=tp2}
C {sky130_stdcells/or2_1.sym} 1420 0 0 0 {name=xsxn2o VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1360 -20 0 0 {name=l513 lab=tp2}
C {devices/lab_pin.sym} 1360 20 0 0 {name=l513b lab=tp2}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l514 lab=sxn2_i}
C {sky130_stdcells/buf_2.sym} 1620 0 0 0 {name=xsxn2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1580 0 0 0 {name=l515 lab=sxn2_i}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l516 lab=sxn2}
