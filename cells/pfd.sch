v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd, tri-state phase detector with 1.2 to 2.5 V input shifters} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=vdd_lv}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=ref_in}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=div_in}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=up}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=upb}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=dn}
C {devices/iopin.sym} -200 20 0 0 {name=p9 lab=dnb}
T {ref input shifter} 0 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 80 0 0 {name=MPUI w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 110 0 0 {name=l1 lab=ref_inb}
C {devices/lab_pin.sym} 60 80 0 0 {name=l2 lab=ref_in}
C {devices/lab_pin.sym} 100 50 0 0 {name=l3 lab=vdd_lv}
C {devices/lab_pin.sym} 100 80 0 0 {name=l4 lab=vdd_lv}
T {complement for the shifter, small to keep the input load low} 120 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MNUI w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 50 0 0 {name=l5 lab=ref_inb}
C {devices/lab_pin.sym} 380 80 0 0 {name=l6 lab=ref_in}
C {devices/lab_pin.sym} 420 110 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 80 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 80 0 0 {name=MNUA w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 50 0 0 {name=l9 lab=ref_a}
C {devices/lab_pin.sym} 700 80 0 0 {name=l10 lab=ref_in}
C {devices/lab_pin.sym} 740 110 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 80 0 0 {name=l12 lab=vss}
T {thick-oxide pull-down driven at 1.2 V, wide to win against the cross pair} 760 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 80 0 0 {name=MNUB w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l13 lab=ref_b}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l14 lab=ref_inb}
C {devices/lab_pin.sym} 1060 110 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1060 80 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 80 0 0 {name=MPUA w=0.4u l=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l17 lab=ref_a}
C {devices/lab_pin.sym} 1340 80 0 0 {name=l18 lab=ref_b}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l19 lab=vdda}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l20 lab=vdda}
T {weak long cross pair lets the rising input flip the shifter quickly} 1400 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 80 0 0 {name=MPUB w=0.4u l=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 110 0 0 {name=l21 lab=ref_b}
C {devices/lab_pin.sym} 1660 80 0 0 {name=l22 lab=ref_a}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 1700 80 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 300 0 0 {name=MPUC w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 330 0 0 {name=l25 lab=ref_clk}
C {devices/lab_pin.sym} 60 300 0 0 {name=l26 lab=ref_a}
C {devices/lab_pin.sym} 100 270 0 0 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 100 300 0 0 {name=l28 lab=vdda}
T {clock rises with the input edge} 120 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MNUC w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=ref_clk}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=ref_a}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
T {ref flip-flop, D tied high} 0 590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 680 0 0 {name=MPUR w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 710 0 0 {name=l33 lab=ref_xm}
C {devices/lab_pin.sym} 60 680 0 0 {name=l34 lab=rst}
C {devices/lab_pin.sym} 100 650 0 0 {name=l35 lab=vdda}
C {devices/lab_pin.sym} 100 680 0 0 {name=l36 lab=vdda}
T {precharge stack, opened by reset} 120 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 680 0 0 {name=MPUK w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 710 0 0 {name=l37 lab=ref_x}
C {devices/lab_pin.sym} 380 680 0 0 {name=l38 lab=ref_clk}
C {devices/lab_pin.sym} 420 650 0 0 {name=l39 lab=ref_xm}
C {devices/lab_pin.sym} 420 680 0 0 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 680 0 0 {name=MNUR w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 650 0 0 {name=l41 lab=ref_x}
C {devices/lab_pin.sym} 700 680 0 0 {name=l42 lab=rst}
C {devices/lab_pin.sym} 740 710 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 740 680 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 680 0 0 {name=MNUK w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 650 0 0 {name=l45 lab=ref_yb}
C {devices/lab_pin.sym} 1020 680 0 0 {name=l46 lab=ref_clk}
C {devices/lab_pin.sym} 1060 710 0 0 {name=l47 lab=ref_ym}
C {devices/lab_pin.sym} 1060 680 0 0 {name=l48 lab=vss}
T {evaluate stack, sets the flop on the clock edge} 1080 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 680 0 0 {name=MNUX w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 650 0 0 {name=l49 lab=ref_ym}
C {devices/lab_pin.sym} 1340 680 0 0 {name=l50 lab=ref_x}
C {devices/lab_pin.sym} 1380 710 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1380 680 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 680 0 0 {name=MPUX w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 710 0 0 {name=l53 lab=ref_yb}
C {devices/lab_pin.sym} 1660 680 0 0 {name=l54 lab=ref_x}
C {devices/lab_pin.sym} 1700 650 0 0 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 1700 680 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 900 0 0 {name=MPUQ w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 930 0 0 {name=l57 lab=ref_q}
C {devices/lab_pin.sym} 60 900 0 0 {name=l58 lab=ref_yb}
C {devices/lab_pin.sym} 100 870 0 0 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 100 900 0 0 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MNUQ w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l61 lab=ref_q}
C {devices/lab_pin.sym} 380 900 0 0 {name=l62 lab=ref_yb}
C {devices/lab_pin.sym} 420 930 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 900 0 0 {name=MPUH w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 930 0 0 {name=l65 lab=ref_yb}
C {devices/lab_pin.sym} 700 900 0 0 {name=l66 lab=ref_q}
C {devices/lab_pin.sym} 740 870 0 0 {name=l67 lab=vdda}
C {devices/lab_pin.sym} 740 900 0 0 {name=l68 lab=vdda}
T {weak keeper holds yb through long up or dn pulses} 760 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 900 0 0 {name=MNUH w=0.3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l69 lab=ref_yb}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l70 lab=ref_q}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l72 lab=vss}
T {ref output drivers} 0 1190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 1280 0 0 {name=MPUO w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1310 0 0 {name=l73 lab=ref_qb}
C {devices/lab_pin.sym} 60 1280 0 0 {name=l74 lab=ref_q}
C {devices/lab_pin.sym} 100 1250 0 0 {name=l75 lab=vdda}
C {devices/lab_pin.sym} 100 1280 0 0 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1280 0 0 {name=MNUO w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l77 lab=ref_qb}
C {devices/lab_pin.sym} 380 1280 0 0 {name=l78 lab=ref_q}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1280 0 0 {name=MNUT w=0.7u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1250 0 0 {name=l81 lab=ref_qt}
C {devices/lab_pin.sym} 700 1280 0 0 {name=l82 lab=vdda}
C {devices/lab_pin.sym} 740 1310 0 0 {name=l83 lab=ref_q}
C {devices/lab_pin.sym} 740 1280 0 0 {name=l84 lab=vss}
T {always-on transmission gate matches the extra inverter of the other path} 760 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1280 0 0 {name=MPUT w=1.8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1310 0 0 {name=l85 lab=ref_q}
C {devices/lab_pin.sym} 1020 1280 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l87 lab=ref_qt}
C {devices/lab_pin.sym} 1060 1280 0 0 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1280 0 0 {name=MPUP w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1310 0 0 {name=l89 lab=up}
C {devices/lab_pin.sym} 1340 1280 0 0 {name=l90 lab=ref_qb}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l91 lab=vdda}
C {devices/lab_pin.sym} 1380 1280 0 0 {name=l92 lab=vdda}
T {drives the pump switch gates, about 30 fF} 1400 1320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1280 0 0 {name=MNUP w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1250 0 0 {name=l93 lab=up}
C {devices/lab_pin.sym} 1660 1280 0 0 {name=l94 lab=ref_qb}
C {devices/lab_pin.sym} 1700 1310 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1700 1280 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 1500 0 0 {name=MPUN w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1530 0 0 {name=l97 lab=upb}
C {devices/lab_pin.sym} 60 1500 0 0 {name=l98 lab=ref_qt}
C {devices/lab_pin.sym} 100 1470 0 0 {name=l99 lab=vdda}
C {devices/lab_pin.sym} 100 1500 0 0 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MNUN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l101 lab=upb}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l102 lab=ref_qt}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l104 lab=vss}
T {ref wire loads} 0 1790 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 80 1880 0 0 {name=CUINB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 1850 0 0 {name=l105 lab=ref_inb}
C {devices/lab_pin.sym} 80 1910 0 0 {name=l106 lab=vss}
T {short internal net, 2 fF} 120 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 1880 0 0 {name=CUA C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 1850 0 0 {name=l107 lab=ref_a}
C {devices/lab_pin.sym} 400 1910 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1880 0 0 {name=CUB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 720 1850 0 0 {name=l109 lab=ref_b}
C {devices/lab_pin.sym} 720 1910 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 1880 0 0 {name=CUCLK C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1040 1850 0 0 {name=l111 lab=ref_clk}
C {devices/lab_pin.sym} 1040 1910 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 1880 0 0 {name=CUXM C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1360 1850 0 0 {name=l113 lab=ref_xm}
C {devices/lab_pin.sym} 1360 1910 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 1880 0 0 {name=CUX C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1680 1850 0 0 {name=l115 lab=ref_x}
C {devices/lab_pin.sym} 1680 1910 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 2100 0 0 {name=CUYM C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 2070 0 0 {name=l117 lab=ref_ym}
C {devices/lab_pin.sym} 80 2130 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2100 0 0 {name=CUYB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l119 lab=ref_yb}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2100 0 0 {name=CUQ C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 720 2070 0 0 {name=l121 lab=ref_q}
C {devices/lab_pin.sym} 720 2130 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2100 0 0 {name=CUQB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1040 2070 0 0 {name=l123 lab=ref_qb}
C {devices/lab_pin.sym} 1040 2130 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 2100 0 0 {name=CUQT C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1360 2070 0 0 {name=l125 lab=ref_qt}
C {devices/lab_pin.sym} 1360 2130 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2100 0 0 {name=CUIN C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1680 2070 0 0 {name=l127 lab=ref_in}
C {devices/lab_pin.sym} 1680 2130 0 0 {name=l128 lab=vss}
T {input pin net, 5 fF} 1720 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 80 2320 0 0 {name=CUOUT C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 2290 0 0 {name=l129 lab=up}
C {devices/lab_pin.sym} 80 2350 0 0 {name=l130 lab=vss}
T {output pin net, 5 fF} 120 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 2320 0 0 {name=CUOUTB C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 2290 0 0 {name=l131 lab=upb}
C {devices/lab_pin.sym} 400 2350 0 0 {name=l132 lab=vss}
T {div input shifter} 0 2610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2700 0 0 {name=MPDI w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 2730 0 0 {name=l133 lab=div_inb}
C {devices/lab_pin.sym} 60 2700 0 0 {name=l134 lab=div_in}
C {devices/lab_pin.sym} 100 2670 0 0 {name=l135 lab=vdd_lv}
C {devices/lab_pin.sym} 100 2700 0 0 {name=l136 lab=vdd_lv}
T {complement for the shifter, small to keep the input load low} 120 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MNDI w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 0 {name=l137 lab=div_inb}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l138 lab=div_in}
C {devices/lab_pin.sym} 420 2730 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 420 2700 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2700 0 0 {name=MNDA w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 2670 0 0 {name=l141 lab=div_a}
C {devices/lab_pin.sym} 700 2700 0 0 {name=l142 lab=div_in}
C {devices/lab_pin.sym} 740 2730 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 740 2700 0 0 {name=l144 lab=vss}
T {thick-oxide pull-down driven at 1.2 V, wide to win against the cross pair} 760 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2700 0 0 {name=MNDB w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 2670 0 0 {name=l145 lab=div_b}
C {devices/lab_pin.sym} 1020 2700 0 0 {name=l146 lab=div_inb}
C {devices/lab_pin.sym} 1060 2730 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1060 2700 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 2700 0 0 {name=MPDA w=0.4u l=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 2730 0 0 {name=l149 lab=div_a}
C {devices/lab_pin.sym} 1340 2700 0 0 {name=l150 lab=div_b}
C {devices/lab_pin.sym} 1380 2670 0 0 {name=l151 lab=vdda}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l152 lab=vdda}
T {weak long cross pair lets the rising input flip the shifter quickly} 1400 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2700 0 0 {name=MPDB w=0.4u l=0.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2730 0 0 {name=l153 lab=div_b}
C {devices/lab_pin.sym} 1660 2700 0 0 {name=l154 lab=div_a}
C {devices/lab_pin.sym} 1700 2670 0 0 {name=l155 lab=vdda}
C {devices/lab_pin.sym} 1700 2700 0 0 {name=l156 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 2920 0 0 {name=MPDC w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 2950 0 0 {name=l157 lab=div_clk}
C {devices/lab_pin.sym} 60 2920 0 0 {name=l158 lab=div_a}
C {devices/lab_pin.sym} 100 2890 0 0 {name=l159 lab=vdda}
C {devices/lab_pin.sym} 100 2920 0 0 {name=l160 lab=vdda}
T {clock rises with the input edge} 120 2960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2920 0 0 {name=MNDC w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2890 0 0 {name=l161 lab=div_clk}
C {devices/lab_pin.sym} 380 2920 0 0 {name=l162 lab=div_a}
C {devices/lab_pin.sym} 420 2950 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 420 2920 0 0 {name=l164 lab=vss}
T {div flip-flop, D tied high} 0 3210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 3300 0 0 {name=MPDR w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 3330 0 0 {name=l165 lab=div_xm}
C {devices/lab_pin.sym} 60 3300 0 0 {name=l166 lab=rst}
C {devices/lab_pin.sym} 100 3270 0 0 {name=l167 lab=vdda}
C {devices/lab_pin.sym} 100 3300 0 0 {name=l168 lab=vdda}
T {precharge stack, opened by reset} 120 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3300 0 0 {name=MPDK w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3330 0 0 {name=l169 lab=div_x}
C {devices/lab_pin.sym} 380 3300 0 0 {name=l170 lab=div_clk}
C {devices/lab_pin.sym} 420 3270 0 0 {name=l171 lab=div_xm}
C {devices/lab_pin.sym} 420 3300 0 0 {name=l172 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3300 0 0 {name=MNDR w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 3270 0 0 {name=l173 lab=div_x}
C {devices/lab_pin.sym} 700 3300 0 0 {name=l174 lab=rst}
C {devices/lab_pin.sym} 740 3330 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 740 3300 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3300 0 0 {name=MNDK w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 3270 0 0 {name=l177 lab=div_yb}
C {devices/lab_pin.sym} 1020 3300 0 0 {name=l178 lab=div_clk}
C {devices/lab_pin.sym} 1060 3330 0 0 {name=l179 lab=div_ym}
C {devices/lab_pin.sym} 1060 3300 0 0 {name=l180 lab=vss}
T {evaluate stack, sets the flop on the clock edge} 1080 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 3300 0 0 {name=MNDX w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 3270 0 0 {name=l181 lab=div_ym}
C {devices/lab_pin.sym} 1340 3300 0 0 {name=l182 lab=div_x}
C {devices/lab_pin.sym} 1380 3330 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1380 3300 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3300 0 0 {name=MPDX w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 3330 0 0 {name=l185 lab=div_yb}
C {devices/lab_pin.sym} 1660 3300 0 0 {name=l186 lab=div_x}
C {devices/lab_pin.sym} 1700 3270 0 0 {name=l187 lab=vdda}
C {devices/lab_pin.sym} 1700 3300 0 0 {name=l188 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 3520 0 0 {name=MPDQ w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 3550 0 0 {name=l189 lab=div_q}
C {devices/lab_pin.sym} 60 3520 0 0 {name=l190 lab=div_yb}
C {devices/lab_pin.sym} 100 3490 0 0 {name=l191 lab=vdda}
C {devices/lab_pin.sym} 100 3520 0 0 {name=l192 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3520 0 0 {name=MNDQ w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3490 0 0 {name=l193 lab=div_q}
C {devices/lab_pin.sym} 380 3520 0 0 {name=l194 lab=div_yb}
C {devices/lab_pin.sym} 420 3550 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 420 3520 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 3520 0 0 {name=MPDH w=0.3u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 3550 0 0 {name=l197 lab=div_yb}
C {devices/lab_pin.sym} 700 3520 0 0 {name=l198 lab=div_q}
C {devices/lab_pin.sym} 740 3490 0 0 {name=l199 lab=vdda}
C {devices/lab_pin.sym} 740 3520 0 0 {name=l200 lab=vdda}
T {weak keeper holds yb through long up or dn pulses} 760 3560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3520 0 0 {name=MNDH w=0.3u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 3490 0 0 {name=l201 lab=div_yb}
C {devices/lab_pin.sym} 1020 3520 0 0 {name=l202 lab=div_q}
C {devices/lab_pin.sym} 1060 3550 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1060 3520 0 0 {name=l204 lab=vss}
T {div output drivers} 0 3810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 3900 0 0 {name=MPDO w=2.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 3930 0 0 {name=l205 lab=div_qb}
C {devices/lab_pin.sym} 60 3900 0 0 {name=l206 lab=div_q}
C {devices/lab_pin.sym} 100 3870 0 0 {name=l207 lab=vdda}
C {devices/lab_pin.sym} 100 3900 0 0 {name=l208 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3900 0 0 {name=MNDO w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3870 0 0 {name=l209 lab=div_qb}
C {devices/lab_pin.sym} 380 3900 0 0 {name=l210 lab=div_q}
C {devices/lab_pin.sym} 420 3930 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 420 3900 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 3900 0 0 {name=MNDT w=0.7u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 3870 0 0 {name=l213 lab=div_qt}
C {devices/lab_pin.sym} 700 3900 0 0 {name=l214 lab=vdda}
C {devices/lab_pin.sym} 740 3930 0 0 {name=l215 lab=div_q}
C {devices/lab_pin.sym} 740 3900 0 0 {name=l216 lab=vss}
T {always-on transmission gate matches the extra inverter of the other path} 760 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 3900 0 0 {name=MPDT w=1.8u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 3930 0 0 {name=l217 lab=div_q}
C {devices/lab_pin.sym} 1020 3900 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 1060 3870 0 0 {name=l219 lab=div_qt}
C {devices/lab_pin.sym} 1060 3900 0 0 {name=l220 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 3900 0 0 {name=MPDP w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 3930 0 0 {name=l221 lab=dn}
C {devices/lab_pin.sym} 1340 3900 0 0 {name=l222 lab=div_qb}
C {devices/lab_pin.sym} 1380 3870 0 0 {name=l223 lab=vdda}
C {devices/lab_pin.sym} 1380 3900 0 0 {name=l224 lab=vdda}
T {drives the pump switch gates, about 30 fF} 1400 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3900 0 0 {name=MNDP w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 3870 0 0 {name=l225 lab=dn}
C {devices/lab_pin.sym} 1660 3900 0 0 {name=l226 lab=div_qb}
C {devices/lab_pin.sym} 1700 3930 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1700 3900 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 4120 0 0 {name=MPDN w=5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 4150 0 0 {name=l229 lab=dnb}
C {devices/lab_pin.sym} 60 4120 0 0 {name=l230 lab=div_qt}
C {devices/lab_pin.sym} 100 4090 0 0 {name=l231 lab=vdda}
C {devices/lab_pin.sym} 100 4120 0 0 {name=l232 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 4120 0 0 {name=MNDN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4090 0 0 {name=l233 lab=dnb}
C {devices/lab_pin.sym} 380 4120 0 0 {name=l234 lab=div_qt}
C {devices/lab_pin.sym} 420 4150 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 420 4120 0 0 {name=l236 lab=vss}
T {div wire loads} 0 4410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 80 4500 0 0 {name=CDINB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 4470 0 0 {name=l237 lab=div_inb}
C {devices/lab_pin.sym} 80 4530 0 0 {name=l238 lab=vss}
T {short internal net, 2 fF} 120 4540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 4500 0 0 {name=CDA C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 4470 0 0 {name=l239 lab=div_a}
C {devices/lab_pin.sym} 400 4530 0 0 {name=l240 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 4500 0 0 {name=CDB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 720 4470 0 0 {name=l241 lab=div_b}
C {devices/lab_pin.sym} 720 4530 0 0 {name=l242 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 4500 0 0 {name=CDCLK C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1040 4470 0 0 {name=l243 lab=div_clk}
C {devices/lab_pin.sym} 1040 4530 0 0 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 4500 0 0 {name=CDXM C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1360 4470 0 0 {name=l245 lab=div_xm}
C {devices/lab_pin.sym} 1360 4530 0 0 {name=l246 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 4500 0 0 {name=CDX C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1680 4470 0 0 {name=l247 lab=div_x}
C {devices/lab_pin.sym} 1680 4530 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 4720 0 0 {name=CDYM C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 4690 0 0 {name=l249 lab=div_ym}
C {devices/lab_pin.sym} 80 4750 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 4720 0 0 {name=CDYB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 4690 0 0 {name=l251 lab=div_yb}
C {devices/lab_pin.sym} 400 4750 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 4720 0 0 {name=CDQ C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 720 4690 0 0 {name=l253 lab=div_q}
C {devices/lab_pin.sym} 720 4750 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 4720 0 0 {name=CDQB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1040 4690 0 0 {name=l255 lab=div_qb}
C {devices/lab_pin.sym} 1040 4750 0 0 {name=l256 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 4720 0 0 {name=CDQT C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1360 4690 0 0 {name=l257 lab=div_qt}
C {devices/lab_pin.sym} 1360 4750 0 0 {name=l258 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 4720 0 0 {name=CDIN C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1680 4690 0 0 {name=l259 lab=div_in}
C {devices/lab_pin.sym} 1680 4750 0 0 {name=l260 lab=vss}
T {input pin net, 5 fF} 1720 4760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 80 4940 0 0 {name=CDOUT C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 4910 0 0 {name=l261 lab=dn}
C {devices/lab_pin.sym} 80 4970 0 0 {name=l262 lab=vss}
T {output pin net, 5 fF} 120 4980 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 4940 0 0 {name=CDOUTB C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 4910 0 0 {name=l263 lab=dnb}
C {devices/lab_pin.sym} 400 4970 0 0 {name=l264 lab=vss}
T {reset, NOR of both flop nodes with delay} 0 5230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 5320 0 0 {name=MPRA w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 5350 0 0 {name=l265 lab=rst_m}
C {devices/lab_pin.sym} 60 5320 0 0 {name=l266 lab=ref_yb}
C {devices/lab_pin.sym} 100 5290 0 0 {name=l267 lab=vdda}
C {devices/lab_pin.sym} 100 5320 0 0 {name=l268 lab=vdda}
T {NOR of both yb nodes, its width sets the reset delay} 120 5360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 5320 0 0 {name=MPRB w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 5350 0 0 {name=l269 lab=rst}
C {devices/lab_pin.sym} 380 5320 0 0 {name=l270 lab=div_yb}
C {devices/lab_pin.sym} 420 5290 0 0 {name=l271 lab=rst_m}
C {devices/lab_pin.sym} 420 5320 0 0 {name=l272 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 5320 0 0 {name=MPRC w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 5350 0 0 {name=l273 lab=rst_k}
C {devices/lab_pin.sym} 700 5320 0 0 {name=l274 lab=div_yb}
C {devices/lab_pin.sym} 740 5290 0 0 {name=l275 lab=vdda}
C {devices/lab_pin.sym} 740 5320 0 0 {name=l276 lab=vdda}
T {second stack in swapped order balances the up and dn loads} 760 5360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 5320 0 0 {name=MPRD w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 5350 0 0 {name=l277 lab=rst}
C {devices/lab_pin.sym} 1020 5320 0 0 {name=l278 lab=ref_yb}
C {devices/lab_pin.sym} 1060 5290 0 0 {name=l279 lab=rst_k}
C {devices/lab_pin.sym} 1060 5320 0 0 {name=l280 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 5320 0 0 {name=MNRA w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 5290 0 0 {name=l281 lab=rst}
C {devices/lab_pin.sym} 1340 5320 0 0 {name=l282 lab=ref_yb}
C {devices/lab_pin.sym} 1380 5350 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 1380 5320 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5320 0 0 {name=MNRB w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 5290 0 0 {name=l285 lab=rst}
C {devices/lab_pin.sym} 1660 5320 0 0 {name=l286 lab=div_yb}
C {devices/lab_pin.sym} 1700 5350 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1700 5320 0 0 {name=l288 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 5540 0 0 {name=CRSTM C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 5510 0 0 {name=l289 lab=rst_m}
C {devices/lab_pin.sym} 80 5570 0 0 {name=l290 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 5540 0 0 {name=CRSTK C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 5510 0 0 {name=l291 lab=rst_k}
C {devices/lab_pin.sym} 400 5570 0 0 {name=l292 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 5540 0 0 {name=CRST C=10f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 720 5510 0 0 {name=l293 lab=rst}
C {devices/lab_pin.sym} 720 5570 0 0 {name=l294 lab=vss}
T {reset spans both flops, 10 fF} 760 5580 0 0 0.15 0.15 {}
