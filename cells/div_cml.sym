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
L 4 -80 260 80 260 {}
L 4 -80 -20 -80 260 {}
L 4 80 -20 80 260 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdda dir=inout}
T {vdda} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=in}
T {vbn} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=clk_p dir=in}
T {clk_p} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=clk_n dir=in}
T {clk_n} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=p_p dir=in}
T {p_p} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=p_n dir=in}
T {p_n} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=mod_in_p dir=in}
T {mod_in_p} -75 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=mod_in_n dir=in}
T {mod_in_n} -75 154 0 0 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=out_p dir=out}
T {out_p} 40 174 0 0 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=out_n dir=out}
T {out_n} 40 194 0 0 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=mod_out_p dir=out}
T {mod_out_p} 40 214 0 0 0.15 0.15 {}
B 5 77.5 237.5 82.5 242.5 {name=mod_out_n dir=out}
T {mod_out_n} 40 234 0 0 0.15 0.15 {}
T {@symname} -30 120.0 0 0 0.2 0.2 {}
T {@name} 80 -35 0 0 0.2 0.2 {}
