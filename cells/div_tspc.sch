v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 2/3 cell} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd_lv}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=p}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=mod_in}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=out}
C {devices/opin.sym} -300 -60 0 0 {name=p7 lab=mod_out}
T {Latches are single-phase dynamic stages. mod_out is the master output, so p is sampled half a period earlier.} -200 -360 0 0 0.2 0.2 {}
T {Stacked devices are twice the width of single ones.} -200 -340 0 0 0.2 0.2 {}
T {In qm_x and mm_x the clocked PMOS sits next to the node, so that the node shares no charge with the stack above it while clk is high.} -200 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mqm1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd_lv}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=out}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=qm_a}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=Mqm2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 lab=qm_a}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=swallow}
C {devices/lab_pin.sym} 480 30 0 0 {name=l7 lab=qm_b}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=Mqm3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=qm_b}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=qm_x}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=Mqm4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l13 lab=qm_x}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=Mqm5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l17 lab=qm_x}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=swallow}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mqm6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd_lv}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=qm_c}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=Mqm7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l25 lab=qm_c}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l26 lab=qm_x}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l27 lab=master_b}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l28 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 0 0 0 {name=Mqm8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l29 lab=master_b}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l30 lab=qm_x}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=Mqs1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l33 lab=vdd_lv}
C {devices/lab_pin.sym} 180 200 0 0 {name=l34 lab=master_b}
C {devices/lab_pin.sym} 220 230 0 0 {name=l35 lab=qs_x}
C {devices/lab_pin.sym} 220 200 0 0 {name=l36 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=Mqs2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l37 lab=qs_x}
C {devices/lab_pin.sym} 440 200 0 0 {name=l38 lab=master_b}
C {devices/lab_pin.sym} 480 230 0 0 {name=l39 lab=qs_a}
C {devices/lab_pin.sym} 480 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=Mqs3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l41 lab=qs_a}
C {devices/lab_pin.sym} 700 200 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 740 230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 740 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 200 0 0 {name=Mqs4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l45 lab=vdd_lv}
C {devices/lab_pin.sym} 960 200 0 0 {name=l46 lab=qs_x}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l47 lab=out_b}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l48 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=Mqs5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l49 lab=out_b}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l50 lab=qs_x}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l51 lab=qs_b}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=Mqs6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l53 lab=qs_b}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 200 0 0 {name=Mout1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l57 lab=vdd_lv}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l58 lab=out_b}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l60 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 200 0 0 {name=Mout2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 170 0 0 {name=l61 lab=out}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l62 lab=out_b}
C {devices/lab_pin.sym} 2040 230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=Mmm1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l65 lab=mm_a}
C {devices/lab_pin.sym} 180 400 0 0 {name=l66 lab=clk}
C {devices/lab_pin.sym} 220 430 0 0 {name=l67 lab=mm_x}
C {devices/lab_pin.sym} 220 400 0 0 {name=l68 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 400 0 0 {name=Mmm2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 0 {name=l69 lab=vdd_lv}
C {devices/lab_pin.sym} 440 400 0 0 {name=l70 lab=mod_in}
C {devices/lab_pin.sym} 480 430 0 0 {name=l71 lab=mm_a}
C {devices/lab_pin.sym} 480 400 0 0 {name=l72 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=Mmm3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 0 {name=l73 lab=vdd_lv}
C {devices/lab_pin.sym} 700 400 0 0 {name=l74 lab=out}
C {devices/lab_pin.sym} 740 430 0 0 {name=l75 lab=mm_a}
C {devices/lab_pin.sym} 740 400 0 0 {name=l76 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 400 0 0 {name=Mmm4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l77 lab=mm_x}
C {devices/lab_pin.sym} 960 400 0 0 {name=l78 lab=mod_in}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l79 lab=mm_b}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=Mmm5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l81 lab=mm_b}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l82 lab=out}
C {devices/lab_pin.sym} 1260 430 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=Mmm6 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l85 lab=vdd_lv}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l86 lab=clk}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l87 lab=mm_c}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l88 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 400 0 0 {name=Mmm7 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 370 0 0 {name=l89 lab=mm_c}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l90 lab=mm_x}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l91 lab=mod_out}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l92 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 400 0 0 {name=Mmm8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 370 0 0 {name=l93 lab=mod_out}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l94 lab=mm_x}
C {devices/lab_pin.sym} 2040 430 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mms1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l97 lab=vdd_lv}
C {devices/lab_pin.sym} 180 600 0 0 {name=l98 lab=mod_out}
C {devices/lab_pin.sym} 220 630 0 0 {name=l99 lab=ms_x}
C {devices/lab_pin.sym} 220 600 0 0 {name=l100 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 600 0 0 {name=Mms2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 0 {name=l101 lab=vdd_lv}
C {devices/lab_pin.sym} 440 600 0 0 {name=l102 lab=p}
C {devices/lab_pin.sym} 480 630 0 0 {name=l103 lab=ms_x}
C {devices/lab_pin.sym} 480 600 0 0 {name=l104 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=Mms3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l105 lab=ms_x}
C {devices/lab_pin.sym} 700 600 0 0 {name=l106 lab=mod_out}
C {devices/lab_pin.sym} 740 630 0 0 {name=l107 lab=ms_a}
C {devices/lab_pin.sym} 740 600 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 600 0 0 {name=Mms4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l109 lab=ms_a}
C {devices/lab_pin.sym} 960 600 0 0 {name=l110 lab=p}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l111 lab=ms_b}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=Mms5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l113 lab=ms_b}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l114 lab=clk}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Mms6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l117 lab=vdd_lv}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l118 lab=ms_x}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l119 lab=swallow}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l120 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=Mms7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l121 lab=swallow}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l122 lab=ms_x}
C {devices/lab_pin.sym} 1780 630 0 0 {name=l123 lab=ms_c}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 600 0 0 {name=Mms8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 570 0 0 {name=l125 lab=ms_c}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l126 lab=clk}
C {devices/lab_pin.sym} 2040 630 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l129 lab=qm_x}
C {devices/lab_pin.sym} 200 830 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 800 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 460 770 0 0 {name=l131 lab=master_b}
C {devices/lab_pin.sym} 460 830 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 800 0 0 {name=Cw3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 770 0 0 {name=l133 lab=qs_x}
C {devices/lab_pin.sym} 720 830 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 800 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 0 {name=l135 lab=out_b}
C {devices/lab_pin.sym} 980 830 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 800 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1240 770 0 0 {name=l137 lab=mm_x}
C {devices/lab_pin.sym} 1240 830 0 0 {name=l138 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 800 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l139 lab=ms_x}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 800 0 0 {name=Cw7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1760 770 0 0 {name=l141 lab=swallow}
C {devices/lab_pin.sym} 1760 830 0 0 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 800 0 0 {name=Cw8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l143 lab=clk}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=Cw9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 0 {name=l145 lab=out}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 1000 0 0 {name=Cw10 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 460 970 0 0 {name=l147 lab=mod_out}
C {devices/lab_pin.sym} 460 1030 0 0 {name=l148 lab=vss}
