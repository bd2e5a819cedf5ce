* Nundax analog top

.subckt nundax_analog vdda vdd_lv vss ref_in p0 p1 p2 p3
+ pump0 pump1 pump2 pump3 pump4 pump5 pump6 cp_en preset0 preset1
+ band0 band1 band2 band3 band4 band5 vctrl vctrl_low vctrl_high div_out
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7
+ ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7

* bias currents and CML tail line
xbias vdda vss ib_cp ib_vtoi vbn bias

* detector and pump
xpfd vdda vdd_lv vss ref_in div_out cp_en up upb dn dnb pfd
xcp vdda vdd_lv vss ib_cp up upb dn dnb pump0 pump1 pump2 pump3 pump4 pump5 pump6
+ cp_en preset0 preset1 vctrl vctrl_low vctrl_high cp
xfilter vctrl vss filter

* oscillator and phase buffers
xvco vdda vdd_lv vss vbn ib_vtoi vctrl band0 band1 band2 band3 band4 band5
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7
+ ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 div_p div_n vco

* feedback divider
xdivider vdda vdd_lv vss vbn div_p div_n p0 p1 p2 p3 div_out divider

.ends nundax_analog
