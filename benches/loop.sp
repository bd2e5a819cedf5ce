Nundax closed loop with the modulator co-simulated
* Run by benches/loop.py, which writes stimulus.spice (the run), puts its control block in place of the CONTROL line,
* codes.spice (the preset codes) and kit_cells.spice (the kit buffer cell), and copies loop_common.spice and the
* co-simulated logic (logic.vvp) beside it.

.include kit_cells.spice
.include codes.spice
.include stimulus.spice
.include loop_common.spice

* start the ring once the bias is up: a noiseless ring rests on its balanced point, and a 30 ps pulse
* into one phase output reaches its tap through the buffer's base-collector capacitance
ikick ph_p0 0 pulse(0 2m 45n 10p 10p 30p 1)

* the IP
xip vdda vdd_lv 0 ref_in p0 p1 p2 p3
+ pump0 pump1 pump2 pump3 pump4 pump5 pump6 cp_en preset0 preset1
+ band0 band1 band2 band3 band4 band5 vctrl vctrl_low vctrl_high div_out
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7
+ ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 nundax_analog

* phase loads: four 15 fF sampler inputs and 40 fF of wire on every net
xlp0 ph_p0 0 cparasitic C=100f
xln0 ph_n0 0 cparasitic C=100f
xlp1 ph_p1 0 cparasitic C=100f
xln1 ph_n1 0 cparasitic C=100f
xlp2 ph_p2 0 cparasitic C=100f
xln2 ph_n2 0 cparasitic C=100f
xlp3 ph_p3 0 cparasitic C=100f
xln3 ph_n3 0 cparasitic C=100f
xlp4 ph_p4 0 cparasitic C=100f
xln4 ph_n4 0 cparasitic C=100f
xlp5 ph_p5 0 cparasitic C=100f
xln5 ph_n5 0 cparasitic C=100f
xlp6 ph_p6 0 cparasitic C=100f
xln6 ph_n6 0 cparasitic C=100f
xlp7 ph_p7 0 cparasitic C=100f
xln7 ph_n7 0 cparasitic C=100f

* divided clock into the logic's clock buffer
xclkbuf div_clk div_out vdd_logic 0 sg13g2_buf_1

* modulator, co-simulated on the divided clock
* One threshold into the logic: an unknown band between two would clock it twice on every edge.
asense [div_clk] [clock_d] sense
.model sense adc_bridge in_low={0.5*vdd_lv} in_high={0.5*vdd_lv} rise_delay=1p fall_delay=1p
* d_cosim takes the first node of a vector as its most significant bit, and delays every output by the
* logic's clock-to-output time. Its reference, enable and preset outputs stay low under co-simulation.
alogic [clock_d] [bound_d preset1_d preset0_d enable_d ref_d q3 q2 q1 q0] logic
.model logic d_cosim simulation="ivlng" sim_args=["./logic.vvp"] delay=0.25n
adrive [q0 q1 q2 q3] [pa0 pa1 pa2 pa3] drive
.save v(ref_in) v(div_out) v(ph_p0) v(ph_n0) v(p0) v(p1) v(p2) v(p3) v(vctrl) v(cp_en) v(xip.up) v(xip.dn) v(preset1)
+ v(xip.xfilter.c1_top)
+ i(vdda) i(vlv) i(vlogic)

* ngspice reads $ as a comment in an included file, so the control block is put in here
CONTROL

.end
