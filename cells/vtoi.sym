v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdda dir=inout}
T {vdda} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
T {vss} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=ib_vtoi dir=in}
T {ib_vtoi} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vctrl dir=in}
T {vctrl} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vb_in dir=out}
T {vb_in} -55 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vb_cc dir=out}
T {vb_cc} -55 94 0 0 0.15 0.15 {}
T {@symname} -10 110 0 0 0.25 0.25 {}
T {@name} 60 -35 0 0 0.2 0.2 {}
