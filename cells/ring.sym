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
L 4 -60 400 60 400 {}
L 4 -60 -20 -60 400 {}
L 4 60 -20 60 400 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdda dir=inout}
T {vdda} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vdd_lv dir=inout}
T {vdd_lv} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vss dir=inout}
T {vss} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vb_in dir=in}
T {vb_in} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vb_cc dir=in}
T {vb_cc} -55 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=band0 dir=in}
T {band0} -55 94 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=band1 dir=in}
T {band1} -55 114 0 0 0.15 0.15 {}
B 5 -62.5 137.5 -57.5 142.5 {name=band2 dir=in}
T {band2} -55 134 0 0 0.15 0.15 {}
B 5 -62.5 157.5 -57.5 162.5 {name=band3 dir=in}
T {band3} -55 154 0 0 0.15 0.15 {}
B 5 -62.5 177.5 -57.5 182.5 {name=band4 dir=in}
T {band4} -55 174 0 0 0.15 0.15 {}
B 5 -62.5 197.5 -57.5 202.5 {name=band5 dir=in}
T {band5} -55 194 0 0 0.15 0.15 {}
B 5 -62.5 217.5 -57.5 222.5 {name=tap_p0 dir=out}
T {tap_p0} -55 214 0 0 0.15 0.15 {}
B 5 -62.5 237.5 -57.5 242.5 {name=tap_n0 dir=out}
T {tap_n0} -55 234 0 0 0.15 0.15 {}
B 5 -62.5 257.5 -57.5 262.5 {name=tap_p1 dir=out}
T {tap_p1} -55 254 0 0 0.15 0.15 {}
B 5 -62.5 277.5 -57.5 282.5 {name=tap_n1 dir=out}
T {tap_n1} -55 274 0 0 0.15 0.15 {}
B 5 -62.5 297.5 -57.5 302.5 {name=tap_p2 dir=out}
T {tap_p2} -55 294 0 0 0.15 0.15 {}
B 5 -62.5 317.5 -57.5 322.5 {name=tap_n2 dir=out}
T {tap_n2} -55 314 0 0 0.15 0.15 {}
B 5 -62.5 337.5 -57.5 342.5 {name=tap_p3 dir=out}
T {tap_p3} -55 334 0 0 0.15 0.15 {}
B 5 -62.5 357.5 -57.5 362.5 {name=tap_n3 dir=out}
T {tap_n3} -55 354 0 0 0.15 0.15 {}
T {@symname} -10 370 0 0 0.25 0.25 {}
T {@name} 60 -35 0 0 0.2 0.2 {}
