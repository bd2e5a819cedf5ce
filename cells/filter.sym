v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vctrl dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
T {vctrl} -55 -26 0 0 0.2 0.2 {}
T {vss} -55 14 0 0 0.2 0.2 {}
T {@symname} -20 -6 0 0 0.25 0.25 {}
T {@name} 60 -55 0 0 0.2 0.2 {}
