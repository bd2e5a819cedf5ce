v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop filter, second order} -200 -300 0 0 0.4 0.4 {}
T {R1 14.6 kOhm: zero at f_c/5.1 for 50 uA and 200 MHz/V} 40 -140 0 0 0.2 0.2 {}
T {C1 41 x 1.36 pF = 55 pF, C1/C2 = 25} 40 -10 0 0 0.2 0.2 {}
T {C2 2 x 1.1 pF = 2.2 pF, pole at 5.1 f_c} 240 -10 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -240 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -200 -200 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R1 w=1e-6 l=56.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l2 lab=c1_top}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=41 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 lab=c1_top}
C {devices/lab_pin.sym} 0 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=27e-6 l=27e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=vctrl}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=vss}
