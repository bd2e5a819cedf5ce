* Ring oscillator at one band and one end of the control window

.param band=32 side=0 powerup=0
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)-2*floor(band/32)}
.param bit5={floor(band/32)-2*floor(band/64)}

* control window, v_mid - 0.44 V (side -1) to v_mid + 0.44 V (side 1)
.param vmid={0.48*vdd}
.param vc={vmid+0.44*side}

* start from the operating point (powerup=0) or from zero (powerup=1)
* With powerup=1 every source starts at 0 V and ramps over 5 ns, and the run must be made with uic.
.param hold={1-powerup}
.param ramp=5n
.param kick_at={20p+45n*powerup}

* supplies
vdda vdda 0 pwl(0 {vdd*hold} {ramp} {vdd})
vdd_lv vdd_lv 0 pwl(0 {vdd_lv*hold} {ramp} {vdd_lv})

* bias cell, with ib_vtoi through a probe
xbias vdda 0 ib_cp ib_vtoi_bias vbn bias
vib_vtoi ib_vtoi_bias ib_vtoi 0

* pump input on ib_cp
* Copy of the reference branch of cells/cp.sch (XRBN, XMNC_ref, XMNS_ref, XMNM_ref) so that the bias cell
* sees the pump's own load. It must follow that cell when the branch changes.
xrbn ib_cp ngate_ref 0 rppd w=1e-6 l=23.1e-6 m=1 b=0
xmnc_ref ngate_ref ib_cp nref_s 0 sg13_hv_nmos w=2u l=1u ng=1 m=40
xmns_ref nref_s vdda nref_m 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=40
xmnm_ref nref_m ngate_ref 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=40

* control voltage and band bits through 1 kOhm
vctrl vctrl_source 0 pwl(0 {vc*hold} {ramp} {vc})
rctrl vctrl_source vctrl 1k
vb0 b0_source 0 pwl(0 {bit0*vdd_lv*hold} {ramp} {bit0*vdd_lv})
vb1 b1_source 0 pwl(0 {bit1*vdd_lv*hold} {ramp} {bit1*vdd_lv})
vb2 b2_source 0 pwl(0 {bit2*vdd_lv*hold} {ramp} {bit2*vdd_lv})
vb3 b3_source 0 pwl(0 {bit3*vdd_lv*hold} {ramp} {bit3*vdd_lv})
vb4 b4_source 0 pwl(0 {bit4*vdd_lv*hold} {ramp} {bit4*vdd_lv})
vb5 b5_source 0 pwl(0 {bit5*vdd_lv*hold} {ramp} {bit5*vdd_lv})
rb0 b0_source band0 1k
rb1 b1_source band1 1k
rb2 b2_source band2 1k
rb3 b3_source band3 1k
rb4 b4_source band4 1k
rb5 b5_source band5 1k

xvco vdda vdd_lv 0 vbn ib_vtoi vctrl band0 band1 band2 band3 band4 band5
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7
+ ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 div_p div_n vco

* four sampler inputs of 15 fF and 40 fF of wire on every phase output
.subckt sampler_load node
xc node 0 cparasitic C=100f
.ends
xlp0 ph_p0 sampler_load
xlp1 ph_p1 sampler_load
xlp2 ph_p2 sampler_load
xlp3 ph_p3 sampler_load
xlp4 ph_p4 sampler_load
xlp5 ph_p5 sampler_load
xlp6 ph_p6 sampler_load
xlp7 ph_p7 sampler_load
xln0 ph_n0 sampler_load
xln1 ph_n1 sampler_load
xln2 ph_n2 sampler_load
xln3 ph_n3 sampler_load
xln4 ph_n4 sampler_load
xln5 ph_n5 sampler_load
xln6 ph_n6 sampler_load
xln7 ph_n7 sampler_load

* divider clock input
xcdivp div_p 0 cparasitic C=15f
xcdivn div_n 0 cparasitic C=15f

* kick the ring
* A 30 ps pulse drawn from tap_n0 into tap_p0 leaves the operating point alone. An .ic on the tap in its
* place left no operating point at the fast corner once vtoi took the bias cell's 57.5 uA.
ikick xvco.tap_n0 xvco.tap_p0 pulse(0 1m {kick_at} 10p 10p 30p 1)

* The 1 TOhm shunt on every node gives the floating plates of the off bank bits a path for the operating point.
.options method=trap rshunt=1e12
