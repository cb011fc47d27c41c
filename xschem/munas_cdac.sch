v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {munas_cdac  1024-unit top-plate-sampled capacitor DAC} -400 -800 0 0 0.4 0.4 {}
T {Unit: cap_mim_m3_1 2 x 2 um, 9.25 fF nominal (7.5 fF at cap low, 11.2 fF at cap high), above the 8 fF that keeps the MIM edge term out of the gain.} -400 -760 0 0 0.25 0.25 {}
T {Bit k is one instance of 2^k units with mult = m, because the kit divides the MIM mismatch by sqrt(area * mult) and a copy count alone repeats one unit's draw.} -400 -730 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -680 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -650 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -380 -620 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -380 -590 0 0 {name=p4 lab=vout}
C {devices/opin.sym} -380 -560 0 0 {name=p5 lab=top}
C {devices/ipin.sym} -380 -530 0 0 {name=p6 lab=sample}
C {devices/ipin.sym} -380 -500 0 0 {name=p7 lab=d0}
C {devices/ipin.sym} -380 -470 0 0 {name=p8 lab=d1}
C {devices/ipin.sym} -260 -680 0 0 {name=p9 lab=d2}
C {devices/ipin.sym} -260 -650 0 0 {name=p10 lab=d3}
C {devices/ipin.sym} -260 -620 0 0 {name=p11 lab=d4}
C {devices/ipin.sym} -260 -590 0 0 {name=p12 lab=d5}
C {devices/ipin.sym} -260 -560 0 0 {name=p13 lab=d6}
C {devices/ipin.sym} -260 -530 0 0 {name=p14 lab=d7}
C {devices/ipin.sym} -260 -500 0 0 {name=p15 lab=d8}
C {devices/ipin.sym} -260 -470 0 0 {name=p16 lab=d9}
T {bit 0, 1 units} -20 -420 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 -340 0 0 {name=xi0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -340 0 0 {name=l1 lab=d0}
C {devices/lab_pin.sym} 40 -340 0 1 {name=l2 lab=dn0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -220 0 0 {name=MP0 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l3 lab=dn0}
C {devices/lab_pin.sym} 40 -250 0 1 {name=l4 lab=vref}
C {devices/lab_pin.sym} 40 -220 0 1 {name=l5 lab=vref}
C {devices/lab_pin.sym} 40 -190 0 1 {name=l6 lab=b0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -100 0 0 {name=MN0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l7 lab=dn0}
C {devices/lab_pin.sym} 40 -130 0 1 {name=l8 lab=b0}
C {devices/lab_pin.sym} 40 -100 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 40 -70 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 40 0 0 {name=C0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 150 10 0 0 {name=l11 lab=top}
C {devices/lab_pin.sym} 150 70 0 0 {name=l12 lab=b0}
T {bit 1, 2 units} 280 -420 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 300 -340 0 0 {name=xi1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 -340 0 0 {name=l13 lab=d1}
C {devices/lab_pin.sym} 340 -340 0 1 {name=l14 lab=dn1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -220 0 0 {name=MP1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -220 0 0 {name=l15 lab=dn1}
C {devices/lab_pin.sym} 340 -250 0 1 {name=l16 lab=vref}
C {devices/lab_pin.sym} 340 -220 0 1 {name=l17 lab=vref}
C {devices/lab_pin.sym} 340 -190 0 1 {name=l18 lab=b1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -100 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l19 lab=dn1}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l20 lab=b1}
C {devices/lab_pin.sym} 340 -100 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 340 -70 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 40 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=2 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 450 10 0 0 {name=l23 lab=top}
C {devices/lab_pin.sym} 450 70 0 0 {name=l24 lab=b1}
T {bit 2, 4 units} 580 -420 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 600 -340 0 0 {name=xi2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 -340 0 0 {name=l25 lab=d2}
C {devices/lab_pin.sym} 640 -340 0 1 {name=l26 lab=dn2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -220 0 0 {name=MP2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 -220 0 0 {name=l27 lab=dn2}
C {devices/lab_pin.sym} 640 -250 0 1 {name=l28 lab=vref}
C {devices/lab_pin.sym} 640 -220 0 1 {name=l29 lab=vref}
C {devices/lab_pin.sym} 640 -190 0 1 {name=l30 lab=b2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -100 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l31 lab=dn2}
C {devices/lab_pin.sym} 640 -130 0 1 {name=l32 lab=b2}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 40 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=4 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 750 10 0 0 {name=l35 lab=top}
C {devices/lab_pin.sym} 750 70 0 0 {name=l36 lab=b2}
T {bit 3, 8 units} 880 -420 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 900 -340 0 0 {name=xi3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 -340 0 0 {name=l37 lab=d3}
C {devices/lab_pin.sym} 940 -340 0 1 {name=l38 lab=dn3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -220 0 0 {name=MP3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l39 lab=dn3}
C {devices/lab_pin.sym} 940 -250 0 1 {name=l40 lab=vref}
C {devices/lab_pin.sym} 940 -220 0 1 {name=l41 lab=vref}
C {devices/lab_pin.sym} 940 -190 0 1 {name=l42 lab=b3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -100 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l43 lab=dn3}
C {devices/lab_pin.sym} 940 -130 0 1 {name=l44 lab=b3}
C {devices/lab_pin.sym} 940 -100 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 940 -70 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 40 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=8 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 1050 10 0 0 {name=l47 lab=top}
C {devices/lab_pin.sym} 1050 70 0 0 {name=l48 lab=b3}
T {bit 4, 16 units} 1180 -420 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1200 -340 0 0 {name=xi4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 -340 0 0 {name=l49 lab=d4}
C {devices/lab_pin.sym} 1240 -340 0 1 {name=l50 lab=dn4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -220 0 0 {name=MP4 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 -220 0 0 {name=l51 lab=dn4}
C {devices/lab_pin.sym} 1240 -250 0 1 {name=l52 lab=vref}
C {devices/lab_pin.sym} 1240 -220 0 1 {name=l53 lab=vref}
C {devices/lab_pin.sym} 1240 -190 0 1 {name=l54 lab=b4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 -100 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l55 lab=dn4}
C {devices/lab_pin.sym} 1240 -130 0 1 {name=l56 lab=b4}
C {devices/lab_pin.sym} 1240 -100 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1240 -70 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 40 0 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=16 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 1350 10 0 0 {name=l59 lab=top}
C {devices/lab_pin.sym} 1350 70 0 0 {name=l60 lab=b4}
T {bit 5, 32 units} 1480 -420 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1500 -340 0 0 {name=xi5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 -340 0 0 {name=l61 lab=d5}
C {devices/lab_pin.sym} 1540 -340 0 1 {name=l62 lab=dn5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -220 0 0 {name=MP5 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 -220 0 0 {name=l63 lab=dn5}
C {devices/lab_pin.sym} 1540 -250 0 1 {name=l64 lab=vref}
C {devices/lab_pin.sym} 1540 -220 0 1 {name=l65 lab=vref}
C {devices/lab_pin.sym} 1540 -190 0 1 {name=l66 lab=b5}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -100 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1500 -100 0 0 {name=l67 lab=dn5}
C {devices/lab_pin.sym} 1540 -130 0 1 {name=l68 lab=b5}
C {devices/lab_pin.sym} 1540 -100 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1540 -70 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 40 0 0 {name=C5 model=cap_mim_m3_1 W=2 L=2 MF=32 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 1650 10 0 0 {name=l71 lab=top}
C {devices/lab_pin.sym} 1650 70 0 0 {name=l72 lab=b5}
T {bit 6, 64 units} 1780 -420 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1800 -340 0 0 {name=xi6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 -340 0 0 {name=l73 lab=d6}
C {devices/lab_pin.sym} 1840 -340 0 1 {name=l74 lab=dn6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -220 0 0 {name=MP6 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 -220 0 0 {name=l75 lab=dn6}
C {devices/lab_pin.sym} 1840 -250 0 1 {name=l76 lab=vref}
C {devices/lab_pin.sym} 1840 -220 0 1 {name=l77 lab=vref}
C {devices/lab_pin.sym} 1840 -190 0 1 {name=l78 lab=b6}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 -100 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 -100 0 0 {name=l79 lab=dn6}
C {devices/lab_pin.sym} 1840 -130 0 1 {name=l80 lab=b6}
C {devices/lab_pin.sym} 1840 -100 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1840 -70 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 40 0 0 {name=C6 model=cap_mim_m3_1 W=2 L=2 MF=64 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 1950 10 0 0 {name=l83 lab=top}
C {devices/lab_pin.sym} 1950 70 0 0 {name=l84 lab=b6}
T {bit 7, 128 units} 2080 -420 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 2100 -340 0 0 {name=xi7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2060 -340 0 0 {name=l85 lab=d7}
C {devices/lab_pin.sym} 2140 -340 0 1 {name=l86 lab=dn7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -220 0 0 {name=MP7 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -220 0 0 {name=l87 lab=dn7}
C {devices/lab_pin.sym} 2140 -250 0 1 {name=l88 lab=vref}
C {devices/lab_pin.sym} 2140 -220 0 1 {name=l89 lab=vref}
C {devices/lab_pin.sym} 2140 -190 0 1 {name=l90 lab=b7}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2120 -100 0 0 {name=MN7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2100 -100 0 0 {name=l91 lab=dn7}
C {devices/lab_pin.sym} 2140 -130 0 1 {name=l92 lab=b7}
C {devices/lab_pin.sym} 2140 -100 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2140 -70 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 40 0 0 {name=C7 model=cap_mim_m3_1 W=2 L=2 MF=128 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 2250 10 0 0 {name=l95 lab=top}
C {devices/lab_pin.sym} 2250 70 0 0 {name=l96 lab=b7}
T {bit 8, 256 units} 2380 -420 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 2400 -340 0 0 {name=xi8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2360 -340 0 0 {name=l97 lab=d8}
C {devices/lab_pin.sym} 2440 -340 0 1 {name=l98 lab=dn8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 -220 0 0 {name=MP8 W=16 L=0.35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 -220 0 0 {name=l99 lab=dn8}
C {devices/lab_pin.sym} 2440 -250 0 1 {name=l100 lab=vref}
C {devices/lab_pin.sym} 2440 -220 0 1 {name=l101 lab=vref}
C {devices/lab_pin.sym} 2440 -190 0 1 {name=l102 lab=b8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2420 -100 0 0 {name=MN8 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 -100 0 0 {name=l103 lab=dn8}
C {devices/lab_pin.sym} 2440 -130 0 1 {name=l104 lab=b8}
C {devices/lab_pin.sym} 2440 -100 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 2440 -70 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2550 40 0 0 {name=C8 model=cap_mim_m3_1 W=2 L=2 MF=256 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 2550 10 0 0 {name=l107 lab=top}
C {devices/lab_pin.sym} 2550 70 0 0 {name=l108 lab=b8}
T {bit 9, 512 units} 2680 -420 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 2700 -340 0 0 {name=xi9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2660 -340 0 0 {name=l109 lab=d9}
C {devices/lab_pin.sym} 2740 -340 0 1 {name=l110 lab=dn9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 -220 0 0 {name=MP9 W=32 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2700 -220 0 0 {name=l111 lab=dn9}
C {devices/lab_pin.sym} 2740 -250 0 1 {name=l112 lab=vref}
C {devices/lab_pin.sym} 2740 -220 0 1 {name=l113 lab=vref}
C {devices/lab_pin.sym} 2740 -190 0 1 {name=l114 lab=b9}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 -100 0 0 {name=MN9 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2700 -100 0 0 {name=l115 lab=dn9}
C {devices/lab_pin.sym} 2740 -130 0 1 {name=l116 lab=b9}
C {devices/lab_pin.sym} 2740 -100 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 2740 -70 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2850 40 0 0 {name=C9 model=cap_mim_m3_1 W=2 L=2 MF=512 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 2850 10 0 0 {name=l119 lab=top}
C {devices/lab_pin.sym} 2850 70 0 0 {name=l120 lab=b9}
T {LVT drivers near 1.0 V: the MSB pfet gives about 300 Ohm at ss_cold for 10 ns per bit; lower bits scale with their load.} 0 -460 0 0 0.25 0.25 {}
T {terminating unit, bottom plate on vss, makes 1024 units} 2980 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3150 40 0 0 {name=C10 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 3150 10 0 0 {name=l121 lab=top}
C {devices/lab_pin.sym} 3150 70 0 0 {name=l122 lab=vss}
T {top-plate switch, LVT. Near 0.9 V at ss_cold the NMOS is off and the PMOS alone gives about 1 kOhm, so the 10 pF array settles within the three sampling clocks} 0 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 360 0 0 {name=MN10 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 0 360 0 0 {name=l123 lab=sample}
C {devices/lab_pin.sym} 40 330 0 1 {name=l124 lab=vout}
C {devices/lab_pin.sym} 40 360 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 40 390 0 1 {name=l126 lab=top}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 360 0 0 {name=MP10 W=32 L=0.35 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 200 360 0 0 {name=l127 lab=sample_n}
C {devices/lab_pin.sym} 240 330 0 1 {name=l128 lab=vout}
C {devices/lab_pin.sym} 240 360 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 240 390 0 1 {name=l130 lab=top}
C {sky130_stdcells/inv_2.sym} 420 360 0 0 {name=xis VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 360 0 0 {name=l131 lab=sample}
C {devices/lab_pin.sym} 460 360 0 1 {name=l132 lab=sample_n}
T {vref decoupling, 27 x 30 um squares, about 50 pF, holds vref while the MSB switches} 700 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 360 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=27 spiceprefix=X}
C {devices/lab_pin.sym} 800 330 0 0 {name=l133 lab=vref}
C {devices/lab_pin.sym} 800 390 0 0 {name=l134 lab=vss}
T {estimated top-plate wiring across the array} 1200 240 0 0 0.3 0.3 {}
C {devices/capa.sym} 1300 360 0 0 {name=C12 m=1 value=40f}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l135 lab=top}
C {devices/lab_pin.sym} 1300 390 0 0 {name=l136 lab=vss}
