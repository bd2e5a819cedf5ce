v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias, beta multiplier with Vbe leg and tail bias} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -220 0 0 {name=p3 lab=ib_cp}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=ib_vtoi}
C {devices/iopin.sym} -200 -140 0 0 {name=p5 lab=vbn}
T {beta multiplier core} 0 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 80 0 0 {name=MN1 w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 50 0 0 {name=l1 lab=core_n}
C {devices/lab_pin.sym} 60 80 0 0 {name=l2 lab=core_n}
C {devices/lab_pin.sym} 100 110 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 100 80 0 0 {name=l4 lab=vss}
T {long L for the mirrors, 25 uA per unit} 120 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 80 0 0 {name=MN2 w=4u l=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 50 0 0 {name=l5 lab=core_p}
C {devices/lab_pin.sym} 380 80 0 0 {name=l6 lab=core_n}
C {devices/lab_pin.sym} 420 110 0 0 {name=l7 lab=core_s}
C {devices/lab_pin.sym} 420 80 0 0 {name=l8 lab=vss}
T {K = 4} 440 120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 80 0 0 {name=RS w=1e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 50 0 0 {name=l9 lab=core_s}
C {devices/lab_pin.sym} 720 110 0 0 {name=l10 lab=vss}
T {sets the core current} 760 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 80 0 0 {name=MP1 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 110 0 0 {name=l11 lab=core_n}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l12 lab=core_p}
C {devices/lab_pin.sym} 1060 50 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 1060 80 0 0 {name=l14 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 80 0 0 {name=MP2 w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 110 0 0 {name=l15 lab=core_p}
C {devices/lab_pin.sym} 1340 80 0 0 {name=l16 lab=core_p}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l18 lab=vdda}
T {start-up} 0 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 460 0 0 {name=MPS1 w=0.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 490 0 0 {name=l19 lab=start}
C {devices/lab_pin.sym} 60 460 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 100 430 0 0 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 100 460 0 0 {name=l22 lab=vdda}
T {weak pull-up, a few uA, so the core starts within the supply ramp} 120 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 460 0 0 {name=MNS2 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l23 lab=start}
C {devices/lab_pin.sym} 380 460 0 0 {name=l24 lab=core_n}
C {devices/lab_pin.sym} 420 490 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 420 460 0 0 {name=l26 lab=vss}
T {releases the kick once the core runs} 440 500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 460 0 0 {name=MNS3 w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 0 {name=l27 lab=core_p}
C {devices/lab_pin.sym} 700 460 0 0 {name=l28 lab=start}
C {devices/lab_pin.sym} 740 490 0 0 {name=l29 lab=core_n}
C {devices/lab_pin.sym} 740 460 0 0 {name=l30 lab=vss}
T {kicks the core out of the zero-current state} 760 500 0 0 0.15 0.15 {}
T {Vbe leg} 0 750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 840 0 0 {name=MPC w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 870 0 0 {name=l31 lab=vbe_c}
C {devices/lab_pin.sym} 60 840 0 0 {name=l32 lab=core_p}
C {devices/lab_pin.sym} 100 810 0 0 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 100 840 0 0 {name=l34 lab=vdda}
T {collector bias from the core} 120 880 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 840 0 0 {name=QV Nx=1 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 420 810 0 0 {name=l35 lab=vbe_c}
C {devices/lab_pin.sym} 380 840 0 0 {name=l36 lab=vbe_b}
C {devices/lab_pin.sym} 420 870 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 420 840 0 0 {name=l38 lab=vss}
C {sg13g2_pr/rppd.sym} 720 840 0 0 {name=RV w=1e-6 l=59.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 810 0 0 {name=l39 lab=vbe_b}
C {devices/lab_pin.sym} 720 870 0 0 {name=l40 lab=vss}
T {Vbe / RV, 49 uA at tt, falls with temperature and offsets the core} 760 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 840 0 0 {name=MF w=8u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l41 lab=vbe_p}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l42 lab=vbe_c}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l43 lab=vbe_b}
C {devices/lab_pin.sym} 1060 840 0 0 {name=l44 lab=vss}
T {8 um leaves MPC 0.29 V at ss, -40 C and 2.375 V} 1080 880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 840 0 0 {name=MPV w=4u l=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 870 0 0 {name=l45 lab=vbe_p}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l46 lab=vbe_p}
C {devices/lab_pin.sym} 1380 810 0 0 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 1380 840 0 0 {name=l48 lab=vdda}
T {m=4 keeps its gate-source voltage low, so MF has headroom at 2.375 V} 1400 880 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 840 0 0 {name=CV w=15e-6 l=15e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1680 810 0 0 {name=l49 lab=vbe_c}
C {devices/lab_pin.sym} 1680 870 0 0 {name=l50 lab=vss}
T {loop compensation} 1720 880 0 0 0.15 0.15 {}
T {current sum} 0 1130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 1220 0 0 {name=MPA w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1250 0 0 {name=l51 lab=sum_n}
C {devices/lab_pin.sym} 60 1220 0 0 {name=l52 lab=core_p}
C {devices/lab_pin.sym} 100 1190 0 0 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 100 1220 0 0 {name=l54 lab=vdda}
T {one core unit against 49 uA of Vbe / RV, their slopes cancel from -40 to 125 C} 120 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1220 0 0 {name=MPB w=4u l=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l55 lab=sum_n}
C {devices/lab_pin.sym} 380 1220 0 0 {name=l56 lab=vbe_p}
C {devices/lab_pin.sym} 420 1190 0 0 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 420 1220 0 0 {name=l58 lab=vdda}
T {mirrors all of Vbe / RV from MPV} 440 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1220 0 0 {name=MNSUM w=4u l=2u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1190 0 0 {name=l59 lab=sum_n}
C {devices/lab_pin.sym} 700 1220 0 0 {name=l60 lab=sum_n}
C {devices/lab_pin.sym} 740 1250 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 740 1220 0 0 {name=l62 lab=vss}
T {sum is 75 uA at tt, three units of 25 uA} 760 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1220 0 0 {name=MNSP w=4u l=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1190 0 0 {name=l63 lab=sum_p}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l64 lab=sum_n}
C {devices/lab_pin.sym} 1060 1250 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1060 1220 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1220 0 0 {name=MPSUM w=4u l=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l67 lab=sum_p}
C {devices/lab_pin.sym} 1340 1220 0 0 {name=l68 lab=sum_p}
C {devices/lab_pin.sym} 1380 1190 0 0 {name=l69 lab=vdda}
C {devices/lab_pin.sym} 1380 1220 0 0 {name=l70 lab=vdda}
T {outputs} 0 1510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 1600 0 0 {name=MPCP w=4u l=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 100 1630 0 0 {name=l71 lab=ib_cp}
C {devices/lab_pin.sym} 60 1600 0 0 {name=l72 lab=sum_p}
C {devices/lab_pin.sym} 100 1570 0 0 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 100 1600 0 0 {name=l74 lab=vdda}
T {50 uA} 120 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1600 0 0 {name=MPVT w=4u l=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l75 lab=ib_vtoi}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l76 lab=sum_p}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l77 lab=vdda}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l78 lab=vdda}
T {50 uA} 440 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1600 0 0 {name=MPREP w=4u l=2u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l79 lab=rep_c}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l80 lab=sum_p}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l81 lab=vdda}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l82 lab=vdda}
T {250 uA into the replica} 760 1640 0 0 0.15 0.15 {}
T {tail bias} 0 1890 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 80 1980 0 0 {name=QREP Nx=1 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 100 1950 0 0 {name=l83 lab=rep_c}
C {devices/lab_pin.sym} 60 1980 0 0 {name=l84 lab=vbn}
C {devices/lab_pin.sym} 100 2010 0 0 {name=l85 lab=rep_e}
C {devices/lab_pin.sym} 100 1980 0 0 {name=l86 lab=vss}
T {replica unit tail, collector near 1.7 V against about 1.4 V in the ring tails} 120 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1980 0 0 {name=RREP w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1950 0 0 {name=l87 lab=rep_e}
C {devices/lab_pin.sym} 400 2010 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 1980 0 0 {name=QF Nx=2 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 740 1950 0 0 {name=l89 lab=vdda}
C {devices/lab_pin.sym} 700 1980 0 0 {name=l90 lab=rep_c}
C {devices/lab_pin.sym} 740 2010 0 0 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 740 1980 0 0 {name=l92 lab=vss}
T {follower feeds the base current of 160 tails} 760 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1980 0 0 {name=MNSK w=4u l=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1950 0 0 {name=l93 lab=vbn}
C {devices/lab_pin.sym} 1020 1980 0 0 {name=l94 lab=sum_n}
C {devices/lab_pin.sym} 1060 2010 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1060 1980 0 0 {name=l96 lab=vss}
T {follower bias, sinks kickback} 1080 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1360 1980 0 0 {name=CREP w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1360 1950 0 0 {name=l97 lab=rep_c}
C {devices/lab_pin.sym} 1360 2010 0 0 {name=l98 lab=vss}
T {dominant pole of the replica loop} 1400 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1980 0 0 {name=CDEC w=30e-6 l=30e-6 m=3 model=cap_cmim spiceprefix=X}
C {devices/lab_pin.sym} 1680 1950 0 0 {name=l99 lab=vbn}
C {devices/lab_pin.sym} 1680 2010 0 0 {name=l100 lab=vss}
T {decoupling of vbn} 1720 2020 0 0 0.15 0.15 {}
T {wire loads} 0 2270 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 80 2360 0 0 {name=CCOREN C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 2330 0 0 {name=l101 lab=core_n}
C {devices/lab_pin.sym} 80 2390 0 0 {name=l102 lab=vss}
T {short internal net, 2 fF} 120 2400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 2360 0 0 {name=CCOREP C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 2330 0 0 {name=l103 lab=core_p}
C {devices/lab_pin.sym} 400 2390 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2360 0 0 {name=CCORES C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 720 2330 0 0 {name=l105 lab=core_s}
C {devices/lab_pin.sym} 720 2390 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2360 0 0 {name=CSTART C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1040 2330 0 0 {name=l107 lab=start}
C {devices/lab_pin.sym} 1040 2390 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 2360 0 0 {name=CVBEC C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1360 2330 0 0 {name=l109 lab=vbe_c}
C {devices/lab_pin.sym} 1360 2390 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2360 0 0 {name=CVBEB C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1680 2330 0 0 {name=l111 lab=vbe_b}
C {devices/lab_pin.sym} 1680 2390 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 2580 0 0 {name=CVBEP C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 2550 0 0 {name=l113 lab=vbe_p}
C {devices/lab_pin.sym} 80 2610 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2580 0 0 {name=CSUMN C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 2550 0 0 {name=l115 lab=sum_n}
C {devices/lab_pin.sym} 400 2610 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2580 0 0 {name=CSUMP C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 720 2550 0 0 {name=l117 lab=sum_p}
C {devices/lab_pin.sym} 720 2610 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2580 0 0 {name=CREPC C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1040 2550 0 0 {name=l119 lab=rep_c}
C {devices/lab_pin.sym} 1040 2610 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 2580 0 0 {name=CREPE C=2f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1360 2550 0 0 {name=l121 lab=rep_e}
C {devices/lab_pin.sym} 1360 2610 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2580 0 0 {name=CIBCP C=10f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1680 2550 0 0 {name=l123 lab=ib_cp}
C {devices/lab_pin.sym} 1680 2610 0 0 {name=l124 lab=vss}
T {output crosses the macro, 10 fF} 1720 2620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 80 2800 0 0 {name=CIBVTOI C=10f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 80 2770 0 0 {name=l125 lab=ib_vtoi}
C {devices/lab_pin.sym} 80 2830 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2800 0 0 {name=CVBN C=10f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 2770 0 0 {name=l127 lab=vbn}
C {devices/lab_pin.sym} 400 2830 0 0 {name=l128 lab=vss}
