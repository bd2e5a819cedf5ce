v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd, tri-state detector on 1.2 V core logic} -200 -400 0 0 0.4 0.4 {}
T {Devices carry the kit's junction areas (as=0 lets the model compute them from w and ng).} -200 -360 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=vdd_lv}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=ref_in}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=div_in}
C {devices/iopin.sym} -200 -100 0 0 {name=p6 lab=cp_en}
C {devices/iopin.sym} -200 -60 0 0 {name=p7 lab=up}
C {devices/iopin.sym} -200 -20 0 0 {name=p8 lab=upb}
C {devices/iopin.sym} -200 20 0 0 {name=p9 lab=dn}
C {devices/iopin.sym} -200 60 0 0 {name=p10 lab=dnb}
T {ref flip-flop, arm stage} 0 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 200 0 0 {name=MPUA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 170 0 0 {name=l0 lab=vdd_lv}
C {devices/lab_pin.sym} 100 230 0 0 {name=l1 lab=ref_xp}
C {devices/lab_pin.sym} 60 200 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} 100 200 0 0 {name=l3 lab=vdd_lv}
T {two in series, twice the unit width} 120 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPUC w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l4 lab=ref_xp}
C {devices/lab_pin.sym} 420 230 0 0 {name=l5 lab=ref_x}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=ref_in}
C {devices/lab_pin.sym} 420 200 0 0 {name=l7 lab=vdd_lv}
T {arms while the clock is low} 440 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MPUK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l8 lab=ref_xp}
C {devices/lab_pin.sym} 740 230 0 0 {name=l9 lab=ref_x}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=ref_xb}
C {devices/lab_pin.sym} 740 200 0 0 {name=l11 lab=vdd_lv}
T {holds x high through a long clock high} 760 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MNUR w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l12 lab=ref_x}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l14 lab=rst}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l15 lab=vss}
T {disarms on reset} 1080 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 200 0 0 {name=MNUC w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 170 0 0 {name=l16 lab=ref_x}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l17 lab=ref_xn}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l18 lab=ref_in}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l19 lab=vss}
T {holds x low until the clock falls} 1400 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MNUK w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l20 lab=ref_xn}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l22 lab=ref_xb}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 420 0 0 {name=MPUI w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 390 0 0 {name=l24 lab=vdd_lv}
C {devices/lab_pin.sym} 100 450 0 0 {name=l25 lab=ref_xb}
C {devices/lab_pin.sym} 60 420 0 0 {name=l26 lab=ref_x}
C {devices/lab_pin.sym} 100 420 0 0 {name=l27 lab=vdd_lv}
T {feedback inverter, minimum size} 120 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MNUI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 390 0 0 {name=l28 lab=ref_xb}
C {devices/lab_pin.sym} 420 450 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 380 420 0 0 {name=l30 lab=ref_x}
C {devices/lab_pin.sym} 420 420 0 0 {name=l31 lab=vss}
T {ref flip-flop, set stage and output} 0 710 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 800 0 0 {name=MNUX w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 770 0 0 {name=l32 lab=ref_yb}
C {devices/lab_pin.sym} 100 830 0 0 {name=l33 lab=ref_yn}
C {devices/lab_pin.sym} 60 800 0 0 {name=l34 lab=ref_x}
C {devices/lab_pin.sym} 100 800 0 0 {name=l35 lab=vss}
T {set path, stacked so twice the unit} 120 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNUY w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l36 lab=ref_yn}
C {devices/lab_pin.sym} 420 830 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l38 lab=ref_in}
C {devices/lab_pin.sym} 420 800 0 0 {name=l39 lab=vss}
T {clock edge sets the flop} 440 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MNUH w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 0 {name=l40 lab=ref_yn}
C {devices/lab_pin.sym} 740 830 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 700 800 0 0 {name=l42 lab=ref_q}
C {devices/lab_pin.sym} 740 800 0 0 {name=l43 lab=vss}
T {keeps yb low after the clock falls} 760 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MPUX w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l44 lab=vdd_lv}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l45 lab=ref_yb}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l46 lab=ref_x}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l47 lab=vdd_lv}
T {clears the flop, wide as yb also drives the shifter} 1080 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 800 0 0 {name=MPUY w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 770 0 0 {name=l48 lab=vdd_lv}
C {devices/lab_pin.sym} 1380 830 0 0 {name=l49 lab=ref_yp}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l50 lab=ref_in}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l51 lab=vdd_lv}
T {static hold of yb high} 1400 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 800 0 0 {name=MPUH w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l52 lab=ref_yp}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l53 lab=ref_yb}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l54 lab=ref_q}
C {devices/lab_pin.sym} 1700 800 0 0 {name=l55 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1020 0 0 {name=MPUQ w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 990 0 0 {name=l56 lab=vdd_lv}
C {devices/lab_pin.sym} 100 1050 0 0 {name=l57 lab=ref_q}
C {devices/lab_pin.sym} 60 1020 0 0 {name=l58 lab=ref_yb}
C {devices/lab_pin.sym} 100 1020 0 0 {name=l59 lab=vdd_lv}
T {drives the 12u shifter gate, about 30 fF} 120 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1020 0 0 {name=MNUQ w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 990 0 0 {name=l60 lab=ref_q}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 380 1020 0 0 {name=l62 lab=ref_yb}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l63 lab=vss}
T {ref level shifter to 2.5 V} 0 1310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 1400 0 0 {name=MNUSA w=12u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1370 0 0 {name=l64 lab=ref_sa}
C {devices/lab_pin.sym} 100 1430 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 60 1400 0 0 {name=l66 lab=ref_q}
C {devices/lab_pin.sym} 100 1400 0 0 {name=l67 lab=vss}
T {wide, only 1.14 V of gate drive at the slow corner, loaded by about 50 fF} 120 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=MNUSB w=12u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l68 lab=ref_sb}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l70 lab=ref_yb}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1400 0 0 {name=MPUWA w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l72 lab=vdda}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l73 lab=ref_sap}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l74 lab=ref_q}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l75 lab=vdda}
T {1.2 V gate leaves it weak while its pull-down fights} 760 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1400 0 0 {name=MPUSA w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1370 0 0 {name=l76 lab=ref_sap}
C {devices/lab_pin.sym} 1060 1430 0 0 {name=l77 lab=ref_sa}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l78 lab=ref_sb}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l79 lab=vdda}
T {cross pair, stacked so twice the unit} 1080 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1400 0 0 {name=MPUWB w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1370 0 0 {name=l80 lab=vdda}
C {devices/lab_pin.sym} 1380 1430 0 0 {name=l81 lab=ref_sbp}
C {devices/lab_pin.sym} 1340 1400 0 0 {name=l82 lab=ref_yb}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l83 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1400 0 0 {name=MPUSB w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1370 0 0 {name=l84 lab=ref_sbp}
C {devices/lab_pin.sym} 1700 1430 0 0 {name=l85 lab=ref_sb}
C {devices/lab_pin.sym} 1660 1400 0 0 {name=l86 lab=ref_sa}
C {devices/lab_pin.sym} 1700 1400 0 0 {name=l87 lab=vdda}
T {ref pump gate drivers} 0 1690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 1780 0 0 {name=MPU0 w=6u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1750 0 0 {name=l88 lab=vdda}
C {devices/lab_pin.sym} 100 1810 0 0 {name=l89 lab=ref_s0}
C {devices/lab_pin.sym} 60 1780 0 0 {name=l90 lab=ref_sb}
C {devices/lab_pin.sym} 100 1780 0 0 {name=l91 lab=vdda}
T {drives both branches, about 40 fF} 120 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1780 0 0 {name=MNU0 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1750 0 0 {name=l92 lab=ref_s0}
C {devices/lab_pin.sym} 420 1810 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 380 1780 0 0 {name=l94 lab=ref_sb}
C {devices/lab_pin.sym} 420 1780 0 0 {name=l95 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1780 0 0 {name=MPU9 w=6u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1750 0 0 {name=l96 lab=vdda}
C {devices/lab_pin.sym} 740 1810 0 0 {name=l97 lab=ref_sd}
C {devices/lab_pin.sym} 700 1780 0 0 {name=l98 lab=ref_sa}
C {devices/lab_pin.sym} 740 1780 0 0 {name=l99 lab=vdda}
T {dummy, loads the other shifter node alike} 760 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1780 0 0 {name=MNU9 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1750 0 0 {name=l100 lab=ref_sd}
C {devices/lab_pin.sym} 1060 1810 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1020 1780 0 0 {name=l102 lab=ref_sa}
C {devices/lab_pin.sym} 1060 1780 0 0 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1780 0 0 {name=MNUT w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1750 0 0 {name=l104 lab=ref_t}
C {devices/lab_pin.sym} 1380 1810 0 0 {name=l105 lab=ref_s0}
C {devices/lab_pin.sym} 1340 1780 0 0 {name=l106 lab=vdda}
C {devices/lab_pin.sym} 1380 1780 0 0 {name=l107 lab=vss}
T {always-on gate matches the complement's inverter delay} 1400 1820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1780 0 0 {name=MPUT w=6u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1750 0 0 {name=l108 lab=ref_s0}
C {devices/lab_pin.sym} 1700 1810 0 0 {name=l109 lab=ref_t}
C {devices/lab_pin.sym} 1660 1780 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1700 1780 0 0 {name=l111 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 2000 0 0 {name=MPU2 w=8u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1970 0 0 {name=l112 lab=vdda}
C {devices/lab_pin.sym} 100 2030 0 0 {name=l113 lab=up}
C {devices/lab_pin.sym} 60 2000 0 0 {name=l114 lab=ref_t}
C {devices/lab_pin.sym} 100 2000 0 0 {name=l115 lab=vdda}
T {drives the pump switch gate, about 55 fF with wiring} 120 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2000 0 0 {name=MNU2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l116 lab=up}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l118 lab=ref_t}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l119 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2000 0 0 {name=MPU1 w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1970 0 0 {name=l120 lab=vdda}
C {devices/lab_pin.sym} 740 2030 0 0 {name=l121 lab=ref_o1}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l122 lab=ref_s0}
C {devices/lab_pin.sym} 740 2000 0 0 {name=l123 lab=vdda}
T {complement predriver, fanout of three} 760 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2000 0 0 {name=MNU1 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1970 0 0 {name=l124 lab=ref_o1}
C {devices/lab_pin.sym} 1060 2030 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l126 lab=ref_s0}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=l127 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 2000 0 0 {name=MPU3 w=8u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1970 0 0 {name=l128 lab=vdda}
C {devices/lab_pin.sym} 1380 2030 0 0 {name=l129 lab=upb}
C {devices/lab_pin.sym} 1340 2000 0 0 {name=l130 lab=ref_o1}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l131 lab=vdda}
T {complement output, same as the true one} 1400 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2000 0 0 {name=MNU3 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1970 0 0 {name=l132 lab=upb}
C {devices/lab_pin.sym} 1700 2030 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1660 2000 0 0 {name=l134 lab=ref_o1}
C {devices/lab_pin.sym} 1700 2000 0 0 {name=l135 lab=vss}
T {ref wire loads} 0 2290 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 80 2380 0 0 {name=CUXP C=1f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 2350 0 0 {name=l136 lab=ref_xp}
C {devices/lab_pin.sym} 80 2410 0 0 {name=l137 lab=vss}
T {internal node, 1 to 2 fF} 120 2420 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 2380 0 0 {name=CUX C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 2350 0 0 {name=l138 lab=ref_x}
C {devices/lab_pin.sym} 400 2410 0 0 {name=l139 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2380 0 0 {name=CUXN C=1f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 720 2350 0 0 {name=l140 lab=ref_xn}
C {devices/lab_pin.sym} 720 2410 0 0 {name=l141 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2380 0 0 {name=CUXB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1040 2350 0 0 {name=l142 lab=ref_xb}
C {devices/lab_pin.sym} 1040 2410 0 0 {name=l143 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 2380 0 0 {name=CUYB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1360 2350 0 0 {name=l144 lab=ref_yb}
C {devices/lab_pin.sym} 1360 2410 0 0 {name=l145 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2380 0 0 {name=CUYN C=1f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1680 2350 0 0 {name=l146 lab=ref_yn}
C {devices/lab_pin.sym} 1680 2410 0 0 {name=l147 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 2600 0 0 {name=CUYP C=1f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 2570 0 0 {name=l148 lab=ref_yp}
C {devices/lab_pin.sym} 80 2630 0 0 {name=l149 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2600 0 0 {name=CUQ C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 2570 0 0 {name=l150 lab=ref_q}
C {devices/lab_pin.sym} 400 2630 0 0 {name=l151 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2600 0 0 {name=CUSA C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 720 2570 0 0 {name=l152 lab=ref_sa}
C {devices/lab_pin.sym} 720 2630 0 0 {name=l153 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2600 0 0 {name=CUSB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1040 2570 0 0 {name=l154 lab=ref_sb}
C {devices/lab_pin.sym} 1040 2630 0 0 {name=l155 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 2600 0 0 {name=CUSAP C=1f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1360 2570 0 0 {name=l156 lab=ref_sap}
C {devices/lab_pin.sym} 1360 2630 0 0 {name=l157 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2600 0 0 {name=CUSBP C=1f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1680 2570 0 0 {name=l158 lab=ref_sbp}
C {devices/lab_pin.sym} 1680 2630 0 0 {name=l159 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 2820 0 0 {name=CUS0 C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 2790 0 0 {name=l160 lab=ref_s0}
C {devices/lab_pin.sym} 80 2850 0 0 {name=l161 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2820 0 0 {name=CUSD C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 2790 0 0 {name=l162 lab=ref_sd}
C {devices/lab_pin.sym} 400 2850 0 0 {name=l163 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2820 0 0 {name=CUO1 C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 720 2790 0 0 {name=l164 lab=ref_o1}
C {devices/lab_pin.sym} 720 2850 0 0 {name=l165 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2820 0 0 {name=CUT C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1040 2790 0 0 {name=l166 lab=ref_t}
C {devices/lab_pin.sym} 1040 2850 0 0 {name=l167 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 2820 0 0 {name=CUIN C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1360 2790 0 0 {name=l168 lab=ref_in}
C {devices/lab_pin.sym} 1360 2850 0 0 {name=l169 lab=vss}
T {input pin net, 5 fF} 1400 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2820 0 0 {name=CUOUT C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1680 2790 0 0 {name=l170 lab=up}
C {devices/lab_pin.sym} 1680 2850 0 0 {name=l171 lab=vss}
T {output pin net to the pump, 5 fF} 1720 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 80 3040 0 0 {name=CUOUTB C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 3010 0 0 {name=l172 lab=upb}
C {devices/lab_pin.sym} 80 3070 0 0 {name=l173 lab=vss}
T {div flip-flop, arm stage} 0 3330 0 0 0.3 0.3 {}
T {sized as the ref side} 0 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 3420 0 0 {name=MPDA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 3390 0 0 {name=l174 lab=vdd_lv}
C {devices/lab_pin.sym} 100 3450 0 0 {name=l175 lab=div_xp}
C {devices/lab_pin.sym} 60 3420 0 0 {name=l176 lab=rst}
C {devices/lab_pin.sym} 100 3420 0 0 {name=l177 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3420 0 0 {name=MPDC w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3390 0 0 {name=l178 lab=div_xp}
C {devices/lab_pin.sym} 420 3450 0 0 {name=l179 lab=div_x}
C {devices/lab_pin.sym} 380 3420 0 0 {name=l180 lab=div_in}
C {devices/lab_pin.sym} 420 3420 0 0 {name=l181 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3420 0 0 {name=MPDK w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 3390 0 0 {name=l182 lab=div_xp}
C {devices/lab_pin.sym} 740 3450 0 0 {name=l183 lab=div_x}
C {devices/lab_pin.sym} 700 3420 0 0 {name=l184 lab=div_xb}
C {devices/lab_pin.sym} 740 3420 0 0 {name=l185 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3420 0 0 {name=MNDR w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 3390 0 0 {name=l186 lab=div_x}
C {devices/lab_pin.sym} 1060 3450 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1020 3420 0 0 {name=l188 lab=rst}
C {devices/lab_pin.sym} 1060 3420 0 0 {name=l189 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 3420 0 0 {name=MNDC w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 3390 0 0 {name=l190 lab=div_x}
C {devices/lab_pin.sym} 1380 3450 0 0 {name=l191 lab=div_xn}
C {devices/lab_pin.sym} 1340 3420 0 0 {name=l192 lab=div_in}
C {devices/lab_pin.sym} 1380 3420 0 0 {name=l193 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3420 0 0 {name=MNDK w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 3390 0 0 {name=l194 lab=div_xn}
C {devices/lab_pin.sym} 1700 3450 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1660 3420 0 0 {name=l196 lab=div_xb}
C {devices/lab_pin.sym} 1700 3420 0 0 {name=l197 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 3640 0 0 {name=MPDI w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 3610 0 0 {name=l198 lab=vdd_lv}
C {devices/lab_pin.sym} 100 3670 0 0 {name=l199 lab=div_xb}
C {devices/lab_pin.sym} 60 3640 0 0 {name=l200 lab=div_x}
C {devices/lab_pin.sym} 100 3640 0 0 {name=l201 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3640 0 0 {name=MNDI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3610 0 0 {name=l202 lab=div_xb}
C {devices/lab_pin.sym} 420 3670 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 380 3640 0 0 {name=l204 lab=div_x}
C {devices/lab_pin.sym} 420 3640 0 0 {name=l205 lab=vss}
T {div flip-flop, set stage and output} 0 3930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 4020 0 0 {name=MNDX w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 3990 0 0 {name=l206 lab=div_yb}
C {devices/lab_pin.sym} 100 4050 0 0 {name=l207 lab=div_yn}
C {devices/lab_pin.sym} 60 4020 0 0 {name=l208 lab=div_x}
C {devices/lab_pin.sym} 100 4020 0 0 {name=l209 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4020 0 0 {name=MNDY w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3990 0 0 {name=l210 lab=div_yn}
C {devices/lab_pin.sym} 420 4050 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 380 4020 0 0 {name=l212 lab=div_in}
C {devices/lab_pin.sym} 420 4020 0 0 {name=l213 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4020 0 0 {name=MNDH w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 3990 0 0 {name=l214 lab=div_yn}
C {devices/lab_pin.sym} 740 4050 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 700 4020 0 0 {name=l216 lab=div_q}
C {devices/lab_pin.sym} 740 4020 0 0 {name=l217 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 4020 0 0 {name=MPDX w=5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 3990 0 0 {name=l218 lab=vdd_lv}
C {devices/lab_pin.sym} 1060 4050 0 0 {name=l219 lab=div_yb}
C {devices/lab_pin.sym} 1020 4020 0 0 {name=l220 lab=div_x}
C {devices/lab_pin.sym} 1060 4020 0 0 {name=l221 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 4020 0 0 {name=MPDY w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 3990 0 0 {name=l222 lab=vdd_lv}
C {devices/lab_pin.sym} 1380 4050 0 0 {name=l223 lab=div_yp}
C {devices/lab_pin.sym} 1340 4020 0 0 {name=l224 lab=div_in}
C {devices/lab_pin.sym} 1380 4020 0 0 {name=l225 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 4020 0 0 {name=MPDH w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 3990 0 0 {name=l226 lab=div_yp}
C {devices/lab_pin.sym} 1700 4050 0 0 {name=l227 lab=div_yb}
C {devices/lab_pin.sym} 1660 4020 0 0 {name=l228 lab=div_q}
C {devices/lab_pin.sym} 1700 4020 0 0 {name=l229 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 4240 0 0 {name=MPDQ w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 4210 0 0 {name=l230 lab=vdd_lv}
C {devices/lab_pin.sym} 100 4270 0 0 {name=l231 lab=div_q}
C {devices/lab_pin.sym} 60 4240 0 0 {name=l232 lab=div_yb}
C {devices/lab_pin.sym} 100 4240 0 0 {name=l233 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4240 0 0 {name=MNDQ w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4210 0 0 {name=l234 lab=div_q}
C {devices/lab_pin.sym} 420 4270 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 380 4240 0 0 {name=l236 lab=div_yb}
C {devices/lab_pin.sym} 420 4240 0 0 {name=l237 lab=vss}
T {div level shifter to 2.5 V} 0 4530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 4620 0 0 {name=MNDSA w=12u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 4590 0 0 {name=l238 lab=div_sa}
C {devices/lab_pin.sym} 100 4650 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 60 4620 0 0 {name=l240 lab=div_q}
C {devices/lab_pin.sym} 100 4620 0 0 {name=l241 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 4620 0 0 {name=MNDSB w=12u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4590 0 0 {name=l242 lab=div_sb}
C {devices/lab_pin.sym} 420 4650 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 380 4620 0 0 {name=l244 lab=div_yb}
C {devices/lab_pin.sym} 420 4620 0 0 {name=l245 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 4620 0 0 {name=MPDWA w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 4590 0 0 {name=l246 lab=vdda}
C {devices/lab_pin.sym} 740 4650 0 0 {name=l247 lab=div_sap}
C {devices/lab_pin.sym} 700 4620 0 0 {name=l248 lab=div_q}
C {devices/lab_pin.sym} 740 4620 0 0 {name=l249 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 4620 0 0 {name=MPDSA w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 4590 0 0 {name=l250 lab=div_sap}
C {devices/lab_pin.sym} 1060 4650 0 0 {name=l251 lab=div_sa}
C {devices/lab_pin.sym} 1020 4620 0 0 {name=l252 lab=div_sb}
C {devices/lab_pin.sym} 1060 4620 0 0 {name=l253 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 4620 0 0 {name=MPDWB w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 4590 0 0 {name=l254 lab=vdda}
C {devices/lab_pin.sym} 1380 4650 0 0 {name=l255 lab=div_sbp}
C {devices/lab_pin.sym} 1340 4620 0 0 {name=l256 lab=div_yb}
C {devices/lab_pin.sym} 1380 4620 0 0 {name=l257 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4620 0 0 {name=MPDSB w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 4590 0 0 {name=l258 lab=div_sbp}
C {devices/lab_pin.sym} 1700 4650 0 0 {name=l259 lab=div_sb}
C {devices/lab_pin.sym} 1660 4620 0 0 {name=l260 lab=div_sa}
C {devices/lab_pin.sym} 1700 4620 0 0 {name=l261 lab=vdda}
T {div pump gate drivers} 0 4910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 5000 0 0 {name=MPD0 w=6u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 4970 0 0 {name=l262 lab=vdda}
C {devices/lab_pin.sym} 100 5030 0 0 {name=l263 lab=div_s0}
C {devices/lab_pin.sym} 60 5000 0 0 {name=l264 lab=div_sb}
C {devices/lab_pin.sym} 100 5000 0 0 {name=l265 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 5000 0 0 {name=MND0 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4970 0 0 {name=l266 lab=div_s0}
C {devices/lab_pin.sym} 420 5030 0 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 380 5000 0 0 {name=l268 lab=div_sb}
C {devices/lab_pin.sym} 420 5000 0 0 {name=l269 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 5000 0 0 {name=MPD9 w=6u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 4970 0 0 {name=l270 lab=vdda}
C {devices/lab_pin.sym} 740 5030 0 0 {name=l271 lab=div_sd}
C {devices/lab_pin.sym} 700 5000 0 0 {name=l272 lab=div_sa}
C {devices/lab_pin.sym} 740 5000 0 0 {name=l273 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 5000 0 0 {name=MND9 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 4970 0 0 {name=l274 lab=div_sd}
C {devices/lab_pin.sym} 1060 5030 0 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 1020 5000 0 0 {name=l276 lab=div_sa}
C {devices/lab_pin.sym} 1060 5000 0 0 {name=l277 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 5000 0 0 {name=MNDT w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 4970 0 0 {name=l278 lab=div_t}
C {devices/lab_pin.sym} 1380 5030 0 0 {name=l279 lab=div_s0}
C {devices/lab_pin.sym} 1340 5000 0 0 {name=l280 lab=vdda}
C {devices/lab_pin.sym} 1380 5000 0 0 {name=l281 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 5000 0 0 {name=MPDT w=6u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 4970 0 0 {name=l282 lab=div_s0}
C {devices/lab_pin.sym} 1700 5030 0 0 {name=l283 lab=div_t}
C {devices/lab_pin.sym} 1660 5000 0 0 {name=l284 lab=vss}
C {devices/lab_pin.sym} 1700 5000 0 0 {name=l285 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 5220 0 0 {name=MPD2 w=8u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 5190 0 0 {name=l286 lab=vdda}
C {devices/lab_pin.sym} 100 5250 0 0 {name=l287 lab=dn}
C {devices/lab_pin.sym} 60 5220 0 0 {name=l288 lab=div_t}
C {devices/lab_pin.sym} 100 5220 0 0 {name=l289 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 5220 0 0 {name=MND2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 5190 0 0 {name=l290 lab=dn}
C {devices/lab_pin.sym} 420 5250 0 0 {name=l291 lab=vss}
C {devices/lab_pin.sym} 380 5220 0 0 {name=l292 lab=div_t}
C {devices/lab_pin.sym} 420 5220 0 0 {name=l293 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 5220 0 0 {name=MPD1 w=3u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 5190 0 0 {name=l294 lab=vdda}
C {devices/lab_pin.sym} 740 5250 0 0 {name=l295 lab=div_o1}
C {devices/lab_pin.sym} 700 5220 0 0 {name=l296 lab=div_s0}
C {devices/lab_pin.sym} 740 5220 0 0 {name=l297 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 5220 0 0 {name=MND1 w=1.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 5190 0 0 {name=l298 lab=div_o1}
C {devices/lab_pin.sym} 1060 5250 0 0 {name=l299 lab=vss}
C {devices/lab_pin.sym} 1020 5220 0 0 {name=l300 lab=div_s0}
C {devices/lab_pin.sym} 1060 5220 0 0 {name=l301 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 5220 0 0 {name=MPD3 w=8u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 5190 0 0 {name=l302 lab=vdda}
C {devices/lab_pin.sym} 1380 5250 0 0 {name=l303 lab=dnb}
C {devices/lab_pin.sym} 1340 5220 0 0 {name=l304 lab=div_o1}
C {devices/lab_pin.sym} 1380 5220 0 0 {name=l305 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5220 0 0 {name=MND3 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 5190 0 0 {name=l306 lab=dnb}
C {devices/lab_pin.sym} 1700 5250 0 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 1660 5220 0 0 {name=l308 lab=div_o1}
C {devices/lab_pin.sym} 1700 5220 0 0 {name=l309 lab=vss}
T {div wire loads} 0 5510 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 80 5600 0 0 {name=CDXP C=1f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 5570 0 0 {name=l310 lab=div_xp}
C {devices/lab_pin.sym} 80 5630 0 0 {name=l311 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 5600 0 0 {name=CDX C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 5570 0 0 {name=l312 lab=div_x}
C {devices/lab_pin.sym} 400 5630 0 0 {name=l313 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 5600 0 0 {name=CDXN C=1f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 720 5570 0 0 {name=l314 lab=div_xn}
C {devices/lab_pin.sym} 720 5630 0 0 {name=l315 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 5600 0 0 {name=CDXB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1040 5570 0 0 {name=l316 lab=div_xb}
C {devices/lab_pin.sym} 1040 5630 0 0 {name=l317 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 5600 0 0 {name=CDYB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1360 5570 0 0 {name=l318 lab=div_yb}
C {devices/lab_pin.sym} 1360 5630 0 0 {name=l319 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 5600 0 0 {name=CDYN C=1f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1680 5570 0 0 {name=l320 lab=div_yn}
C {devices/lab_pin.sym} 1680 5630 0 0 {name=l321 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 5820 0 0 {name=CDYP C=1f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 5790 0 0 {name=l322 lab=div_yp}
C {devices/lab_pin.sym} 80 5850 0 0 {name=l323 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 5820 0 0 {name=CDQ C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 5790 0 0 {name=l324 lab=div_q}
C {devices/lab_pin.sym} 400 5850 0 0 {name=l325 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 5820 0 0 {name=CDSA C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 720 5790 0 0 {name=l326 lab=div_sa}
C {devices/lab_pin.sym} 720 5850 0 0 {name=l327 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 5820 0 0 {name=CDSB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1040 5790 0 0 {name=l328 lab=div_sb}
C {devices/lab_pin.sym} 1040 5850 0 0 {name=l329 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 5820 0 0 {name=CDSAP C=1f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1360 5790 0 0 {name=l330 lab=div_sap}
C {devices/lab_pin.sym} 1360 5850 0 0 {name=l331 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 5820 0 0 {name=CDSBP C=1f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1680 5790 0 0 {name=l332 lab=div_sbp}
C {devices/lab_pin.sym} 1680 5850 0 0 {name=l333 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 6040 0 0 {name=CDS0 C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 6010 0 0 {name=l334 lab=div_s0}
C {devices/lab_pin.sym} 80 6070 0 0 {name=l335 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 6040 0 0 {name=CDSD C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 6010 0 0 {name=l336 lab=div_sd}
C {devices/lab_pin.sym} 400 6070 0 0 {name=l337 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 6040 0 0 {name=CDO1 C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 720 6010 0 0 {name=l338 lab=div_o1}
C {devices/lab_pin.sym} 720 6070 0 0 {name=l339 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 6040 0 0 {name=CDT C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1040 6010 0 0 {name=l340 lab=div_t}
C {devices/lab_pin.sym} 1040 6070 0 0 {name=l341 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 6040 0 0 {name=CDIN C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1360 6010 0 0 {name=l342 lab=div_in}
C {devices/lab_pin.sym} 1360 6070 0 0 {name=l343 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 6040 0 0 {name=CDOUT C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1680 6010 0 0 {name=l344 lab=dn}
C {devices/lab_pin.sym} 1680 6070 0 0 {name=l345 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 6260 0 0 {name=CDOUTB C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 6230 0 0 {name=l346 lab=dnb}
C {devices/lab_pin.sym} 80 6290 0 0 {name=l347 lab=vss}
T {reset, both outputs high, back on vdd_lv} 0 6550 0 0 0.3 0.3 {}
T {No extra delay stage is used. The loop through the flops and shifters already holds both outputs high for far longer than the pump takes to turn on.} 0 6580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 6640 0 0 {name=MPBU w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 6610 0 0 {name=l348 lab=vdd_lv}
C {devices/lab_pin.sym} 100 6670 0 0 {name=l349 lab=both_n}
C {devices/lab_pin.sym} 60 6640 0 0 {name=l350 lab=up}
C {devices/lab_pin.sym} 100 6640 0 0 {name=l351 lab=vdd_lv}
T {thick oxide takes the 2.5 V gate on the 1.2 V rail} 120 6680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 6640 0 0 {name=MPBD w=1u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 6610 0 0 {name=l352 lab=vdd_lv}
C {devices/lab_pin.sym} 420 6670 0 0 {name=l353 lab=both_n}
C {devices/lab_pin.sym} 380 6640 0 0 {name=l354 lab=dn}
C {devices/lab_pin.sym} 420 6640 0 0 {name=l355 lab=vdd_lv}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 6640 0 0 {name=MNBU w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 6610 0 0 {name=l356 lab=both_n}
C {devices/lab_pin.sym} 740 6670 0 0 {name=l357 lab=both_m}
C {devices/lab_pin.sym} 700 6640 0 0 {name=l358 lab=up}
C {devices/lab_pin.sym} 740 6640 0 0 {name=l359 lab=vss}
T {fires early on the slow rising outputs} 760 6680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 6640 0 0 {name=MNBD w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 6610 0 0 {name=l360 lab=both_m}
C {devices/lab_pin.sym} 1060 6670 0 0 {name=l361 lab=vss}
C {devices/lab_pin.sym} 1020 6640 0 0 {name=l362 lab=dn}
C {devices/lab_pin.sym} 1060 6640 0 0 {name=l363 lab=vss}
T {reset gate, forced while cp_en is low} 0 6930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 7020 0 0 {name=MPRB w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 6990 0 0 {name=l364 lab=vdd_lv}
C {devices/lab_pin.sym} 100 7050 0 0 {name=l365 lab=rst}
C {devices/lab_pin.sym} 60 7020 0 0 {name=l366 lab=both_n}
C {devices/lab_pin.sym} 100 7020 0 0 {name=l367 lab=vdd_lv}
T {drives both flops, about 20 fF} 120 7060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 7020 0 0 {name=MPRE w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 6990 0 0 {name=l368 lab=vdd_lv}
C {devices/lab_pin.sym} 420 7050 0 0 {name=l369 lab=rst}
C {devices/lab_pin.sym} 380 7020 0 0 {name=l370 lab=cp_en}
C {devices/lab_pin.sym} 420 7020 0 0 {name=l371 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 7020 0 0 {name=MNRB w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 6990 0 0 {name=l372 lab=rst}
C {devices/lab_pin.sym} 740 7050 0 0 {name=l373 lab=rst_n}
C {devices/lab_pin.sym} 700 7020 0 0 {name=l374 lab=both_n}
C {devices/lab_pin.sym} 740 7020 0 0 {name=l375 lab=vss}
T {stacked pair at twice the unit} 760 7060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 7020 0 0 {name=MNRE w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 6990 0 0 {name=l376 lab=rst_n}
C {devices/lab_pin.sym} 1060 7050 0 0 {name=l377 lab=vss}
C {devices/lab_pin.sym} 1020 7020 0 0 {name=l378 lab=cp_en}
C {devices/lab_pin.sym} 1060 7020 0 0 {name=l379 lab=vss}
T {reset wire loads} 0 7310 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 80 7400 0 0 {name=CBN C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 7370 0 0 {name=l380 lab=both_n}
C {devices/lab_pin.sym} 80 7430 0 0 {name=l381 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 7400 0 0 {name=CBM C=1f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 7370 0 0 {name=l382 lab=both_m}
C {devices/lab_pin.sym} 400 7430 0 0 {name=l383 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 7400 0 0 {name=CRN C=1f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 720 7370 0 0 {name=l384 lab=rst_n}
C {devices/lab_pin.sym} 720 7430 0 0 {name=l385 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 7400 0 0 {name=CRST C=8f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1040 7370 0 0 {name=l386 lab=rst}
C {devices/lab_pin.sym} 1040 7430 0 0 {name=l387 lab=vss}
T {reset spans both flops, 8 fF} 1080 7440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 7400 0 0 {name=CEN C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1360 7370 0 0 {name=l388 lab=cp_en}
C {devices/lab_pin.sym} 1360 7430 0 0 {name=l389 lab=vss}
T {input pin net, 5 fF} 1400 7440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1680 7400 0 0 {name=CUPR C=3f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1680 7370 0 0 {name=l390 lab=up}
C {devices/lab_pin.sym} 1680 7430 0 0 {name=l391 lab=vss}
T {outputs routed to the reset gate, 3 fF} 1720 7440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 80 7620 0 0 {name=CDNR C=3f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 7590 0 0 {name=l392 lab=dn}
C {devices/lab_pin.sym} 80 7650 0 0 {name=l393 lab=vss}
