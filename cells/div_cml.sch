v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML 2/3 cell} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=clk_p}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=clk_n}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=p_p}
C {devices/ipin.sym} -300 -60 0 0 {name=p7 lab=p_n}
C {devices/ipin.sym} -300 -20 0 0 {name=p8 lab=mod_in_p}
C {devices/ipin.sym} -300 20 0 0 {name=p9 lab=mod_in_n}
C {devices/opin.sym} -300 60 0 0 {name=p10 lab=out_p}
C {devices/opin.sym} -300 100 0 0 {name=p11 lab=out_n}
C {devices/opin.sym} -300 140 0 0 {name=p12 lab=mod_out_p}
C {devices/opin.sym} -300 180 0 0 {name=p13 lab=mod_out_n}
T {The gates compare one leg of each input with vref, so p_p and mod_in_p are not connected.} -200 -360 0 0 0.2 0.2 {}
T {Every latch: 2-unit tail, 690 Ohm loads (rppd 1 x 2.4 um), 345 mV swing.} -200 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Qfp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=clk_p}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=ck_p}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {clock follower, one Vbe down} 160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=Qfn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=clk_n}
C {devices/lab_pin.sym} 480 30 0 0 {name=l7 lab=ck_n}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Qtail_fp model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=ck_p}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=ck_p_e}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {2 units: 500 uA slews 60 fF in 40 ps} 680 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 980 0 0 0 {name=Rtail_fp w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=ck_p_e}
C {devices/lab_pin.sym} 980 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 0 0 0 {name=Qtail_fn model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l15 lab=ck_n}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l17 lab=ck_n_e}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=Rtail_fn w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l19 lab=ck_n_e}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 1760 0 0 0 {name=Rref w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l22 lab=vref}
T {same as load, unit current: half swing} 1720 45 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2020 0 0 0 {name=Qtail_ref model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l23 lab=vref}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l25 lab=vref_e}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=Rtail_ref w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l27 lab=vref_e}
C {devices/lab_pin.sym} 200 230 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 460 200 0 0 {name=Cref model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 170 0 0 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 460 230 0 0 {name=l30 lab=vref}
T {150 fF holds vref against kickback} 420 245 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=Qqm_out_p model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 170 0 0 {name=l31 lab=qm_p}
C {devices/lab_pin.sym} 700 200 0 0 {name=l32 lab=out_p}
C {devices/lab_pin.sym} 740 230 0 0 {name=l33 lab=qm_tr}
C {devices/lab_pin.sym} 740 200 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 980 200 0 0 {name=Qqm_ms_p model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l35 lab=qm_p}
C {devices/lab_pin.sym} 960 200 0 0 {name=l36 lab=ms_p}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l37 lab=qm_tr}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 200 0 0 {name=Qqm_ref model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l39 lab=qm_n}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vref}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l41 lab=qm_tr}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=Qqm_hp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l43 lab=qm_n}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l44 lab=qm_p}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l45 lab=qm_hd}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 200 0 0 {name=Qqm_hn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l47 lab=qm_p}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l48 lab=qm_n}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l49 lab=qm_hd}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2020 200 0 0 {name=Qqm_ct model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2040 170 0 0 {name=l51 lab=qm_tr}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l52 lab=ck_n}
C {devices/lab_pin.sym} 2040 230 0 0 {name=l53 lab=qm_t}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 400 0 0 {name=Qqm_ch model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 370 0 0 {name=l55 lab=qm_hd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l56 lab=ck_p}
C {devices/lab_pin.sym} 220 430 0 0 {name=l57 lab=qm_t}
C {devices/lab_pin.sym} 220 400 0 0 {name=l58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 400 0 0 {name=Qtail_qm model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 480 370 0 0 {name=l59 lab=qm_t}
C {devices/lab_pin.sym} 440 400 0 0 {name=l60 lab=vbn}
C {devices/lab_pin.sym} 480 430 0 0 {name=l61 lab=qm_t_e}
C {devices/lab_pin.sym} 480 400 0 0 {name=l62 lab=vss}
T {2 units: 500 uA, 345 mV swing} 420 445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=Rtail_qm w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 370 0 0 {name=l63 lab=qm_t_e}
C {devices/lab_pin.sym} 720 430 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 980 400 0 0 {name=Rqm_p w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 370 0 0 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 980 430 0 0 {name=l66 lab=qm_p}
C {sg13g2_pr/rppd.sym} 1240 400 0 0 {name=Rqm_n w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 370 0 0 {name=l67 lab=vdda}
C {devices/lab_pin.sym} 1240 430 0 0 {name=l68 lab=qm_n}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=Qqs_qm_p model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l69 lab=out_n}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l70 lab=qm_p}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l71 lab=qs_tr}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 400 0 0 {name=Qqs_ref model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1780 370 0 0 {name=l73 lab=out_p}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l74 lab=qm_n}
C {devices/lab_pin.sym} 1780 430 0 0 {name=l75 lab=qs_tr}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l76 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2020 400 0 0 {name=Qqs_hp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2040 370 0 0 {name=l77 lab=out_p}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l78 lab=out_n}
C {devices/lab_pin.sym} 2040 430 0 0 {name=l79 lab=qs_hd}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=Qqs_hn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 570 0 0 {name=l81 lab=out_n}
C {devices/lab_pin.sym} 180 600 0 0 {name=l82 lab=out_p}
C {devices/lab_pin.sym} 220 630 0 0 {name=l83 lab=qs_hd}
C {devices/lab_pin.sym} 220 600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 600 0 0 {name=Qqs_ct model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 480 570 0 0 {name=l85 lab=qs_tr}
C {devices/lab_pin.sym} 440 600 0 0 {name=l86 lab=ck_p}
C {devices/lab_pin.sym} 480 630 0 0 {name=l87 lab=qs_t}
C {devices/lab_pin.sym} 480 600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 600 0 0 {name=Qqs_ch model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 570 0 0 {name=l89 lab=qs_hd}
C {devices/lab_pin.sym} 700 600 0 0 {name=l90 lab=ck_n}
C {devices/lab_pin.sym} 740 630 0 0 {name=l91 lab=qs_t}
C {devices/lab_pin.sym} 740 600 0 0 {name=l92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 980 600 0 0 {name=Qtail_qs model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l93 lab=qs_t}
C {devices/lab_pin.sym} 960 600 0 0 {name=l94 lab=vbn}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l95 lab=qs_t_e}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l96 lab=vss}
T {2 units: 500 uA, 345 mV swing} 940 645 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1240 600 0 0 {name=Rtail_qs w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 570 0 0 {name=l97 lab=qs_t_e}
C {devices/lab_pin.sym} 1240 630 0 0 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=Rqs_p w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l99 lab=vdda}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l100 lab=out_n}
C {sg13g2_pr/rppd.sym} 1760 600 0 0 {name=Rqs_n w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1760 570 0 0 {name=l101 lab=vdda}
C {devices/lab_pin.sym} 1760 630 0 0 {name=l102 lab=out_p}
C {sg13g2_pr/npn13G2.sym} 2020 600 0 0 {name=Qmm_mod_in_n model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2040 570 0 0 {name=l103 lab=mm_p}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l104 lab=mod_in_n}
C {devices/lab_pin.sym} 2040 630 0 0 {name=l105 lab=mm_tr}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l106 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 800 0 0 {name=Qmm_out_n model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 770 0 0 {name=l107 lab=mm_p}
C {devices/lab_pin.sym} 180 800 0 0 {name=l108 lab=out_n}
C {devices/lab_pin.sym} 220 830 0 0 {name=l109 lab=mm_tr}
C {devices/lab_pin.sym} 220 800 0 0 {name=l110 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 800 0 0 {name=Qmm_ref model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 480 770 0 0 {name=l111 lab=mm_n}
C {devices/lab_pin.sym} 440 800 0 0 {name=l112 lab=vref}
C {devices/lab_pin.sym} 480 830 0 0 {name=l113 lab=mm_tr}
C {devices/lab_pin.sym} 480 800 0 0 {name=l114 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 800 0 0 {name=Qmm_hp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 770 0 0 {name=l115 lab=mm_n}
C {devices/lab_pin.sym} 700 800 0 0 {name=l116 lab=mm_p}
C {devices/lab_pin.sym} 740 830 0 0 {name=l117 lab=mm_hd}
C {devices/lab_pin.sym} 740 800 0 0 {name=l118 lab=vss}
C {sg13g2_pr/npn13G2.sym} 980 800 0 0 {name=Qmm_hn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l119 lab=mm_p}
C {devices/lab_pin.sym} 960 800 0 0 {name=l120 lab=mm_n}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l121 lab=mm_hd}
C {devices/lab_pin.sym} 1000 800 0 0 {name=l122 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 800 0 0 {name=Qmm_ct model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1260 770 0 0 {name=l123 lab=mm_tr}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l124 lab=ck_n}
C {devices/lab_pin.sym} 1260 830 0 0 {name=l125 lab=mm_t}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l126 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 800 0 0 {name=Qmm_ch model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l127 lab=mm_hd}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l128 lab=ck_p}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l129 lab=mm_t}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l130 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 800 0 0 {name=Qtail_mm model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1780 770 0 0 {name=l131 lab=mm_t}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l132 lab=vbn}
C {devices/lab_pin.sym} 1780 830 0 0 {name=l133 lab=mm_t_e}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l134 lab=vss}
T {2 units: 500 uA, 345 mV swing} 1720 845 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2020 800 0 0 {name=Rtail_mm w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l135 lab=mm_t_e}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l136 lab=vss}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=Rmm_p w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 970 0 0 {name=l137 lab=vdda}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l138 lab=mm_p}
C {sg13g2_pr/rppd.sym} 460 1000 0 0 {name=Rmm_n w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 460 970 0 0 {name=l139 lab=vdda}
C {devices/lab_pin.sym} 460 1030 0 0 {name=l140 lab=mm_n}
C {sg13g2_pr/npn13G2.sym} 720 1000 0 0 {name=Qms_mm_n model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 970 0 0 {name=l141 lab=ms_p}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l142 lab=mm_n}
C {devices/lab_pin.sym} 740 1030 0 0 {name=l143 lab=ms_tr}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l144 lab=vss}
C {sg13g2_pr/npn13G2.sym} 980 1000 0 0 {name=Qms_p_n model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l145 lab=ms_p}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l146 lab=p_n}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l147 lab=ms_tr}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=l148 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 1000 0 0 {name=Qms_ref model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1260 970 0 0 {name=l149 lab=ms_n}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l150 lab=vref}
C {devices/lab_pin.sym} 1260 1030 0 0 {name=l151 lab=ms_tr}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l152 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1000 0 0 {name=Qms_hp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l153 lab=ms_n}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l154 lab=ms_p}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l155 lab=ms_hd}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l156 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 1000 0 0 {name=Qms_hn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1780 970 0 0 {name=l157 lab=ms_p}
C {devices/lab_pin.sym} 1740 1000 0 0 {name=l158 lab=ms_n}
C {devices/lab_pin.sym} 1780 1030 0 0 {name=l159 lab=ms_hd}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l160 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2020 1000 0 0 {name=Qms_ct model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2040 970 0 0 {name=l161 lab=ms_tr}
C {devices/lab_pin.sym} 2000 1000 0 0 {name=l162 lab=ck_p}
C {devices/lab_pin.sym} 2040 1030 0 0 {name=l163 lab=ms_t}
C {devices/lab_pin.sym} 2040 1000 0 0 {name=l164 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 1200 0 0 {name=Qms_ch model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l165 lab=ms_hd}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l166 lab=ck_n}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l167 lab=ms_t}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l168 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 1200 0 0 {name=Qtail_ms model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l169 lab=ms_t}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l170 lab=vbn}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l171 lab=ms_t_e}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l172 lab=vss}
T {2 units: 500 uA, 345 mV swing} 420 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=Rtail_ms w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l173 lab=ms_t_e}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l174 lab=vss}
C {sg13g2_pr/rppd.sym} 980 1200 0 0 {name=Rms_p w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l175 lab=vdda}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l176 lab=ms_p}
C {sg13g2_pr/rppd.sym} 1240 1200 0 0 {name=Rms_n w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 1170 0 0 {name=l177 lab=vdda}
C {devices/lab_pin.sym} 1240 1230 0 0 {name=l178 lab=ms_n}
C {sg13g2_pr/npn13G2.sym} 1500 1200 0 0 {name=Qmo_mm_p model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l179 lab=mod_out_n}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l180 lab=mm_p}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l181 lab=mo_tr}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l182 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 1200 0 0 {name=Qmo_ref model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1780 1170 0 0 {name=l183 lab=mod_out_p}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=l184 lab=mm_n}
C {devices/lab_pin.sym} 1780 1230 0 0 {name=l185 lab=mo_tr}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l186 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2020 1200 0 0 {name=Qmo_hp model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2040 1170 0 0 {name=l187 lab=mod_out_p}
C {devices/lab_pin.sym} 2000 1200 0 0 {name=l188 lab=mod_out_n}
C {devices/lab_pin.sym} 2040 1230 0 0 {name=l189 lab=mo_hd}
C {devices/lab_pin.sym} 2040 1200 0 0 {name=l190 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 1400 0 0 {name=Qmo_hn model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l191 lab=mod_out_n}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l192 lab=mod_out_p}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l193 lab=mo_hd}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l194 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 1400 0 0 {name=Qmo_ct model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l195 lab=mo_tr}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l196 lab=ck_p}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l197 lab=mo_t}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l198 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 1400 0 0 {name=Qmo_ch model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l199 lab=mo_hd}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l200 lab=ck_n}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l201 lab=mo_t}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l202 lab=vss}
C {sg13g2_pr/npn13G2.sym} 980 1400 0 0 {name=Qtail_mo model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l203 lab=mo_t}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l204 lab=vbn}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l205 lab=mo_t_e}
C {devices/lab_pin.sym} 1000 1400 0 0 {name=l206 lab=vss}
T {2 units: 500 uA, 345 mV swing} 940 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1240 1400 0 0 {name=Rtail_mo w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 1370 0 0 {name=l207 lab=mo_t_e}
C {devices/lab_pin.sym} 1240 1430 0 0 {name=l208 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 1400 0 0 {name=Rmo_p w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=l209 lab=vdda}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l210 lab=mod_out_n}
C {sg13g2_pr/rppd.sym} 1760 1400 0 0 {name=Rmo_n w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1760 1370 0 0 {name=l211 lab=vdda}
C {devices/lab_pin.sym} 1760 1430 0 0 {name=l212 lab=mod_out_p}
C {sg13g2_pr/cap_cpara.sym} 2020 1400 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l213 lab=ck_p}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1600 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l215 lab=ck_n}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 1600 0 0 {name=Cw3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 460 1570 0 0 {name=l217 lab=qm_p}
C {devices/lab_pin.sym} 460 1630 0 0 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1600 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 1570 0 0 {name=l219 lab=qm_n}
C {devices/lab_pin.sym} 720 1630 0 0 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 1600 0 0 {name=Cw5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 980 1570 0 0 {name=l221 lab=ms_p}
C {devices/lab_pin.sym} 980 1630 0 0 {name=l222 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 1600 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1240 1570 0 0 {name=l223 lab=ms_n}
C {devices/lab_pin.sym} 1240 1630 0 0 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1600 0 0 {name=Cw7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l225 lab=out_p}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 1600 0 0 {name=Cw8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1760 1570 0 0 {name=l227 lab=out_n}
C {devices/lab_pin.sym} 1760 1630 0 0 {name=l228 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 1600 0 0 {name=Cw9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l229 lab=mm_p}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l230 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=Cw10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l231 lab=mm_n}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 1800 0 0 {name=Cw11 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 460 1770 0 0 {name=l233 lab=mod_out_p}
C {devices/lab_pin.sym} 460 1830 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1800 0 0 {name=Cw12 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 720 1770 0 0 {name=l235 lab=mod_out_n}
C {devices/lab_pin.sym} 720 1830 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 1800 0 0 {name=Cw13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 980 1770 0 0 {name=l237 lab=vref}
C {devices/lab_pin.sym} 980 1830 0 0 {name=l238 lab=vss}
