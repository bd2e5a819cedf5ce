* Ring oscillator frequency at one band and control voltage

.param band=32 vc=1.2
.param bit0={band-2*floor(band/2)}
.param bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)}
.param bit3={floor(band/8)-2*floor(band/16)}
.param bit4={floor(band/16)-2*floor(band/32)}
.param bit5={floor(band/32)-2*floor(band/64)}

* supplies
vdda vdda 0 {vdd}
vdd_lv vdd_lv 0 {vdd_lv}

* bias cell
xbias vdda 0 ib_cp ib_vtoi vbn bias

* pump input on ib_cp, a copy of the reference branch of cells/cp.sch
xrbn ib_cp ngate_ref 0 rppd w=1e-6 l=23.1e-6 m=1 b=0
xmnc_ref ngate_ref ib_cp nref_s 0 sg13_hv_nmos w=2u l=1u ng=1 m=40
xmns_ref nref_s vdda nref_m 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=40
xmnm_ref nref_m ngate_ref 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=40

* control voltage and band bits through their source resistance
vctrl vctrl_source 0 {vc}
rctrl vctrl_source vctrl 1k
vb0 b0_source 0 {bit0*vdd_lv}
vb1 b1_source 0 {bit1*vdd_lv}
vb2 b2_source 0 {bit2*vdd_lv}
vb3 b3_source 0 {bit3*vdd_lv}
vb4 b4_source 0 {bit4*vdd_lv}
vb5 b5_source 0 {bit5*vdd_lv}
rb0 b0_source band0 1k
rb1 b1_source band1 1k
rb2 b2_source band2 1k
rb3 b3_source band3 1k
rb4 b4_source band4 1k
rb5 b5_source band5 1k

xvco vdda vdd_lv 0 vbn ib_vtoi vctrl band0 band1 band2 band3 band4 band5
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7
+ ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 div_p div_n vco

* sampler inputs and wire on every phase output (4 x 15 fF + 40 fF)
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

* kick the ring with a 30 ps pulse from tap_n0 into tap_p0, which leaves the operating point alone
ikick xvco.tap_n0 xvco.tap_p0 pulse(0 1m 20p 10p 10p 30p 1)

* shunt every node with 1 TOhm to give the floating plates of the off bank bits a path
.options method=trap rshunt=1e12

.control
tran 5p 5n 0 5p

* frequency over four cycles after start-up
meas tran t_start when v(ph_p0)=v(ph_n0) td=2n rise=1
meas tran t_stop when v(ph_p0)=v(ph_n0) td=2n rise=5
let freq_ghz = 4/(t_stop-t_start)*1e-9
print freq_ghz

* swing at a ring tap and at a phase output
meas tran tap_high max v(xvco.tap_p1) from=3n to=5n
meas tran tap_low min v(xvco.tap_p1) from=3n to=5n
let tap_swing_mv = (tap_high-tap_low)*1e3
meas tran ph_high max v(ph_p1) from=3n to=5n
meas tran ph_low min v(ph_p1) from=3n to=5n
let ph_swing_mv = (ph_high-ph_low)*1e3
print tap_swing_mv ph_swing_mv

* phase output edges, 20 to 80 percent
let level20 = ph_low+0.2*(ph_high-ph_low)
let level80 = ph_low+0.8*(ph_high-ph_low)
meas tran rise20 when v(ph_p1)=$&level20 rise=1 td=3n
meas tran rise80 when v(ph_p1)=$&level80 rise=1 td=$&rise20
meas tran fall80 when v(ph_p1)=$&level80 fall=1 td=3n
meas tran fall20 when v(ph_p1)=$&level20 fall=1 td=$&fall80
let rise_ps = (rise80-rise20)*1e12
let fall_ps = (fall20-fall80)*1e12
print rise_ps fall_ps

* supply current of the whole oscillator
meas tran i_vdda avg i(vdda) from=3n to=5n
meas tran i_vdd_lv avg i(vdd_lv) from=3n to=5n
let vdda_ma = -i_vdda*1e3
let vdd_lv_ua = -i_vdd_lv*1e6
print vdda_ma vdd_lv_ua
.endc
.end
