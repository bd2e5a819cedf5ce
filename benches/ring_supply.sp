* Oscillator supply current by block

.param vc=1.2

* supplies, one ammeter per block
vdda vdda 0 {vdd}
vdd_lv vdd_lv 0 {vdd_lv}
vmeter_vtoi vdda vdda_vtoi 0
vmeter_ring vdda vdda_ring 0
vmeter_buffers vdda vdda_buffers 0

* bench bias: 250 uA unit-tail replica for vbn, 50 uA into vtoi
ivbn vdda vbn 250u
xqbias vbn vbn ebias 0 npn13G2 Nx=1
xrbias ebias 0 0 rppd w=1e-6 l=2e-6 b=0
ivtoi vdda ib_vtoi 50u

* control voltage through its source resistance, band 32
vctrl vctrl_source 0 {vc}
rctrl vctrl_source vctrl 1k
vband band_source 0 {vdd_lv}
rband band_source band5 1k

* oscillator as in vco, split by supply
xvtoi vdda_vtoi 0 ib_vtoi vctrl vb_in vb_cc vtoi
xring vdda_ring vdd_lv 0 vb_in vb_cc 0 0 0 0 0 band5
+ tap_p0 tap_n0 tap_p1 tap_n1 tap_p2 tap_n2 tap_p3 tap_n3 ring
xbuf0 vdda_buffers 0 vbn tap_p0 tap_n0 ph_p0 ph_n0 phase_buffer
xbuf1 vdda_buffers 0 vbn tap_p1 tap_n1 ph_p1 ph_n1 phase_buffer
xbuf2 vdda_buffers 0 vbn tap_p2 tap_n2 ph_p2 ph_n2 phase_buffer
xbuf3 vdda_buffers 0 vbn tap_p3 tap_n3 ph_p3 ph_n3 phase_buffer
xbuf4 vdda_buffers 0 vbn tap_n0 tap_p0 ph_p4 ph_n4 phase_buffer
xbuf5 vdda_buffers 0 vbn tap_n1 tap_p1 ph_p5 ph_n5 phase_buffer
xbuf6 vdda_buffers 0 vbn tap_n2 tap_p2 ph_p6 ph_n6 phase_buffer
xbuf7 vdda_buffers 0 vbn tap_n3 tap_p3 ph_p7 ph_n7 phase_buffer
xbufdiv vdda_buffers 0 vbn tap_p0 tap_n0 div_p div_n phase_buffer
xdummy1 vdda_buffers 0 vbn tap_p1 tap_n1 dummy_p1 dummy_n1 phase_buffer
xdummy2 vdda_buffers 0 vbn tap_p2 tap_n2 dummy_p2 dummy_n2 phase_buffer
xdummy3 vdda_buffers 0 vbn tap_p3 tap_n3 dummy_p3 dummy_n3 phase_buffer

* sampler inputs and wire on every phase output, divider clock input on the rest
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
xcdivp div_p 0 cparasitic C=15f
xcdivn div_n 0 cparasitic C=15f
xcdp1 dummy_p1 0 cparasitic C=15f
xcdn1 dummy_n1 0 cparasitic C=15f
xcdp2 dummy_p2 0 cparasitic C=15f
xcdn2 dummy_n2 0 cparasitic C=15f
xcdp3 dummy_p3 0 cparasitic C=15f
xcdn3 dummy_n3 0 cparasitic C=15f

* kick the ring
.ic v(tap_p0)=2.4

* shunt every node with 1 TOhm so that the kicked operating point converges
.options method=trap rshunt=1e12

.control
tran 5p 4n 0 5p
meas tran i_vtoi avg i(vmeter_vtoi) from=2n to=4n
meas tran i_ring avg i(vmeter_ring) from=2n to=4n
meas tran i_buffers avg i(vmeter_buffers) from=2n to=4n
let vtoi_ma = i_vtoi*1e3
let ring_ma = i_ring*1e3
let buffer_ma = i_buffers*1e3/12
meas tran supply avg v(vdda) from=2n to=4n
let total_mw = (i_vtoi+i_ring+i_buffers)*1e3*supply
print vtoi_ma ring_ma buffer_ma total_mw
.endc
.end
