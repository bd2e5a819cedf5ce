v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdda dir=inout}
T {vdda} -75 -106 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd_lv dir=inout}
T {vdd_lv} -75 -66 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
T {vss} -75 -26 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ref_in dir=inout}
T {ref_in} -75 14 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=div_in dir=inout}
T {div_in} -75 54 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=cp_en dir=inout}
T {cp_en} -75 94 0 0 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=up dir=inout}
T {up} 35 -106 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=upb dir=inout}
T {upb} 35 -66 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=dn dir=inout}
T {dn} 35 -26 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=dnb dir=inout}
T {dnb} 35 14 0 0 0.2 0.2 {}
T {@symname} -20 -6 0 0 0.25 0.25 {}
T {@name} 80 -155 0 0 0.2 0.2 {}
