v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdda dir=inout}
T {vdda} -75 -66 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
T {vss} -75 -26 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=ib_cp dir=inout}
T {ib_cp} 35 -66 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=ib_vtoi dir=inout}
T {ib_vtoi} 35 -26 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vbn dir=inout}
T {vbn} 35 14 0 0 0.2 0.2 {}
T {@symname} -20 -6 0 0 0.25 0.25 {}
T {@name} 80 -95 0 0 0.2 0.2 {}
