v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to 1.2 V CMOS} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=vdd_lv}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=in_p}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=in_n}
C {devices/ipin.sym} -300 -60 0 0 {name=p7 lab=clear}
C {devices/ipin.sym} -300 -20 0 0 {name=p8 lab=clear_n}
C {devices/opin.sym} -300 20 0 0 {name=p9 lab=out}
C {devices/opin.sym} -300 60 0 0 {name=p10 lab=held}
T {The divider ratio cancels the rppd spread, so the level into Mp1 tracks only Vbe.} -200 -360 0 0 0.2 0.2 {}
T {Devices carry the kit's junction areas (as=0 lets the model compute them from w and ng).} -200 -340 0 0 0.2 0.2 {}
T {held rises with out once a low pulse of out has armed the latch, and is cleared while clear is high and clear_n low.} -200 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Qfp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=follow_p}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=Qfn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 480 30 0 0 {name=l7 lab=follow_n}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Qtail_fp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=follow_p}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=follow_p_e}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 980 0 0 0 {name=Rtail_fp w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=follow_p_e}
C {devices/lab_pin.sym} 980 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 0 0 0 {name=Qtail_fn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l15 lab=follow_n}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l17 lab=follow_n_e}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=Rtail_fn w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l19 lab=follow_n_e}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 0 0 0 {name=Qa model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l21 lab=collector_a}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l22 lab=follow_p}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l23 lab=common}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2020 0 0 0 {name=Qb model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l25 lab=collector}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l26 lab=follow_n}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l27 lab=common}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Qtail_amp model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 220 170 0 0 {name=l29 lab=common}
C {devices/lab_pin.sym} 180 200 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 220 230 0 0 {name=l31 lab=common_e}
C {devices/lab_pin.sym} 220 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 460 200 0 0 {name=Rtail_amp w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 460 170 0 0 {name=l33 lab=common_e}
C {devices/lab_pin.sym} 460 230 0 0 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=Rc w=1e-6 l=8.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 720 230 0 0 {name=l36 lab=collector}
T {2.4 kOhm x 500 uA: 1.2 V swing} 680 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=Ra w=1e-6 l=8.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 370 0 0 {name=l90 lab=vdda}
C {devices/lab_pin.sym} 720 430 0 0 {name=l91 lab=collector_a}
T {matching load on the unused side: without it Qa carries 500 uA at 1.7 V, past BVceo} 680 445 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 980 200 0 0 {name=Qo model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l37 lab=vdda}
C {devices/lab_pin.sym} 960 200 0 0 {name=l38 lab=collector}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l39 lab=emitter}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 1240 200 0 0 {name=Rtop w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 170 0 0 {name=l41 lab=emitter}
C {devices/lab_pin.sym} 1240 230 0 0 {name=l42 lab=level}
T {divider 0.7: 1.2 V high, 0.3 V low} 1200 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=Rbot w=1e-6 l=21.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l43 lab=level}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 200 0 0 {name=Cup model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 170 0 0 {name=l45 lab=emitter}
C {devices/lab_pin.sym} 1760 230 0 0 {name=l46 lab=level}
T {speed-up, ~40 fF} 1720 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=Mp1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 170 0 0 {name=l47 lab=vdd_lv}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l48 lab=level}
C {devices/lab_pin.sym} 2040 230 0 0 {name=l49 lab=inner}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l50 lab=vdd_lv}
T {threshold raised above the 0.35 V low level, wide so that inner rises fully inside a 140 ps pulse} 1980 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l51 lab=inner}
C {devices/lab_pin.sym} 180 400 0 0 {name=l52 lab=level}
C {devices/lab_pin.sym} 220 430 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 220 400 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 400 0 0 {name=Mp2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 0 {name=l55 lab=vdd_lv}
C {devices/lab_pin.sym} 440 400 0 0 {name=l56 lab=inner}
C {devices/lab_pin.sym} 480 430 0 0 {name=l57 lab=out}
C {devices/lab_pin.sym} 480 400 0 0 {name=l58 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=Mn2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 700 400 0 0 {name=l60 lab=inner}
C {devices/lab_pin.sym} 740 430 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 740 400 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 400 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 0 {name=l63 lab=follow_p}
C {devices/lab_pin.sym} 980 430 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 400 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1240 370 0 0 {name=l65 lab=follow_n}
C {devices/lab_pin.sym} 1240 430 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=Cw3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l67 lab=common}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 400 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1760 370 0 0 {name=l69 lab=collector}
C {devices/lab_pin.sym} 1760 430 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 400 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l71 lab=emitter}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l73 lab=level}
C {devices/lab_pin.sym} 200 630 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 600 0 0 {name=Cw7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 460 570 0 0 {name=l75 lab=inner}
C {devices/lab_pin.sym} 460 630 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 600 0 0 {name=Cw8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l77 lab=out}
C {devices/lab_pin.sym} 720 630 0 0 {name=l78 lab=vss}
T {hold latch, arm and set} 0 810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=Marm1p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l92 lab=vdd_lv}
C {devices/lab_pin.sym} 180 900 0 0 {name=l93 lab=out}
C {devices/lab_pin.sym} 220 930 0 0 {name=l94 lab=armed}
C {devices/lab_pin.sym} 220 900 0 0 {name=l95 lab=vdd_lv}
T {arms in one stage on the sharp fall of out, about 8 fF} 160 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 900 0 0 {name=Marm2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 870 0 0 {name=l96 lab=vdd_lv}
C {devices/lab_pin.sym} 440 900 0 0 {name=l97 lab=armed_b}
C {devices/lab_pin.sym} 480 930 0 0 {name=l98 lab=armed}
C {devices/lab_pin.sym} 480 900 0 0 {name=l99 lab=vdd_lv}
T {holds armed high, small} 420 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=Marm1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 0 {name=l100 lab=armed}
C {devices/lab_pin.sym} 700 900 0 0 {name=l101 lab=out}
C {devices/lab_pin.sym} 740 930 0 0 {name=l102 lab=armed_n}
C {devices/lab_pin.sym} 740 900 0 0 {name=l103 lab=vss}
T {stacked pair at twice the unit, disarm path} 680 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 900 0 0 {name=Marm2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l104 lab=armed_n}
C {devices/lab_pin.sym} 960 900 0 0 {name=l105 lab=armed_b}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1000 900 0 0 {name=l107 lab=vss}
T {stacked pair at twice the unit, disarm path} 940 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 900 0 0 {name=Marm3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 870 0 0 {name=l108 lab=vdd_lv}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l109 lab=latch_b}
C {devices/lab_pin.sym} 1260 930 0 0 {name=l110 lab=armed_b}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l111 lab=vdd_lv}
T {disarms once held is high, ending the set pulse} 1200 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=Marm4p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l112 lab=vdd_lv}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l113 lab=armed}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l114 lab=armed_b}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l115 lab=vdd_lv}
T {small, armed_b only rises on the disarm} 1460 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 900 0 0 {name=Marm3n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 870 0 0 {name=l116 lab=armed_b}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l117 lab=armed}
C {devices/lab_pin.sym} 1780 930 0 0 {name=l118 lab=armed_b_n}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l119 lab=vss}
T {stacked, latches armed inside a 170 ps low of out} 1720 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 900 0 0 {name=Marm4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 870 0 0 {name=l120 lab=armed_b_n}
C {devices/lab_pin.sym} 2000 900 0 0 {name=l121 lab=latch_b}
C {devices/lab_pin.sym} 2040 930 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2040 900 0 0 {name=l123 lab=vss}
T {stacked, on through the whole arming} 1980 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=Mset1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l124 lab=vdd_lv}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l125 lab=out}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l126 lab=set_b}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l127 lab=vdd_lv}
T {keeps set_b high while out is low} 160 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1100 0 0 {name=Mset2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1070 0 0 {name=l128 lab=vdd_lv}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l129 lab=armed}
C {devices/lab_pin.sym} 480 1130 0 0 {name=l130 lab=set_b}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l131 lab=vdd_lv}
T {ends the set pulse on the disarm} 420 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1100 0 0 {name=Mset1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l132 lab=set_b}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l133 lab=out}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l134 lab=set_n}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l135 lab=vss}
T {timing edge, out is the late input so it sits at the output} 680 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1100 0 0 {name=Mset2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l136 lab=set_n}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l137 lab=armed}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l139 lab=vss}
T {on before the edge, empties set_n early} 940 1145 0 0 0.15 0.15 {}
T {hold latch and output} 0 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=Mh1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l140 lab=vdd_lv}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l141 lab=set_b}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l142 lab=held}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l143 lab=vdd_lv}
T {timing edge, drives about 20 fF, the detector, one gate and wire} 160 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1300 0 0 {name=Mh2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1270 0 0 {name=l144 lab=vdd_lv}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l145 lab=latch_b}
C {devices/lab_pin.sym} 480 1330 0 0 {name=l146 lab=held}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l147 lab=vdd_lv}
T {holds held high after the set pulse} 420 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=Mh1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 0 {name=l148 lab=held}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l149 lab=latch_b}
C {devices/lab_pin.sym} 740 1330 0 0 {name=l150 lab=held_n}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l151 lab=vss}
T {stacked pair, clears held in about 50 ps} 680 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1300 0 0 {name=Mh2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1270 0 0 {name=l152 lab=held_n}
C {devices/lab_pin.sym} 960 1300 0 0 {name=l153 lab=set_b}
C {devices/lab_pin.sym} 1000 1330 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1000 1300 0 0 {name=l155 lab=vss}
T {stacked pair, on long before the clear} 940 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1300 0 0 {name=Mlb1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1270 0 0 {name=l156 lab=vdd_lv}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l157 lab=held}
C {devices/lab_pin.sym} 1260 1330 0 0 {name=l158 lab=latch_b}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l159 lab=vdd_lv}
T {holds latch_b high until the set} 1200 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=Mlb2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l160 lab=vdd_lv}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l161 lab=reset_b}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l162 lab=latch_b}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l163 lab=vdd_lv}
T {raises latch_b on the clear} 1460 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1300 0 0 {name=Mlb1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1270 0 0 {name=l164 lab=latch_b}
C {devices/lab_pin.sym} 1740 1300 0 0 {name=l165 lab=held}
C {devices/lab_pin.sym} 1780 1330 0 0 {name=l166 lab=latch_b_n}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l167 lab=vss}
T {stacked pair at twice the unit} 1720 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1300 0 0 {name=Mlb2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 1270 0 0 {name=l168 lab=latch_b_n}
C {devices/lab_pin.sym} 2000 1300 0 0 {name=l169 lab=reset_b}
C {devices/lab_pin.sym} 2040 1330 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 2040 1300 0 0 {name=l171 lab=vss}
T {stacked pair at twice the unit} 1980 1345 0 0 0.15 0.15 {}
T {hold latch, clear window} 0 1410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=Mcp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l172 lab=vdd_lv}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l173 lab=clear_n}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l174 lab=clear_n_b}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l175 lab=vdd_lv}
T {near minimum, the clear has nanoseconds of slack} 160 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1500 0 0 {name=Mcn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1470 0 0 {name=l176 lab=clear_n_b}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l177 lab=clear_n}
C {devices/lab_pin.sym} 480 1530 0 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l179 lab=vss}
T {near minimum} 420 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=Mr1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l180 lab=vdd_lv}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l181 lab=clear}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l182 lab=reset_b}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l183 lab=vdd_lv}
T {small, ends the clear well before the set} 680 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1500 0 0 {name=Mr2p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l184 lab=vdd_lv}
C {devices/lab_pin.sym} 960 1500 0 0 {name=l185 lab=clear_n_b}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l186 lab=reset_b}
C {devices/lab_pin.sym} 1000 1500 0 0 {name=l187 lab=vdd_lv}
T {small, no timing edge} 940 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1500 0 0 {name=Mr1n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1470 0 0 {name=l188 lab=reset_b}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l189 lab=clear}
C {devices/lab_pin.sym} 1260 1530 0 0 {name=l190 lab=reset_n}
C {devices/lab_pin.sym} 1260 1500 0 0 {name=l191 lab=vss}
T {stacked pair, no timing edge} 1200 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=Mr2n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l192 lab=reset_n}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l193 lab=clear_n_b}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l195 lab=vss}
T {stacked pair, no timing edge} 1460 1545 0 0 0.15 0.15 {}
T {hold latch wire loads} 0 1610 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 200 1700 0 0 {name=Cw9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 1670 0 0 {name=l196 lab=armed}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l197 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 1700 0 0 {name=Cw10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 460 1670 0 0 {name=l198 lab=armed_b}
C {devices/lab_pin.sym} 460 1730 0 0 {name=l199 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1700 0 0 {name=Cw11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 1670 0 0 {name=l200 lab=set_b}
C {devices/lab_pin.sym} 720 1730 0 0 {name=l201 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 1700 0 0 {name=Cw12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 980 1670 0 0 {name=l202 lab=latch_b}
C {devices/lab_pin.sym} 980 1730 0 0 {name=l203 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 1700 0 0 {name=Cw13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1240 1670 0 0 {name=l204 lab=reset_b}
C {devices/lab_pin.sym} 1240 1730 0 0 {name=l205 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1700 0 0 {name=Cw14 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1670 0 0 {name=l206 lab=clear}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l207 lab=vss}
T {route from the last TSPC cell, 10 fF} 1460 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1760 1700 0 0 {name=Cw15 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1760 1670 0 0 {name=l208 lab=clear_n}
C {devices/lab_pin.sym} 1760 1730 0 0 {name=l209 lab=vss}
T {route from the last TSPC cell, 10 fF} 1720 1745 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2020 1700 0 0 {name=Cw16 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2020 1670 0 0 {name=l210 lab=held}
C {devices/lab_pin.sym} 2020 1730 0 0 {name=l211 lab=vss}
T {output pin net, 5 fF} 1980 1745 0 0 0.15 0.15 {}
