v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.2 V CMOS to CML} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=vdd_lv}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=in}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=out_p}
C {devices/opin.sym} -300 -60 0 0 {name=p7 lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=Msp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l17 lab=drain_p}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=gate_p}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l19 lab=common}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l20 lab=vss}
T {thin oxide: the tail collector sits near 0.35 V} 1200 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Msn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=drain_n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=gate_n}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=common}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 0 0 0 {name=Qtail_sw model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l25 lab=common}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l27 lab=common_e}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l28 lab=vss}
T {2 units: 345 mV swing} 1720 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2020 0 0 0 {name=Rtail_sw w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l29 lab=common_e}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=Qcp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 170 0 0 {name=l31 lab=out_n}
C {devices/lab_pin.sym} 180 200 0 0 {name=l32 lab=cascode}
C {devices/lab_pin.sym} 220 230 0 0 {name=l33 lab=drain_p}
C {devices/lab_pin.sym} 220 200 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 200 0 0 {name=Qcn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 480 170 0 0 {name=l35 lab=out_p}
C {devices/lab_pin.sym} 440 200 0 0 {name=l36 lab=cascode}
C {devices/lab_pin.sym} 480 230 0 0 {name=l37 lab=drain_n}
C {devices/lab_pin.sym} 480 200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=Rc1 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 170 0 0 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 720 230 0 0 {name=l40 lab=cascode}
T {cascode base at 0.75 vdda} 680 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 980 200 0 0 {name=Rc2 w=1e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 170 0 0 {name=l41 lab=cascode}
C {devices/lab_pin.sym} 980 230 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1240 200 0 0 {name=Cc model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 170 0 0 {name=l43 lab=cascode}
C {devices/lab_pin.sym} 1240 230 0 0 {name=l44 lab=vss}
T {150 fF} 1200 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=Rp w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l46 lab=out_p}
C {sg13g2_pr/rppd.sym} 1760 200 0 0 {name=Rn w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1760 170 0 0 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 1760 230 0 0 {name=l48 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 2020 200 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l49 lab=gate_n}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l51 lab=gate_p}
C {devices/lab_pin.sym} 200 430 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 400 0 0 {name=Cw3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 460 370 0 0 {name=l53 lab=drain_p}
C {devices/lab_pin.sym} 460 430 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 400 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l55 lab=drain_n}
C {devices/lab_pin.sym} 720 430 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 400 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 0 {name=l57 lab=common}
C {devices/lab_pin.sym} 980 430 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 400 0 0 {name=Cw6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1240 370 0 0 {name=l59 lab=out_p}
C {devices/lab_pin.sym} 1240 430 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=Cw7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l61 lab=out_n}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l62 lab=vss}
T {switch drive, make before break} 0 810 0 0 0.3 0.3 {}
T {Each switch gate is a NAND of the input and the other gate, so a gate falls only once the other has risen.} 0 1210 0 0 0.2 0.2 {}
T {The rising switch conducts only near the top of its swing, because its source sits near 0.35 V.} 0 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=Mpi l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l101 lab=vdd_lv}
C {devices/lab_pin.sym} 180 900 0 0 {name=l102 lab=in}
C {devices/lab_pin.sym} 220 930 0 0 {name=l103 lab=in_b}
C {devices/lab_pin.sym} 220 900 0 0 {name=l104 lab=vdd_lv}
T {input inverter, drives one NAND} 160 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 900 0 0 {name=Mni l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 870 0 0 {name=l105 lab=in_b}
C {devices/lab_pin.sym} 440 900 0 0 {name=l106 lab=in}
C {devices/lab_pin.sym} 480 930 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 480 900 0 0 {name=l108 lab=vss}
T {input inverter} 420 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 900 0 0 {name=Mpa1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 870 0 0 {name=l109 lab=vdd_lv}
C {devices/lab_pin.sym} 700 900 0 0 {name=l110 lab=in_b}
C {devices/lab_pin.sym} 740 930 0 0 {name=l111 lab=gate_p}
C {devices/lab_pin.sym} 740 900 0 0 {name=l112 lab=vdd_lv}
T {raises gate_p, about 10 fF} 680 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 900 0 0 {name=Mpa2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l113 lab=vdd_lv}
C {devices/lab_pin.sym} 960 900 0 0 {name=l114 lab=gate_n}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l115 lab=gate_p}
C {devices/lab_pin.sym} 1000 900 0 0 {name=l116 lab=vdd_lv}
T {holds gate_p up until gate_n has risen} 940 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 900 0 0 {name=Mna1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 870 0 0 {name=l117 lab=gate_p}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l118 lab=gate_n}
C {devices/lab_pin.sym} 1260 930 0 0 {name=l119 lab=stack_p}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l120 lab=vss}
T {weak stacked pair, gate_p falls late} 1200 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=Mna2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l121 lab=stack_p}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l122 lab=in_b}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l124 lab=vss}
T {weak stacked pair} 1460 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1100 0 0 {name=Mpb1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l125 lab=vdd_lv}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l126 lab=in}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l127 lab=gate_n}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l128 lab=vdd_lv}
T {raises gate_n, about 10 fF} 160 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1100 0 0 {name=Mpb2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1070 0 0 {name=l129 lab=vdd_lv}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l130 lab=gate_p}
C {devices/lab_pin.sym} 480 1130 0 0 {name=l131 lab=gate_n}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l132 lab=vdd_lv}
T {holds gate_n up until gate_p has risen} 420 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1100 0 0 {name=Mnb1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l133 lab=gate_n}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l134 lab=gate_p}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l135 lab=stack_n}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l136 lab=vss}
T {weak stacked pair, gate_n falls late} 680 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1100 0 0 {name=Mnb2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l137 lab=stack_n}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l138 lab=in}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l140 lab=vss}
T {weak stacked pair} 940 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1240 1100 0 0 {name=Cw8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1240 1070 0 0 {name=l200 lab=in_b}
C {devices/lab_pin.sym} 1240 1130 0 0 {name=l201 lab=vss}
T {2 fF} 1200 1145 0 0 0.15 0.15 {}
