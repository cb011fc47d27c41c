v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {munas_delayline  Trimmed current-starved delay line} -1200 -900 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1180 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1180 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1180 -740 0 0 {name=p3 lab=sq}
C {devices/ipin.sym} -1180 -710 0 0 {name=p4 lab=trim0}
C {devices/ipin.sym} -1180 -680 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -1180 -650 0 0 {name=p6 lab=trim2}
C {devices/ipin.sym} -1180 -620 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} -1180 -590 0 0 {name=p8 lab=trim4}
C {devices/iopin.sym} -1180 -560 0 0 {name=p9 lab=idl}
C {devices/opin.sym} -1180 -530 0 0 {name=p10 lab=dl}
T {starving bias} -1200 -400 0 0 0.3 0.3 {}
T {Each diode sits on a replica of the PMOS switch, so it sees the Vsd of the sources it feeds.} -1200 -360 0 0 0.2 0.2 {}
T {The MOS capacitors hold idl and vbn against the kicks of the source drains at every edge.} -1200 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -200 0 0 {name=Mbpd
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1180 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -1180 -170 0 1 {name=l2 lab=pd}
C {devices/lab_pin.sym} -1220 -200 0 0 {name=l3 lab=idl}
C {devices/lab_pin.sym} -1180 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -80 0 0 {name=Mbpr
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1180 -110 0 1 {name=l5 lab=pd}
C {devices/lab_pin.sym} -1180 -50 0 1 {name=l6 lab=idl}
C {devices/lab_pin.sym} -1220 -80 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -1180 -80 0 1 {name=l8 lab=vdd}
T {replica of Mkp at 10 uA} -1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -200 0 0 {name=Mbpm
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -880 -230 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -880 -170 0 1 {name=l10 lab=pm}
C {devices/lab_pin.sym} -920 -200 0 0 {name=l11 lab=idl}
C {devices/lab_pin.sym} -880 -200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -900 -80 0 0 {name=Mbmr
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -880 -110 0 1 {name=l13 lab=pm}
C {devices/lab_pin.sym} -880 -50 0 1 {name=l14 lab=vbn}
C {devices/lab_pin.sym} -920 -80 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -880 -80 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -900 60 0 0 {name=Mbnd
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -880 30 0 1 {name=l17 lab=vbn}
C {devices/lab_pin.sym} -880 90 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} -920 60 0 0 {name=l19 lab=vbn}
C {devices/lab_pin.sym} -880 60 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 -200 0 0 {name=Mdp
L=12
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l23 lab=idl}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l24 lab=vdd}
T {2 pF on idl} -560 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 60 0 0 {name=Mdn
L=12
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -580 30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} -580 90 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} -620 60 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} -580 60 0 1 {name=l28 lab=vss}
T {2 pF on vbn} -560 20 0 0 0.2 0.2 {}
T {stage 1} 0 -400 0 0 0.3 0.3 {}
T {Sources at three times the diodes give 30 uA, which with the 9.2 fF unit sets 0.55 ns a code.} 0 -360 0 0 0.2 0.2 {}
T {Once the detector has switched, the bypass shorts the source, so the node reaches its rail} 0 -340 0 0 0.2 0.2 {}
T {before the next edge at code 31. The detector is wide and LVT because its lag grows as the square root} 0 -320 0 0 0.2 0.2 {}
T {of the load, which bowed the delay by 0.14 ns at ss_cold with a standard-Vt detector.} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1ps
L=0.5
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l30 lab=p1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l31 lab=idl}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1pb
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
C {devices/lab_pin.sym} 220 -230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l34 lab=p1}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l35 lab=af}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1p
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l37 lab=p1}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l38 lab=a}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l39 lab=sq}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M1n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 10 0 1 {name=l41 lab=a}
C {devices/lab_pin.sym} 20 70 0 1 {name=l42 lab=n1}
C {devices/lab_pin.sym} -20 40 0 0 {name=l43 lab=sq}
C {devices/lab_pin.sym} 20 40 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M1ns
L=0.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 130 0 1 {name=l45 lab=n1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} -20 160 0 0 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 20 160 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M1nb
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 130 0 1 {name=l49 lab=n1}
C {devices/lab_pin.sym} 220 190 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 180 160 0 0 {name=l51 lab=af}
C {devices/lab_pin.sym} 220 160 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -80 0 0 {name=M1dp
L=0.35
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l54 lab=ad}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l55 lab=a}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 40 0 0 {name=M1dn
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 10 0 1 {name=l57 lab=ad}
C {devices/lab_pin.sym} 520 70 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 480 40 0 0 {name=l59 lab=a}
C {devices/lab_pin.sym} 520 40 0 1 {name=l60 lab=vss}
T {detector} 440 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -80 0 0 {name=M1op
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
C {devices/lab_pin.sym} 820 -110 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l62 lab=ab}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l63 lab=ad}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=M1on
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 10 0 1 {name=l65 lab=ab}
C {devices/lab_pin.sym} 820 70 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 780 40 0 0 {name=l67 lab=ad}
C {devices/lab_pin.sym} 820 40 0 1 {name=l68 lab=vss}
T {restorer} 740 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -80 0 0 {name=M1fp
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
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l70 lab=af}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l71 lab=ab}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 40 0 0 {name=M1fn
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 10 0 1 {name=l73 lab=af}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l75 lab=ab}
C {devices/lab_pin.sym} 1120 40 0 1 {name=l76 lab=vss}
T {bypass drive} 1040 100 0 0 0.2 0.2 {}
T {trim load on a} 0 440 0 0 0.3 0.3 {}
T {Units are 2 x 2 um MIM (9.2 fF), one instance each so that mismatch runs draw every one.} 0 480 0 0 0.2 0.2 {}
T {Bit k switches 2^k units with a 0.42 um NMOS times 2^k, so Ron * C is the same for every bit.} 0 500 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 600 0 0 {name=Cwa m=1 value=5f}
C {devices/lab_pin.sym} -200 570 0 1 {name=l77 lab=a}
C {devices/lab_pin.sym} -200 630 0 1 {name=l78 lab=vss}
T {wire, 30 um} -260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Cfa[5:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l79 lab=a}
C {devices/lab_pin.sym} 0 630 0 0 {name=l80 lab=vss}
T {fixed, d0} -40 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=Ca0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l81 lab=a}
C {devices/lab_pin.sym} 300 630 0 0 {name=l82 lab=bpa0}
C {sky130_fd_pr/nfet_01v8.sym} 280 720 0 0 {name=Sa0
L=0.15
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
C {devices/lab_pin.sym} 300 690 0 1 {name=l83 lab=bpa0}
C {devices/lab_pin.sym} 300 750 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 260 720 0 0 {name=l85 lab=trim0}
C {devices/lab_pin.sym} 300 720 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=Ca1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l87 lab=a}
C {devices/lab_pin.sym} 600 630 0 0 {name=l88 lab=bpa1}
C {sky130_fd_pr/nfet_01v8.sym} 580 720 0 0 {name=Sa1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 690 0 1 {name=l89 lab=bpa1}
C {devices/lab_pin.sym} 600 750 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 560 720 0 0 {name=l91 lab=trim1}
C {devices/lab_pin.sym} 600 720 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=Ca2[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 0 {name=l93 lab=a}
C {devices/lab_pin.sym} 900 630 0 0 {name=l94 lab=bpa2}
C {sky130_fd_pr/nfet_01v8.sym} 880 720 0 0 {name=Sa2
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 690 0 1 {name=l95 lab=bpa2}
C {devices/lab_pin.sym} 900 750 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 860 720 0 0 {name=l97 lab=trim2}
C {devices/lab_pin.sym} 900 720 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=Ca3[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l99 lab=a}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l100 lab=bpa3}
C {sky130_fd_pr/nfet_01v8.sym} 1180 720 0 0 {name=Sa3
L=0.15
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 690 0 1 {name=l101 lab=bpa3}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l103 lab=trim3}
C {devices/lab_pin.sym} 1200 720 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=Ca4[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l105 lab=a}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l106 lab=bpa4}
C {sky130_fd_pr/nfet_01v8.sym} 1480 720 0 0 {name=Sa4
L=0.15
W=6.72
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 690 0 1 {name=l107 lab=bpa4}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1460 720 0 0 {name=l109 lab=trim4}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l110 lab=vss}
T {stage 2} 1800 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M2ps
L=0.5
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l112 lab=p2}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l113 lab=idl}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M2pb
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
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l116 lab=p2}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l117 lab=bf}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -80 0 0 {name=M2p
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l119 lab=p2}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l120 lab=b}
C {devices/lab_pin.sym} 1780 -80 0 0 {name=l121 lab=ab}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 40 0 0 {name=M2n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 10 0 1 {name=l123 lab=b}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l124 lab=n2}
C {devices/lab_pin.sym} 1780 40 0 0 {name=l125 lab=ab}
C {devices/lab_pin.sym} 1820 40 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=M2ns
L=0.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l127 lab=n2}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l129 lab=vbn}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=M2nb
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l131 lab=n2}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l133 lab=bf}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -80 0 0 {name=M2dp
L=0.35
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -110 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2320 -50 0 1 {name=l136 lab=bd}
C {devices/lab_pin.sym} 2280 -80 0 0 {name=l137 lab=b}
C {devices/lab_pin.sym} 2320 -80 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 40 0 0 {name=M2dn
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 10 0 1 {name=l139 lab=bd}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 2280 40 0 0 {name=l141 lab=b}
C {devices/lab_pin.sym} 2320 40 0 1 {name=l142 lab=vss}
T {detector} 2240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -80 0 0 {name=M2op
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
C {devices/lab_pin.sym} 2620 -110 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 2620 -50 0 1 {name=l144 lab=dl}
C {devices/lab_pin.sym} 2580 -80 0 0 {name=l145 lab=bd}
C {devices/lab_pin.sym} 2620 -80 0 1 {name=l146 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 40 0 0 {name=M2on
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 10 0 1 {name=l147 lab=dl}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 2580 40 0 0 {name=l149 lab=bd}
C {devices/lab_pin.sym} 2620 40 0 1 {name=l150 lab=vss}
T {restorer} 2540 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -80 0 0 {name=M2fp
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
C {devices/lab_pin.sym} 2920 -110 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2920 -50 0 1 {name=l152 lab=bf}
C {devices/lab_pin.sym} 2880 -80 0 0 {name=l153 lab=dl}
C {devices/lab_pin.sym} 2920 -80 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 40 0 0 {name=M2fn
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 10 0 1 {name=l155 lab=bf}
C {devices/lab_pin.sym} 2920 70 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 2880 40 0 0 {name=l157 lab=dl}
C {devices/lab_pin.sym} 2920 40 0 1 {name=l158 lab=vss}
T {bypass drive} 2840 100 0 0 0.2 0.2 {}
T {trim load on b} 0 940 0 0 0.3 0.3 {}
C {devices/capa.sym} -200 1100 0 0 {name=Cwb m=1 value=5f}
C {devices/lab_pin.sym} -200 1070 0 1 {name=l159 lab=b}
C {devices/lab_pin.sym} -200 1130 0 1 {name=l160 lab=vss}
T {wire, 30 um} -260 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=Cfb[5:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l161 lab=b}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l162 lab=vss}
T {fixed, d0} -40 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1100 0 0 {name=Cb0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l163 lab=b}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l164 lab=bpb0}
C {sky130_fd_pr/nfet_01v8.sym} 280 1220 0 0 {name=Sb0
L=0.15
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
C {devices/lab_pin.sym} 300 1190 0 1 {name=l165 lab=bpb0}
C {devices/lab_pin.sym} 300 1250 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 260 1220 0 0 {name=l167 lab=trim0}
C {devices/lab_pin.sym} 300 1220 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1100 0 0 {name=Cb1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l169 lab=b}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l170 lab=bpb1}
C {sky130_fd_pr/nfet_01v8.sym} 580 1220 0 0 {name=Sb1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 1190 0 1 {name=l171 lab=bpb1}
C {devices/lab_pin.sym} 600 1250 0 1 {name=l172 lab=vss}
C {devices/lab_pin.sym} 560 1220 0 0 {name=l173 lab=trim1}
C {devices/lab_pin.sym} 600 1220 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1100 0 0 {name=Cb2[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l175 lab=b}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l176 lab=bpb2}
C {sky130_fd_pr/nfet_01v8.sym} 880 1220 0 0 {name=Sb2
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 1190 0 1 {name=l177 lab=bpb2}
C {devices/lab_pin.sym} 900 1250 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 860 1220 0 0 {name=l179 lab=trim2}
C {devices/lab_pin.sym} 900 1220 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=Cb3[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l181 lab=b}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l182 lab=bpb3}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1220 0 0 {name=Sb3
L=0.15
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 1190 0 1 {name=l183 lab=bpb3}
C {devices/lab_pin.sym} 1200 1250 0 1 {name=l184 lab=vss}
C {devices/lab_pin.sym} 1160 1220 0 0 {name=l185 lab=trim3}
C {devices/lab_pin.sym} 1200 1220 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1100 0 0 {name=Cb4[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l187 lab=b}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=l188 lab=bpb4}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1220 0 0 {name=Sb4
L=0.15
W=6.72
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 1190 0 1 {name=l189 lab=bpb4}
C {devices/lab_pin.sym} 1500 1250 0 1 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1460 1220 0 0 {name=l191 lab=trim4}
C {devices/lab_pin.sym} 1500 1220 0 1 {name=l192 lab=vss}
