v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1300 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1300 -460 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1300 -420 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -1300 -380 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -1300 -340 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -1300 -300 0 0 {name=p6 lab=cmp}
C {sky130_fd_pr/pfet_01v8.sym} -500 -500 0 0 {name=M7
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -480 -470 0 1 {name=l1 sel=true lab=latp}
C {devices/lab_pin.sym} -480 -530 0 1 {name=l2 sel=true lab=vdd}
C {devices/lab_pin.sym} -480 -500 0 1 {name=l3 sel=true lab=vdd}
C {devices/lab_pin.sym} -520 -500 0 0 {name=l4 sel=true lab=clk}
T {precharge of latp} -1060 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 -500 0 0 {name=M5
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -230 -470 0 1 {name=l5 sel=true lab=latp}
C {devices/lab_pin.sym} -230 -530 0 1 {name=l6 sel=true lab=vdd}
C {devices/lab_pin.sym} -230 -500 0 1 {name=l7 sel=true lab=vdd}
C {devices/lab_pin.sym} -270 -500 0 0 {name=l8 sel=true lab=latn}
T {cross PMOS} -810 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -500 0 1 {name=M6
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 230 -470 0 0 {name=l9 sel=true lab=latn}
C {devices/lab_pin.sym} 230 -530 0 0 {name=l10 sel=true lab=vdd}
C {devices/lab_pin.sym} 230 -500 0 0 {name=l11 sel=true lab=vdd}
C {devices/lab_pin.sym} 270 -500 0 1 {name=l12 sel=true lab=latp}
T {matches M5} 310 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 1 {name=M8
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -470 0 0 {name=l13 sel=true lab=latn}
C {devices/lab_pin.sym} 480 -530 0 0 {name=l14 sel=true lab=vdd}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l15 sel=true lab=vdd}
C {devices/lab_pin.sym} 520 -500 0 1 {name=l16 sel=true lab=clk}
T {matches M7} 560 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -750 -350 0 0 {name=M9
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -730 -320 0 1 {name=l17 sel=true lab=intp}
C {devices/lab_pin.sym} -730 -380 0 1 {name=l18 sel=true lab=vdd}
C {devices/lab_pin.sym} -730 -350 0 1 {name=l19 sel=true lab=vdd}
C {devices/lab_pin.sym} -770 -350 0 0 {name=l20 sel=true lab=clk}
T {precharge of intp, also carries half the tail current while clk is low} -1310 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -350 0 1 {name=M10
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 730 -320 0 0 {name=l21 sel=true lab=intn}
C {devices/lab_pin.sym} 730 -380 0 0 {name=l22 sel=true lab=vdd}
C {devices/lab_pin.sym} 730 -350 0 0 {name=l23 sel=true lab=vdd}
C {devices/lab_pin.sym} 770 -350 0 1 {name=l24 sel=true lab=clk}
T {matches M9} 810 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -350 0 0 {name=M3
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -230 -380 0 1 {name=l25 sel=true lab=latp}
C {devices/lab_pin.sym} -230 -320 0 1 {name=l26 sel=true lab=intp}
C {devices/lab_pin.sym} -230 -350 0 1 {name=l27 sel=true lab=vss}
C {devices/lab_pin.sym} -270 -350 0 0 {name=l28 sel=true lab=latn}
T {cross NMOS, standard Vt, its threshold ends integration} -810 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -350 0 1 {name=M4
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 230 -380 0 0 {name=l29 sel=true lab=latn}
C {devices/lab_pin.sym} 230 -320 0 0 {name=l30 sel=true lab=intn}
C {devices/lab_pin.sym} 230 -350 0 0 {name=l31 sel=true lab=vss}
C {devices/lab_pin.sym} 270 -350 0 1 {name=l32 sel=true lab=latp}
T {matches M3} 310 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -200 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -900 -230 0 1 {name=l33 sel=true lab=intp}
C {devices/lab_pin.sym} -900 -170 0 1 {name=l34 sel=true lab=vss}
T {integrating capacitor, about 35 fF, keeps the noise under 0.4 mV at ff, 125 C, 1.62 V with low caps} -1460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l35 sel=true lab=intn}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l36 sel=true lab=vss}
T {matches C1} 920 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -200 0 0 {name=M11
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -230 -230 0 1 {name=l37 sel=true lab=intp}
C {devices/lab_pin.sym} -230 -170 0 1 {name=l38 sel=true lab=casp}
C {devices/lab_pin.sym} -230 -200 0 1 {name=l39 sel=true lab=vss}
C {devices/lab_pin.sym} -270 -200 0 0 {name=l40 sel=true lab=vdd}
T {cascode, holds the pair drain while intp falls, so little Cgd kick reaches inp} -810 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -200 0 1 {name=M12
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 230 -230 0 0 {name=l41 sel=true lab=intn}
C {devices/lab_pin.sym} 230 -170 0 0 {name=l42 sel=true lab=casn}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l43 sel=true lab=vss}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l44 sel=true lab=vdd}
T {matches M11} 310 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -250 -50 0 0 {name=M1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -230 -80 0 1 {name=l45 sel=true lab=casp}
C {devices/lab_pin.sym} -230 -20 0 1 {name=l46 sel=true lab=tail}
C {devices/lab_pin.sym} -230 -50 0 1 {name=l47 sel=true lab=vss}
C {devices/lab_pin.sym} -270 -50 0 0 {name=l48 sel=true lab=inp}
T {input pair, lvt, small gate area to keep kickback below 0.4 fC} -810 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -50 0 1 {name=M2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 230 -80 0 0 {name=l49 sel=true lab=casn}
C {devices/lab_pin.sym} 230 -20 0 0 {name=l50 sel=true lab=tail}
C {devices/lab_pin.sym} 230 -50 0 0 {name=l51 sel=true lab=vss}
C {devices/lab_pin.sym} 270 -50 0 1 {name=l52 sel=true lab=inn}
T {matches M1} 310 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M0
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l53 sel=true lab=tail}
C {devices/lab_pin.sym} 20 130 0 1 {name=l54 sel=true lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l55 sel=true lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l56 sel=true lab=vdd}
T {tail, always on (about 25 uA at tt): the pair keeps its gate charge across the clock edge, which cuts kickback about four times} 60 140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -500 300 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -540 300 0 0 {name=l57 sel=true lab=latp}
C {devices/lab_pin.sym} -460 300 0 1 {name=l58 sel=true lab=set}
T {equal loads on latp and latn whatever the latch holds} -560 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -500 450 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -540 450 0 0 {name=l59 sel=true lab=latn}
C {devices/lab_pin.sym} -460 450 0 1 {name=l60 sel=true lab=rst}
T {matches x3} -560 500 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} -100 300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -160 280 0 0 {name=l61 sel=true lab=rst}
C {devices/lab_pin.sym} -160 320 0 0 {name=l62 sel=true lab=cmpb}
C {devices/lab_pin.sym} -40 300 0 1 {name=l63 sel=true lab=cmp}
T {SR latch, holds cmp while clk is low} -160 350 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} -100 450 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -160 430 0 0 {name=l64 sel=true lab=set}
C {devices/lab_pin.sym} -160 470 0 0 {name=l65 sel=true lab=cmp}
C {devices/lab_pin.sym} -40 450 0 1 {name=l66 sel=true lab=cmpb}
T {matches x1} -160 500 0 0 0.2 0.2 {}
