v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {munas_integrator  High-pass input and switched-capacitor integrator} -600 -1100 0 0 0.4 0.4 {}
C {devices/iopin.sym} -580 -1040 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -580 -1010 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -580 -980 0 0 {name=p3 lab=vin}
C {devices/iopin.sym} -580 -950 0 0 {name=p4 lab=vref}
C {devices/opin.sym} -580 -920 0 0 {name=p5 lab=vout}
C {devices/ipin.sym} -580 -890 0 0 {name=p6 lab=sxp}
C {devices/ipin.sym} -580 -860 0 0 {name=p7 lab=sbp}
C {devices/ipin.sym} -580 -830 0 0 {name=p8 lab=sxn}
C {devices/ipin.sym} -580 -800 0 0 {name=p9 lab=sbn}
C {devices/ipin.sym} -450 -1040 0 0 {name=p10 lab=phi2}
C {devices/ipin.sym} -450 -1010 0 0 {name=p11 lab=phi2d}
C {devices/ipin.sym} -450 -980 0 0 {name=p12 lab=srn}
C {devices/ipin.sym} -320 -1040 0 0 {name=p18 lab=sxp2}
C {devices/ipin.sym} -320 -1010 0 0 {name=p19 lab=sxn2}
C {devices/ipin.sym} -450 -950 0 0 {name=p13 lab=rst}
C {devices/ipin.sym} -450 -920 0 0 {name=p14 lab=n2}
C {devices/ipin.sym} -450 -890 0 0 {name=p15 lab=n4}
C {devices/ipin.sym} -450 -860 0 0 {name=p16 lab=n8}
C {devices/iopin.sym} -450 -830 0 0 {name=p17 lab=iota}
T {high-pass input: Chp 16 unit cells (8 pF), Rhp 200 kOhm to vref} 0 -940 0 0 0.3 0.3 {}
T {unit cell 15.66 x 15.66 um = 0.50 pF, shared by Chp, Csp, Csn and every Ci unit; top plate (c0) on the quiet side} 0 -910 0 0 0.22 0.22 {}
T {one instance per unit, so a mismatch run draws each unit} 0 -890 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -820 0 0 {name=Chp[15:0] model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -850 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} 60 -790 0 0 {name=l2 lab=vin}
T {res_high_po 0.35 x 215 um, 325 Ohm/sq; Rhp*Chp puts the corner near 100 kHz} 200 -910 0 0 0.22 0.22 {}
C {sky130_fd_pr/res_high_po.sym} 300 -820 0 0 {name=Rhp W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -850 0 0 {name=l3 lab=x}
C {devices/lab_pin.sym} 300 -790 0 0 {name=l4 lab=vref}
C {devices/lab_pin.sym} 280 -820 0 0 {name=l5 lab=vss}
T {sampling capacitors, one unit cell each} 600 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -820 0 0 {name=Csp model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -850 0 0 {name=l6 lab=ap}
C {devices/lab_pin.sym} 660 -790 0 0 {name=l7 lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -820 0 0 {name=Csn model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -850 0 0 {name=l8 lab=an}
C {devices/lab_pin.sym} 860 -790 0 0 {name=l9 lab=bn}
T {LVT transmission gates: every switch sits near 1.0 V, where standard-Vt gates open up at ss_cold} 0 -640 0 0 0.3 0.3 {}
T {Csp to X: Ron*Cs under 0.3 ns at ss_cold} -20 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -500 0 0 {name=MN0 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l10 lab=sxp}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l11 lab=ap}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l13 lab=x}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -500 0 0 {name=MP0 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -500 0 0 {name=l14 lab=sxp_n}
C {devices/lab_pin.sym} 140 -470 0 1 {name=l15 lab=ap}
C {devices/lab_pin.sym} 140 -500 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 140 -530 0 1 {name=l17 lab=x}
T {Csp to the OTA, sized for transfer settling} 300 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -500 0 0 {name=MN1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -500 0 0 {name=l18 lab=phi2}
C {devices/lab_pin.sym} 340 -530 0 1 {name=l19 lab=ap}
C {devices/lab_pin.sym} 340 -500 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 340 -470 0 1 {name=l21 lab=vg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -500 0 0 {name=MP1 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l22 lab=phi2_n}
C {devices/lab_pin.sym} 460 -470 0 1 {name=l23 lab=ap}
C {devices/lab_pin.sym} 460 -500 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 460 -530 0 1 {name=l25 lab=vg}
T {Csp dump, a whole period to settle} 620 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -500 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l26 lab=phi2d}
C {devices/lab_pin.sym} 660 -530 0 1 {name=l27 lab=ap}
C {devices/lab_pin.sym} 660 -500 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 660 -470 0 1 {name=l29 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -500 0 0 {name=MP2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -500 0 0 {name=l30 lab=phi2d_n}
C {devices/lab_pin.sym} 780 -470 0 1 {name=l31 lab=ap}
C {devices/lab_pin.sym} 780 -500 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 780 -530 0 1 {name=l33 lab=vref}
T {Csp bottom plate: opens first} 940 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -500 0 0 {name=MN3 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -500 0 0 {name=l34 lab=sbp}
C {devices/lab_pin.sym} 980 -530 0 1 {name=l35 lab=bp}
C {devices/lab_pin.sym} 980 -500 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 980 -470 0 1 {name=l37 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -500 0 0 {name=MP3 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -500 0 0 {name=l38 lab=sbp_n}
C {devices/lab_pin.sym} 1100 -470 0 1 {name=l39 lab=bp}
C {devices/lab_pin.sym} 1100 -500 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1100 -530 0 1 {name=l41 lab=vref}
T {Csn to X: as Csp} 1260 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -500 0 0 {name=MN4 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -500 0 0 {name=l42 lab=sxn}
C {devices/lab_pin.sym} 1300 -530 0 1 {name=l43 lab=an}
C {devices/lab_pin.sym} 1300 -500 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1300 -470 0 1 {name=l45 lab=x}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -500 0 0 {name=MP4 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l46 lab=sxn_n}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l47 lab=an}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l49 lab=x}
T {Csn to vref in every transfer} 1580 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -500 0 0 {name=MN5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l50 lab=srn}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l51 lab=an}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l53 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 -500 0 0 {name=MP5 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -500 0 0 {name=l54 lab=srn_n}
C {devices/lab_pin.sym} 1740 -470 0 1 {name=l55 lab=an}
C {devices/lab_pin.sym} 1740 -500 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1740 -530 0 1 {name=l57 lab=vref}
T {Csn bottom plate: opens first} 1900 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -500 0 0 {name=MN6 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -500 0 0 {name=l58 lab=sbn}
C {devices/lab_pin.sym} 1940 -530 0 1 {name=l59 lab=bn}
C {devices/lab_pin.sym} 1940 -500 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1940 -470 0 1 {name=l61 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -500 0 0 {name=MP6 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -500 0 0 {name=l62 lab=sbn_n}
C {devices/lab_pin.sym} 2060 -470 0 1 {name=l63 lab=bn}
C {devices/lab_pin.sym} 2060 -500 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 2060 -530 0 1 {name=l65 lab=vref}
T {Csn to the OTA} 2220 -590 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 -500 0 0 {name=MN7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -500 0 0 {name=l66 lab=phi2}
C {devices/lab_pin.sym} 2260 -530 0 1 {name=l67 lab=bn}
C {devices/lab_pin.sym} 2260 -500 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2260 -470 0 1 {name=l69 lab=vg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -500 0 0 {name=MP7 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 -500 0 0 {name=l70 lab=phi2_n}
C {devices/lab_pin.sym} 2380 -470 0 1 {name=l71 lab=bn}
C {devices/lab_pin.sym} 2380 -500 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 2380 -530 0 1 {name=l73 lab=vg}
T {integrator reset, OTA in unity gain} -20 -330 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -240 0 0 {name=MN8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l74 lab=rst}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l75 lab=vg}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l77 lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -240 0 0 {name=MP8 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 -240 0 0 {name=l78 lab=rst_n}
C {devices/lab_pin.sym} 140 -210 0 1 {name=l79 lab=vg}
C {devices/lab_pin.sym} 140 -240 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 140 -270 0 1 {name=l81 lab=vout}
T {Ci unit 2 in for N >= 2} 300 -330 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -240 0 0 {name=MN9 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l82 lab=n2}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l83 lab=g2}
C {devices/lab_pin.sym} 340 -240 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 340 -210 0 1 {name=l85 lab=vg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -240 0 0 {name=MP9 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l86 lab=n2_n}
C {devices/lab_pin.sym} 460 -210 0 1 {name=l87 lab=g2}
C {devices/lab_pin.sym} 460 -240 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 460 -270 0 1 {name=l89 lab=vg}
T {Ci unit 2 parked on vref} 620 -330 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -240 0 0 {name=MN10 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l90 lab=n2_n}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l91 lab=g2}
C {devices/lab_pin.sym} 660 -240 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 660 -210 0 1 {name=l93 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -240 0 0 {name=MP10 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -240 0 0 {name=l94 lab=n2}
C {devices/lab_pin.sym} 780 -210 0 1 {name=l95 lab=g2}
C {devices/lab_pin.sym} 780 -240 0 1 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 780 -270 0 1 {name=l97 lab=vref}
T {Ci units 3, 4 in for N >= 4} 940 -330 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -240 0 0 {name=MN11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -240 0 0 {name=l98 lab=n4}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l99 lab=g4}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 980 -210 0 1 {name=l101 lab=vg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -240 0 0 {name=MP11 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -240 0 0 {name=l102 lab=n4_n}
C {devices/lab_pin.sym} 1100 -210 0 1 {name=l103 lab=g4}
C {devices/lab_pin.sym} 1100 -240 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l105 lab=vg}
T {Ci units 3, 4 parked on vref} 1260 -330 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -240 0 0 {name=MN12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -240 0 0 {name=l106 lab=n4_n}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l107 lab=g4}
C {devices/lab_pin.sym} 1300 -240 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1300 -210 0 1 {name=l109 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -240 0 0 {name=MP12 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l110 lab=n4}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l111 lab=g4}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l113 lab=vref}
T {Ci units 5 to 8 in for N = 8} 1580 -330 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -240 0 0 {name=MN13 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l114 lab=n8}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l115 lab=g8}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l117 lab=vg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 -240 0 0 {name=MP13 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -240 0 0 {name=l118 lab=n8_n}
C {devices/lab_pin.sym} 1740 -210 0 1 {name=l119 lab=g8}
C {devices/lab_pin.sym} 1740 -240 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1740 -270 0 1 {name=l121 lab=vg}
T {Ci units 5 to 8 parked on vref} 1900 -330 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 -240 0 0 {name=MN14 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -240 0 0 {name=l122 lab=n8_n}
C {devices/lab_pin.sym} 1940 -270 0 1 {name=l123 lab=g8}
C {devices/lab_pin.sym} 1940 -240 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 1940 -210 0 1 {name=l125 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 -240 0 0 {name=MP14 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -240 0 0 {name=l126 lab=n8}
C {devices/lab_pin.sym} 2060 -210 0 1 {name=l127 lab=g8}
C {devices/lab_pin.sym} 2060 -240 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 2060 -270 0 1 {name=l129 lab=vref}
T {Ci unit 2 output side} 2220 -330 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 -240 0 0 {name=MN15 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -240 0 0 {name=l130 lab=n2}
C {devices/lab_pin.sym} 2260 -270 0 1 {name=l131 lab=h2}
C {devices/lab_pin.sym} 2260 -240 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 2260 -210 0 1 {name=l133 lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 -240 0 0 {name=MP15 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2340 -240 0 0 {name=l134 lab=n2_n}
C {devices/lab_pin.sym} 2380 -210 0 1 {name=l135 lab=h2}
C {devices/lab_pin.sym} 2380 -240 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 2380 -270 0 1 {name=l137 lab=vout}
T {Ci unit 2 output side parked} -20 -70 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 20 0 0 {name=MN16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 20 0 0 {name=l138 lab=n2_n}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l139 lab=h2}
C {devices/lab_pin.sym} 20 20 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l141 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 20 0 0 {name=MP16 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 20 0 0 {name=l142 lab=n2}
C {devices/lab_pin.sym} 140 50 0 1 {name=l143 lab=h2}
C {devices/lab_pin.sym} 140 20 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 140 -10 0 1 {name=l145 lab=vref}
T {Ci units 3, 4 output side} 300 -70 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 20 0 0 {name=MN17 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 20 0 0 {name=l146 lab=n4}
C {devices/lab_pin.sym} 340 -10 0 1 {name=l147 lab=h4}
C {devices/lab_pin.sym} 340 20 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 340 50 0 1 {name=l149 lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 20 0 0 {name=MP17 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 0 {name=l150 lab=n4_n}
C {devices/lab_pin.sym} 460 50 0 1 {name=l151 lab=h4}
C {devices/lab_pin.sym} 460 20 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 460 -10 0 1 {name=l153 lab=vout}
T {Ci units 3, 4 output side parked} 620 -70 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 20 0 0 {name=MN18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 0 {name=l154 lab=n4_n}
C {devices/lab_pin.sym} 660 -10 0 1 {name=l155 lab=h4}
C {devices/lab_pin.sym} 660 20 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 660 50 0 1 {name=l157 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 20 0 0 {name=MP18 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 20 0 0 {name=l158 lab=n4}
C {devices/lab_pin.sym} 780 50 0 1 {name=l159 lab=h4}
C {devices/lab_pin.sym} 780 20 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 780 -10 0 1 {name=l161 lab=vref}
T {Ci units 5 to 8 output side} 940 -70 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 20 0 0 {name=MN19 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 20 0 0 {name=l162 lab=n8}
C {devices/lab_pin.sym} 980 -10 0 1 {name=l163 lab=h8}
C {devices/lab_pin.sym} 980 20 0 1 {name=l164 lab=vss}
C {devices/lab_pin.sym} 980 50 0 1 {name=l165 lab=vout}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 20 0 0 {name=MP19 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 20 0 0 {name=l166 lab=n8_n}
C {devices/lab_pin.sym} 1100 50 0 1 {name=l167 lab=h8}
C {devices/lab_pin.sym} 1100 20 0 1 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 1100 -10 0 1 {name=l169 lab=vout}
T {Ci units 5 to 8 output side parked} 1260 -70 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 20 0 0 {name=MN20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 20 0 0 {name=l170 lab=n8_n}
C {devices/lab_pin.sym} 1300 -10 0 1 {name=l171 lab=h8}
C {devices/lab_pin.sym} 1300 20 0 1 {name=l172 lab=vss}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l173 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 20 0 0 {name=MP20 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l174 lab=n8}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l175 lab=h8}
C {devices/lab_pin.sym} 1420 20 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l177 lab=vref}
T {integrating capacitors: N units of Ci; the unit is sized to set the end-to-end gain to 1.0} 0 100 0 0 0.3 0.3 {}
T {Units not selected are switched off at both plates and parked on vref, so they never load vout.} 0 160 0 0 0.22 0.22 {}
T {Ci unit: one unit cell and one fractional square in parallel} 0 130 0 0 0.22 0.22 {}
T {The fractional square's side (15.44 um) is the one gain trim of the channel. Whole conversions
on the extracted integrator set it, centred between tt and the slow corners. It is drawn as ci_frac
in the layout script.} 900 380 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 220 0 0 {name=Ci1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 190 0 0 {name=l178 lab=vg}
C {devices/lab_pin.sym} 60 250 0 0 {name=l179 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 220 0 0 {name=Ci1f model=cap_mim_m3_1 W=15.44 L=15.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 190 0 0 {name=l236 lab=vg}
C {devices/lab_pin.sym} 140 250 0 0 {name=l237 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 220 0 0 {name=Ci2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 190 0 0 {name=l180 lab=g2}
C {devices/lab_pin.sym} 260 250 0 0 {name=l181 lab=h2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 220 0 0 {name=Ci2f model=cap_mim_m3_1 W=15.44 L=15.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 0 {name=l238 lab=g2}
C {devices/lab_pin.sym} 340 250 0 0 {name=l239 lab=h2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 220 0 0 {name=Ci4[1:0] model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 190 0 0 {name=l182 lab=g4}
C {devices/lab_pin.sym} 460 250 0 0 {name=l183 lab=h4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 220 0 0 {name=Ci4f[1:0] model=cap_mim_m3_1 W=15.44 L=15.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 0 {name=l240 lab=g4}
C {devices/lab_pin.sym} 540 250 0 0 {name=l241 lab=h4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 220 0 0 {name=Ci8[3:0] model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 0 {name=l184 lab=g8}
C {devices/lab_pin.sym} 660 250 0 0 {name=l185 lab=h8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 220 0 0 {name=Ci8f[3:0] model=cap_mim_m3_1 W=15.44 L=15.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 0 {name=l242 lab=g8}
C {devices/lab_pin.sym} 740 250 0 0 {name=l243 lab=h8}
T {folded-cascode OTA, vref on its non-inverting input} 900 100 0 0 0.3 0.3 {}
C {munas_ota.sym} 1100 240 0 0 {name=xota}
C {devices/lab_pin.sym} 1100 160 0 0 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l188 lab=vref}
C {devices/lab_pin.sym} 1000 260 0 0 {name=l189 lab=vg}
C {devices/lab_pin.sym} 1200 240 0 1 {name=l190 lab=vout}
C {devices/lab_pin.sym} 1140 320 0 1 {name=l191 lab=iota}
T {hold load: 1 pF on vout whenever no transfer runs, for the OTA's margin in reset and hold} 1400 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 240 0 0 {name=MNL W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 240 0 0 {name=l192 lab=phi2_n}
C {devices/lab_pin.sym} 1440 210 0 1 {name=l193 lab=vout}
C {devices/lab_pin.sym} 1440 240 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1440 270 0 1 {name=l195 lab=cl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 240 0 0 {name=MPL W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 240 0 0 {name=l196 lab=phi2}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l197 lab=vout}
C {devices/lab_pin.sym} 1560 240 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 1560 210 0 1 {name=l199 lab=cl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 240 0 0 {name=Cl model=cap_mim_m3_1 W=15.66 L=15.66 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1700 210 0 0 {name=l200 lab=cl}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l201 lab=vss}
T {gate drive complements} 0 400 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 60 480 0 0 {name=xi0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 20 480 0 0 {name=l202 lab=sxp}
C {devices/lab_pin.sym} 100 480 0 1 {name=l203 lab=sxp_n}
C {sky130_stdcells/inv_1.sym} 240 480 0 0 {name=xi1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 200 480 0 0 {name=l204 lab=sbp}
C {devices/lab_pin.sym} 280 480 0 1 {name=l205 lab=sbp_n}
C {sky130_stdcells/inv_1.sym} 420 480 0 0 {name=xi2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 480 0 0 {name=l206 lab=sxn}
C {devices/lab_pin.sym} 460 480 0 1 {name=l207 lab=sxn_n}
C {sky130_stdcells/inv_1.sym} 600 480 0 0 {name=xi3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 480 0 0 {name=l208 lab=sbn}
C {devices/lab_pin.sym} 640 480 0 1 {name=l209 lab=sbn_n}
C {sky130_stdcells/inv_1.sym} 780 480 0 0 {name=xi4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 480 0 0 {name=l210 lab=phi2}
C {devices/lab_pin.sym} 820 480 0 1 {name=l211 lab=phi2_n}
C {sky130_stdcells/inv_1.sym} 960 480 0 0 {name=xi5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 920 480 0 0 {name=l212 lab=phi2d}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l213 lab=phi2d_n}
C {sky130_stdcells/inv_1.sym} 60 560 0 0 {name=xi6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 20 560 0 0 {name=l214 lab=srn}
C {devices/lab_pin.sym} 100 560 0 1 {name=l215 lab=srn_n}
C {sky130_stdcells/inv_1.sym} 240 560 0 0 {name=xi7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 200 560 0 0 {name=l216 lab=rst}
C {devices/lab_pin.sym} 280 560 0 1 {name=l217 lab=rst_n}
C {sky130_stdcells/inv_1.sym} 420 560 0 0 {name=xi8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 560 0 0 {name=l218 lab=n2}
C {devices/lab_pin.sym} 460 560 0 1 {name=l219 lab=n2_n}
C {sky130_stdcells/inv_1.sym} 600 560 0 0 {name=xi9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 560 0 0 {name=l220 lab=n4}
C {devices/lab_pin.sym} 640 560 0 1 {name=l221 lab=n4_n}
C {sky130_stdcells/inv_1.sym} 780 560 0 0 {name=xi10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 560 0 0 {name=l222 lab=n8}
C {devices/lab_pin.sym} 820 560 0 1 {name=l223 lab=n8_n}
T {balance samplers: each takes one kick from X in the transfer cycle, at the peak and the trough, so X is kicked every half period and its mean stays on vref} 0 620 0 0 0.3 0.3 {}
T {The samplers draw Cs*(X - vref) from X at the peak and give it back at the trough of the sample cycle only, which lifted the mean of X by 4 to 9 mV through Rhp.} 0 650 0 0 0.22 0.22 {}
T {balance P to X: as the Csp switch} -20 700 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 790 0 0 {name=MD0 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 790 0 0 {name=l901 lab=sxp2}
C {devices/lab_pin.sym} 20 760 0 1 {name=l902 lab=ap2}
C {devices/lab_pin.sym} 20 790 0 1 {name=l903 lab=vss}
C {devices/lab_pin.sym} 20 820 0 1 {name=l904 lab=x}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 790 0 0 {name=MD1 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 100 790 0 0 {name=l905 lab=sxp2_n}
C {devices/lab_pin.sym} 140 760 0 1 {name=l906 lab=ap2}
C {devices/lab_pin.sym} 140 790 0 1 {name=l907 lab=vdd}
C {devices/lab_pin.sym} 140 820 0 1 {name=l908 lab=x}
T {balance P reset, in the sample cycle} 300 700 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 790 0 0 {name=MD2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 790 0 0 {name=l909 lab=sxp}
C {devices/lab_pin.sym} 340 760 0 1 {name=l910 lab=ap2}
C {devices/lab_pin.sym} 340 790 0 1 {name=l911 lab=vss}
C {devices/lab_pin.sym} 340 820 0 1 {name=l912 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 790 0 0 {name=MD3 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 790 0 0 {name=l913 lab=sxp_n}
C {devices/lab_pin.sym} 460 760 0 1 {name=l914 lab=ap2}
C {devices/lab_pin.sym} 460 790 0 1 {name=l915 lab=vdd}
C {devices/lab_pin.sym} 460 820 0 1 {name=l916 lab=vref}
T {balance N to X: as the Csn switch} 620 700 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 790 0 0 {name=MD4 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 790 0 0 {name=l917 lab=sxn2}
C {devices/lab_pin.sym} 660 760 0 1 {name=l918 lab=an2}
C {devices/lab_pin.sym} 660 790 0 1 {name=l919 lab=vss}
C {devices/lab_pin.sym} 660 820 0 1 {name=l920 lab=x}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 790 0 0 {name=MD5 W=12 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 790 0 0 {name=l921 lab=sxn2_n}
C {devices/lab_pin.sym} 780 760 0 1 {name=l922 lab=an2}
C {devices/lab_pin.sym} 780 790 0 1 {name=l923 lab=vdd}
C {devices/lab_pin.sym} 780 820 0 1 {name=l924 lab=x}
T {balance N reset, in the sample cycle} 940 700 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 790 0 0 {name=MD6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 790 0 0 {name=l925 lab=sxn}
C {devices/lab_pin.sym} 980 760 0 1 {name=l926 lab=an2}
C {devices/lab_pin.sym} 980 790 0 1 {name=l927 lab=vss}
C {devices/lab_pin.sym} 980 820 0 1 {name=l928 lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 790 0 0 {name=MD7 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 790 0 0 {name=l929 lab=sxn_n}
C {devices/lab_pin.sym} 1100 760 0 1 {name=l930 lab=an2}
C {devices/lab_pin.sym} 1100 790 0 1 {name=l931 lab=vdd}
C {devices/lab_pin.sym} 1100 820 0 1 {name=l932 lab=vref}
T {balance capacitors: the sampling unit, plate order as Csp} 1280 700 0 0 0.22 0.22 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 790 0 0 {name=Cbp model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 760 0 0 {name=l933 lab=ap2}
C {devices/lab_pin.sym} 1340 820 0 0 {name=l934 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 790 0 0 {name=Cbn model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1540 760 0 0 {name=l935 lab=an2}
C {devices/lab_pin.sym} 1540 820 0 0 {name=l936 lab=vref}
C {sky130_stdcells/inv_1.sym} 60 950 0 0 {name=xi11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 20 950 0 0 {name=l937 lab=sxp2}
C {devices/lab_pin.sym} 100 950 0 1 {name=l938 lab=sxp2_n}
C {sky130_stdcells/inv_1.sym} 240 950 0 0 {name=xi12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 200 950 0 0 {name=l939 lab=sxn2}
C {devices/lab_pin.sym} 280 950 0 1 {name=l940 lab=sxn2_n}
