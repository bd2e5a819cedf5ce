v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control voltage to ring tail bias} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=ib_vtoi}
C {devices/ipin.sym} -600 -180 0 0 {name=p4 lab=vctrl}
C {devices/opin.sym} -600 -140 0 0 {name=p5 lab=vb_in}
C {devices/opin.sym} -600 -100 0 0 {name=p6 lab=vb_cc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib_vtoi}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_vtoi}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode for the 50 uA input} 50 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ib_vtoi}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {1:1 mirror} 250 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP0 l=1u w=8u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=pbias}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdda}
T {5 units of 10 uA, low overdrive for tail headroom} 450 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPI l=1u w=8u ng=1 m=23 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vb_in}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vdda}
T {fixed input-pair share} 650 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPC l=1u w=8u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=vb_cc}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdda}
T {fixed cross-coupled share} 850 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPS l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=sctrl}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdda}
T {steering tails, 1.25 units each: one unit left the top band at the slow corner 3.1% short of v_mid at the window low end} 1050 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPR l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=vdda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=sref}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 250 0 0 {name=MPA l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l29 lab=sctrl}
C {devices/lab_pin.sym} 980 250 0 0 {name=l30 lab=vctrl}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l31 lab=vb_cc}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l32 lab=sctrl}
T {steering pair, wide for low Vsg} 1050 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MPB l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l33 lab=sref}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l34 lab=vref}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l35 lab=vb_in}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l36 lab=sref}
C {sg13g2_pr/rppd.sym} 1100 500 0 0 {name=RS w=0.5u l=64u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l37 lab=sctrl}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l38 lab=sref}
T {degeneration sets the slope, scaled with the tails to steer fully over the same window} 1150 455 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QDI model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 370 0 0 {name=l39 lab=vb_in}
C {devices/lab_pin.sym} 580 400 0 0 {name=l40 lab=vb_in}
C {devices/lab_pin.sym} 620 430 0 0 {name=l41 lab=rdi}
C {devices/lab_pin.sym} 620 400 0 0 {name=l42 lab=vss}
T {unit diode, ring tails are 5 units} 650 355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RDI w=1u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l43 lab=rdi}
C {devices/lab_pin.sym} 600 630 0 0 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=QDC model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 370 0 0 {name=l45 lab=vb_cc}
C {devices/lab_pin.sym} 780 400 0 0 {name=l46 lab=vb_cc}
C {devices/lab_pin.sym} 820 430 0 0 {name=l47 lab=rdc}
C {devices/lab_pin.sym} 820 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RDC w=1u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l49 lab=rdc}
C {devices/lab_pin.sym} 800 630 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CFI model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l51 lab=vb_in}
C {devices/lab_pin.sym} 600 830 0 0 {name=l52 lab=vss}
T {tail bias filter 0.5 pF} 650 755 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=CFC model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l53 lab=vb_cc}
C {devices/lab_pin.sym} 800 830 0 0 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RRT w=0.5u l=80u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l56 lab=vref}
T {vref = 0.48 vdda, tracks v_mid} 1450 355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RRB w=0.5u l=73.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l57 lab=vref}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CFR model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l59 lab=vref}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l60 lab=vss}
T {supply filter 1 pF} 1450 755 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l61 lab=ib_vtoi}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l62 lab=vss}
T {wire estimates 2 fF} 50 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1100 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 100 1070 0 0 {name=l63 lab=pbias}
C {devices/lab_pin.sym} 100 1130 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1100 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 1070 0 0 {name=l65 lab=sctrl}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1100 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l67 lab=sref}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1100 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l69 lab=vref}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1100 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l71 lab=rdi}
C {devices/lab_pin.sym} 500 1130 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1100 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l73 lab=rdc}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1100 0 0 {name=CWX0 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l75 lab=vctrl}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l76 lab=vss}
T {nets leaving the cell 10 fF} 850 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1100 0 0 {name=CWX1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l77 lab=vb_in}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1100 0 0 {name=CWX2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l79 lab=vb_cc}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l80 lab=vss}
