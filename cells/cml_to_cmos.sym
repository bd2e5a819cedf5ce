v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdda dir=inout}
T {vdda} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd_lv dir=inout}
T {vdd_lv} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {vss} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbn dir=in}
T {vbn} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=in_p dir=in}
T {in_p} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=in_n dir=in}
T {in_n} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=clear dir=in}
T {clear} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=clear_n dir=in}
T {clear_n} -75 134 0 0 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=out dir=out}
T {out} 40 114 0 0 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=held dir=out}
T {held} 40 134 0 0 0.15 0.15 {}
T {@symname} -30 60.0 0 0 0.2 0.2 {}
T {@name} 80 -35 0 0 0.2 0.2 {}
