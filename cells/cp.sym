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
L 4 -80 420 80 420 {}
L 4 -80 -20 -80 420 {}
L 4 80 -20 80 420 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdda dir=inout}
T {vdda} -75 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd_lv dir=inout}
T {vdd_lv} -75 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {vss} -75 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ib_cp dir=inout}
T {ib_cp} -75 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=up dir=inout}
T {up} -75 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=upb dir=inout}
T {upb} -75 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=dn dir=inout}
T {dn} -75 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=dnb dir=inout}
T {dnb} -75 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=pump0 dir=inout}
T {pump0} -75 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=pump1 dir=inout}
T {pump1} -75 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=pump2 dir=inout}
T {pump2} -75 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=pump3 dir=inout}
T {pump3} -75 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=pump4 dir=inout}
T {pump4} -75 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=pump5 dir=inout}
T {pump5} -75 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=pump6 dir=inout}
T {pump6} -75 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=cp_en dir=inout}
T {cp_en} -75 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=preset0 dir=inout}
T {preset0} -75 314 0 0 0.2 0.2 {}
B 5 -82.5 337.5 -77.5 342.5 {name=preset1 dir=inout}
T {preset1} -75 334 0 0 0.2 0.2 {}
B 5 -82.5 357.5 -77.5 362.5 {name=vctrl dir=inout}
T {vctrl} -75 354 0 0 0.2 0.2 {}
B 5 -82.5 377.5 -77.5 382.5 {name=vctrl_low dir=inout}
T {vctrl_low} -75 374 0 0 0.2 0.2 {}
B 5 -82.5 397.5 -77.5 402.5 {name=vctrl_high dir=inout}
T {vctrl_high} -75 394 0 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.25 0.25 {}
T {@name} 80 -35 0 0 0.2 0.2 {}
