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
C {devices/opin.sym} -300 -60 0 0 {name=p7 lab=out}
T {The divider ratio cancels the rppd spread, so the level into Mp1 tracks only Vbe.} -200 -360 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=Mp1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 170 0 0 {name=l47 lab=vdd_lv}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l48 lab=level}
C {devices/lab_pin.sym} 2040 230 0 0 {name=l49 lab=inner}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l50 lab=vdd_lv}
T {threshold raised above the 0.35 V low level} 1980 245 0 0 0.15 0.15 {}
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
