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
L 4 -80 140 80 140 {}
L 4 -80 -20 -80 140 {}
L 4 80 -20 80 140 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdda dir=inout}
T {vdda} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd_lv dir=inout}
T {vdd_lv} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {vss} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vbn dir=in}
T {vbn} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=in dir=in}
T {in} -75 74 0 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=out_p dir=out}
T {out_p} 40 94 0 0 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=out_n dir=out}
T {out_n} 40 114 0 0 0.15 0.15 {}
T {@symname} -30 60.0 0 0 0.2 0.2 {}
T {@name} 80 -35 0 0 0.2 0.2 {}
