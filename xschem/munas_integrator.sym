v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 -100 200 100 200 {}
L 4 -100 -200 -100 200 {}
L 4 100 -200 100 200 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=vdd dir=inout}
B 5 -102.5 -172.5 -97.5 -167.5 {name=vss dir=inout}
B 5 -102.5 -132.5 -97.5 -127.5 {name=vin dir=in}
B 5 -102.5 -152.5 -97.5 -147.5 {name=vref dir=inout}
B 5 97.5 -192.5 102.5 -187.5 {name=vout dir=out}
B 5 -102.5 -92.5 -97.5 -87.5 {name=sxp dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=sbp dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=sxn dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=sbn dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=phi2 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=phi2d dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=srn dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=sxp2 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=sxn2 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=rst dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=n2 dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=n4 dir=in}
B 5 -102.5 147.5 -97.5 152.5 {name=n8 dir=in}
B 5 -102.5 187.5 -97.5 192.5 {name=iota dir=inout}
T {@symname} 0 -230 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 210 0 0 0.25 0.25 {hcenter=true}
