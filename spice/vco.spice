* Ring oscillator with phase buffers

.subckt vco vdda vdd_lv vss vbn ib_vtoi vctrl band0 band1 band2 band3 band4 band5
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7
+ ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 div_p div_n

* tuning and ring
xvtoi vdda vss ib_vtoi vctrl vb_in vb_cc vtoi
xring vdda vdd_lv vss vb_in vb_cc band0 band1 band2 band3 band4 band5
+ tap_p0 tap_n0 tap_p1 tap_n1 tap_p2 tap_n2 tap_p3 tap_n3 ring

* phase buffers, k and k+4 on one tap with swapped inputs
xbuf0 vdda vss vbn tap_p0 tap_n0 ph_p0 ph_n0 phase_buffer
xbuf1 vdda vss vbn tap_p1 tap_n1 ph_p1 ph_n1 phase_buffer
xbuf2 vdda vss vbn tap_p2 tap_n2 ph_p2 ph_n2 phase_buffer
xbuf3 vdda vss vbn tap_p3 tap_n3 ph_p3 ph_n3 phase_buffer
xbuf4 vdda vss vbn tap_n0 tap_p0 ph_p4 ph_n4 phase_buffer
xbuf5 vdda vss vbn tap_n1 tap_p1 ph_p5 ph_n5 phase_buffer
xbuf6 vdda vss vbn tap_n2 tap_p2 ph_p6 ph_n6 phase_buffer
xbuf7 vdda vss vbn tap_n3 tap_p3 ph_p7 ph_n7 phase_buffer

* divider clock buffer
xbufdiv vdda vss vbn tap_p0 tap_n0 div_p div_n phase_buffer

* dummies keep the load equal on every tap
xdummy1 vdda vss vbn tap_p1 tap_n1 dummy_p1 dummy_n1 phase_buffer
xdummy2 vdda vss vbn tap_p2 tap_n2 dummy_p2 dummy_n2 phase_buffer
xdummy3 vdda vss vbn tap_p3 tap_n3 dummy_p3 dummy_n3 phase_buffer

* divider clock input stand-ins
xcdp1 dummy_p1 vss cparasitic C=15f
xcdn1 dummy_n1 vss cparasitic C=15f
xcdp2 dummy_p2 vss cparasitic C=15f
xcdn2 dummy_n2 vss cparasitic C=15f
xcdp3 dummy_p3 vss cparasitic C=15f
xcdn3 dummy_n3 vss cparasitic C=15f
.ends vco
