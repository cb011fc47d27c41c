v {xschem version=3.4.5 file_version=1.2
*=============================================================================
* munas_ota.sch  Folded-cascode OTA of the Munas integrator
*=============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -760 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -720 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -680 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -200 -640 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -200 -600 0 0 {name=p6 lab=iota}
C {sky130_fd_pr/pfet_01v8.sym} 100 -800 0 0 {name=MPB
W=60
L=2
nf=6
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -770 0 1 {name=l1 lab=iota}
C {devices/lab_pin.sym} 80 -800 0 0 {name=l2 lab=iota}
C {devices/lab_pin.sym} 120 -830 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -800 0 1 {name=l4 lab=vdd}
T {Diode for the 20 uA of iota,
at L=2 as in every PMOS mirror} 60 -762 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 -800 0 0 {name=MPN
W=30
L=2
nf=3
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -770 0 1 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 330 -800 0 0 {name=l6 lab=iota}
C {devices/lab_pin.sym} 370 -830 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 370 -800 0 1 {name=l8 lab=vdd}
T {10 uA into the vbn diode} 310 -762 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MPC
W=15
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l9 lab=vcn}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l10 lab=iota}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l12 lab=vdd}
T {5 uA into the vcn replica} 560 -762 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -600 0 0 {name=MPPB
W=8
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 870 -570 0 1 {name=l13 lab=vcp}
C {devices/lab_pin.sym} 830 -600 0 0 {name=l14 lab=vcp}
C {devices/lab_pin.sym} 870 -630 0 1 {name=l15 lab=pcx}
C {devices/lab_pin.sym} 870 -600 0 1 {name=l16 lab=vdd}
T {Replica of MC1 and MC2 at
their current density} 810 -562 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -300 0 0 {name=MNB
W=8
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -330 0 1 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 330 -300 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 370 -270 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 370 -300 0 1 {name=l20 lab=vss}
T {vbn reference with the 4 um
fingers of the tail} 310 -262 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=MNCB
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l21 lab=vcn}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l22 lab=vcn}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l23 lab=ncx}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l24 lab=vss}
T {Replica of MN3 and MN4 at
their current density} 560 -412 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -300 0 0 {name=MNP
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 870 -330 0 1 {name=l25 lab=vcp}
C {devices/lab_pin.sym} 830 -300 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 870 -270 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 870 -300 0 1 {name=l28 lab=vss}
T {5 uA sink. At ss_cold vcp is
only 0.1 V and this device
nears triode. The lower
current raises vcp slightly} 810 -262 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -800 0 0 {name=MP1
W=360
L=2
nf=36
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1170 -770 0 1 {name=l29 lab=fold1}
C {devices/lab_pin.sym} 1130 -800 0 0 {name=l30 lab=iota}
C {devices/lab_pin.sym} 1170 -830 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1170 -800 0 1 {name=l32 lab=vdd}
T {120 uA folding source. L=2 for
output resistance, wide for a
low Vdsat} 1110 -762 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -800 0 0 {name=MP2
W=360
L=2
nf=36
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 -770 0 1 {name=l33 lab=fold2}
C {devices/lab_pin.sym} 1930 -800 0 0 {name=l34 lab=iota}
C {devices/lab_pin.sym} 1970 -830 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1970 -800 0 1 {name=l36 lab=vdd}
T {120 uA folding source. L=2 for
output resistance, wide for a
low Vdsat} 1910 -762 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -650 0 0 {name=MC1
W=88
L=0.5
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1170 -620 0 1 {name=l37 lab=mir}
C {devices/lab_pin.sym} 1130 -650 0 0 {name=l38 lab=vcp}
C {devices/lab_pin.sym} 1170 -680 0 1 {name=l39 lab=fold1}
C {devices/lab_pin.sym} 1170 -650 0 1 {name=l40 lab=vdd}
T {Standard Vt, since LVT gm/gds
falls below 45 at 0.35 V.
L=0.5 keeps the folding pole
near 500 MHz} 1110 -612 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -650 0 0 {name=MC2
W=88
L=0.5
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 -620 0 1 {name=l41 lab=out}
C {devices/lab_pin.sym} 1930 -650 0 0 {name=l42 lab=vcp}
C {devices/lab_pin.sym} 1970 -680 0 1 {name=l43 lab=fold2}
C {devices/lab_pin.sym} 1970 -650 0 1 {name=l44 lab=vdd}
T {Standard Vt, since LVT gm/gds
falls below 45 at 0.35 V.
L=0.5 keeps the folding pole
near 500 MHz} 1910 -612 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -650 0 0 {name=MK1
W=24
L=0.3
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -680 0 1 {name=l45 lab=fold1}
C {devices/lab_pin.sym} 1380 -650 0 0 {name=l46 lab=pcx}
C {devices/lab_pin.sym} 1420 -620 0 1 {name=l47 lab=ic1}
C {devices/lab_pin.sym} 1420 -650 0 1 {name=l48 lab=vss}
T {LVT cascode, so the pair no
longer loads the folding node} 1360 -612 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -650 0 0 {name=MK2
W=24
L=0.3
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -680 0 1 {name=l49 lab=fold2}
C {devices/lab_pin.sym} 1680 -650 0 0 {name=l50 lab=pcx}
C {devices/lab_pin.sym} 1720 -620 0 1 {name=l51 lab=ic2}
C {devices/lab_pin.sym} 1720 -650 0 1 {name=l52 lab=vss}
T {LVT cascode, so the pair no
longer loads the folding node} 1660 -612 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -500 0 0 {name=M1
W=16
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l53 lab=ic1}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l54 lab=inp}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l56 lab=vss}
T {LVT pair in strong inversion,
where gm moves less with
temperature and ff_cold keeps
its phase margin} 1360 -462 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -500 0 0 {name=M2
W=16
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l57 lab=ic2}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l58 lab=inn}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l60 lab=vss}
T {LVT pair in strong inversion,
where gm moves less with
temperature and ff_cold keeps
its phase margin} 1660 -462 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -350 0 0 {name=MT
W=96
L=1
nf=24
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1570 -380 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} 1530 -350 0 0 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 1570 -320 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1570 -350 0 1 {name=l64 lab=vss}
T {120 uA tail, 24 fingers
matched to MNB} 1510 -312 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -450 0 0 {name=MN3
W=60
L=1
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1170 -480 0 1 {name=l65 lab=mir}
C {devices/lab_pin.sym} 1130 -450 0 0 {name=l66 lab=vcn}
C {devices/lab_pin.sym} 1170 -420 0 1 {name=l67 lab=sink1}
C {devices/lab_pin.sym} 1170 -450 0 1 {name=l68 lab=vss}
T {L=1 for gain, wide for a low
Vdsat with out at 0.45 V} 1110 -412 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -450 0 0 {name=MN4
W=60
L=1
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 -480 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 1930 -450 0 0 {name=l70 lab=vcn}
C {devices/lab_pin.sym} 1970 -420 0 1 {name=l71 lab=sink2}
C {devices/lab_pin.sym} 1970 -450 0 1 {name=l72 lab=vss}
T {L=1 for gain, wide for a low
Vdsat with out at 0.45 V} 1910 -412 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -300 0 0 {name=MN5
W=24
L=0.75
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1170 -330 0 1 {name=l73 lab=sink1}
C {devices/lab_pin.sym} 1130 -300 0 0 {name=l74 lab=mir}
C {devices/lab_pin.sym} 1170 -270 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1170 -300 0 1 {name=l76 lab=vss}
T {Wide-swing mirror. L=0.75
balances its ro against the
mirror pole} 1110 -262 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -300 0 0 {name=MN6
W=24
L=0.75
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 -330 0 1 {name=l77 lab=sink2}
C {devices/lab_pin.sym} 1930 -300 0 0 {name=l78 lab=mir}
C {devices/lab_pin.sym} 1970 -270 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1970 -300 0 1 {name=l80 lab=vss}
T {Wide-swing mirror. L=0.75
balances its ro against the
mirror pole} 1910 -262 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 850 -800 0 0 {name=RP
W=0.69
L=130
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 850 -830 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 850 -770 0 1 {name=l82 lab=pcx}
C {devices/lab_pin.sym} 830 -800 0 0 {name=l83 lab=vss}
T {About 0.3 V across it sets the
Vds of MP1 and MP2. pcx also
biases MK1 and MK2} 810 -762 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RN
W=0.69
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l84 lab=ncx}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l86 lab=vss}
T {About 0.25 V across it sets
the Vds of MN5 and MN6} 560 -262 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -560 0 0 {name=CVN model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 -590 0 1 {name=l87 lab=vcn}
C {devices/lab_pin.sym} 350 -530 0 1 {name=l88 lab=vss}
T {0.5 pF on vcn adds 0.7 deg of
phase margin} 310 -522 0 0 0.15 0.15 {}
T {Every current is mirrored from the 20 uA that the bias block sinks from iota.} -200 -120 0 0 0.2 0.2 {}
T {iota sits near 0.36 V at ss_cold, and the sink in the bias block must work there.} -200 -95 0 0 0.2 0.2 {}
T {The load compensates the loop. In reset or hold, with only Ci on inn and 0.2 pF on out,} -200 -70 0 0 0.2 0.2 {}
T {the phase margin falls to zero at ff_cold. At least 1 pF more must load out} -200 -45 0 0 0.2 0.2 {}
T {whenever the loop closes without the sampling capacitors.} -200 -20 0 0 0.2 0.2 {}
