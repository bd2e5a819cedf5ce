v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML phase buffer} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -600 -180 0 0 {name=p4 lab=in_p}
C {devices/ipin.sym} -600 -140 0 0 {name=p5 lab=in_n}
C {devices/opin.sym} -600 -100 0 0 {name=p6 lab=out_p}
C {devices/opin.sym} -600 -60 0 0 {name=p7 lab=out_n}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RLP w=4u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdda}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=out_p}
T {170 Ohm: RC fits 40 ps edges into 100 fF} 50 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RLN w=4u l=2.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=out_n}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=out_n}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=in_p}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=emit}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {pair near peak fT at 2 mA} 50 155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 200 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 220 170 0 0 {name=l9 lab=out_p}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 220 230 0 0 {name=l11 lab=emit}
C {devices/lab_pin.sym} 220 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 400 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 120 370 0 0 {name=l13 lab=emit}
C {devices/lab_pin.sym} 80 400 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 120 430 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 120 400 0 0 {name=l16 lab=vss}
T {eight unit tails, 2 mA} 150 355 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 600 0 0 {name=RT w=8u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 570 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 120 630 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l19 lab=in_p}
C {devices/lab_pin.sym} 400 430 0 0 {name=l20 lab=vss}
T {wire estimates 2 fF} 450 355 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l21 lab=in_n}
C {devices/lab_pin.sym} 500 430 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 0 {name=l23 lab=emit}
C {devices/lab_pin.sym} 600 430 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 400 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 700 370 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 700 430 0 0 {name=l26 lab=vss}
