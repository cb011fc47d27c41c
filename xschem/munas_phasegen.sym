v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 100 -160 {}
L 4 -100 160 100 160 {}
L 4 -100 -160 -100 160 {}
L 4 100 -160 100 160 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=vdd dir=inout}
B 5 -102.5 -132.5 -97.5 -127.5 {name=vss dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=sq dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=dl dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=rst_n dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=int_en dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=en_clr dir=in}
B 5 97.5 -152.5 102.5 -147.5 {name=sxp dir=out}
B 5 97.5 -132.5 102.5 -127.5 {name=sbp dir=out}
B 5 97.5 -112.5 102.5 -107.5 {name=sxn dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=sbn dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=phi2 dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=phi2d dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=srn dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=step_clk dir=out}
B 5 97.5 27.5 102.5 32.5 {name=sxp2 dir=out}
B 5 97.5 47.5 102.5 52.5 {name=sxn2 dir=out}
T {@symname} 0 -190 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 170 0 0 0.25 0.25 {hcenter=true}
