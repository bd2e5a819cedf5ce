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
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdda dir=inout}
T {vdda} -55 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
T {vss} -55 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vbn dir=in}
T {vbn} -55 34 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=in_p dir=in}
T {in_p} -55 54 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=in_n dir=in}
T {in_n} -55 74 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=out_p dir=out}
T {out_p} -55 94 0 0 0.15 0.15 {}
B 5 -62.5 117.5 -57.5 122.5 {name=out_n dir=out}
T {out_n} -55 114 0 0 0.15 0.15 {}
T {@symname} -10 130 0 0 0.25 0.25 {}
T {@name} 60 -35 0 0 0.2 0.2 {}
