* Ring alone at its top band with the whole tail current in the input pairs

vdda vdda 0 {vdd}
vdd_lv vdd_lv 0 {vdd_lv}

* buffer tails from a 250 uA unit replica, as in the ring bench
ivbn vdda vbn 250u
xqbias vbn vbn ebias 0 npn13G2 Nx=1
xrbias ebias 0 0 rppd w=1e-6 l=2e-6 b=0

* Feed the input-pair tails from vtoi's diode with the 305 uA that vtoi's mirrors deliver at 50 uA in,
* and hold the cross-coupled tails off, so that the ring runs at the top of its range.
iin vdda vb_in 305u
xqdi vb_in vb_in rdi 0 npn13G2 Nx=1
xrdi rdi 0 0 rppd w=1e-6 l=2e-6 b=0
vcc vb_cc 0 0

* band 63, every bank bit off
vband band 0 {vdd_lv}

xring vdda vdd_lv 0 vb_in vb_cc band band band band band band
+ tap_p0 tap_n0 tap_p1 tap_n1 tap_p2 tap_n2 tap_p3 tap_n3 ring

* phase buffers, k and k+4 on one tap with swapped inputs
xbuf0 vdda 0 vbn tap_p0 tap_n0 ph_p0 ph_n0 phase_buffer
xbuf1 vdda 0 vbn tap_p1 tap_n1 ph_p1 ph_n1 phase_buffer
xbuf2 vdda 0 vbn tap_p2 tap_n2 ph_p2 ph_n2 phase_buffer
xbuf3 vdda 0 vbn tap_p3 tap_n3 ph_p3 ph_n3 phase_buffer
xbuf4 vdda 0 vbn tap_n0 tap_p0 ph_p4 ph_n4 phase_buffer
xbuf5 vdda 0 vbn tap_n1 tap_p1 ph_p5 ph_n5 phase_buffer
xbuf6 vdda 0 vbn tap_n2 tap_p2 ph_p6 ph_n6 phase_buffer
xbuf7 vdda 0 vbn tap_n3 tap_p3 ph_p7 ph_n7 phase_buffer

* divider input buffer and the dummies that load the other taps alike
xbufdiv vdda 0 vbn tap_p0 tap_n0 div_p div_n phase_buffer
xdummy1 vdda 0 vbn tap_p1 tap_n1 dummy_p1 dummy_n1 phase_buffer
xdummy2 vdda 0 vbn tap_p2 tap_n2 dummy_p2 dummy_n2 phase_buffer
xdummy3 vdda 0 vbn tap_p3 tap_n3 dummy_p3 dummy_n3 phase_buffer

* sampler inputs and wire on every phase output, divider input on the divider buffer and dummies
cp0 ph_p0 0 100f
cp1 ph_p1 0 100f
cp2 ph_p2 0 100f
cp3 ph_p3 0 100f
cp4 ph_p4 0 100f
cp5 ph_p5 0 100f
cp6 ph_p6 0 100f
cp7 ph_p7 0 100f
cn0 ph_n0 0 100f
cn1 ph_n1 0 100f
cn2 ph_n2 0 100f
cn3 ph_n3 0 100f
cn4 ph_n4 0 100f
cn5 ph_n5 0 100f
cn6 ph_n6 0 100f
cn7 ph_n7 0 100f
cdivp div_p 0 15f
cdivn div_n 0 15f
cdp1 dummy_p1 0 15f
cdn1 dummy_n1 0 15f
cdp2 dummy_p2 0 15f
cdn2 dummy_n2 0 15f
cdp3 dummy_p3 0 15f
cdn3 dummy_n3 0 15f

* kick the ring
.ic v(tap_p0)=2.4

.options method=trap rshunt=1e12
.tran 1p 4.5n 0 1p

* tap 0 difference, five whole cycles after 2 ns
btap tap 0 v=v(tap_p0)-v(tap_n0)
.meas tran first when v(tap)=0 rise=1 td=2n
.meas tran sixth when v(tap)=0 rise=6 td=2n
.meas tran fmax_ghz param='5/(sixth-first)/1e9'
.meas tran tap_pp pp v(tap_p0) from=2n to=4.5n
.meas tran swing_mv param='tap_pp*1000'
.end
