Nundax closed loop with the modulator co-simulated
* Run by benches/loop.py, which writes stimulus.spice (the run), control.spice, codes.spice (the preset
* codes) and kit_cells.spice (the kit buffer cell), and copies the co-simulated logic as logic.vvp.

.include kit_cells.spice
.include codes.spice
.include stimulus.spice

* supplies: analog, divider and shifters, logic
* The deck has no operating point that ngspice finds (TSPC dynamic nodes, the bias start-up), so the
* run starts from zero with uic and ramps every supply in 5 ns.
vdda vdda 0 pwl(0 0 5n {vdd})
vlv vdd_lv 0 pwl(0 0 5n {vdd_lv})
vlogic vdd_logic 0 pwl(0 0 5n {vdd_lv})

* start the ring once the bias is up: a noiseless ring rests on its balanced point, and a 30 ps pulse
* into one phase output reaches its tap through the buffer's base-collector capacitance
ikick ph_p0 0 pulse(0 2m 45n 10p 10p 30p 1)

* reference, pump enable and preset from the co-simulated logic, each through a kit buffer
rref refsource refin 50
xrefbuf ref_in refin vdd_logic 0 sg13g2_buf_1
renable enablesource enable 50
xenbuf cp_en enable vdd_logic 0 sg13g2_buf_1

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

* comparator outputs into the logic's synchronisers, a flip-flop input each
xlowload vctrl_low 0 cparasitic C=3f
xhighload vctrl_high 0 cparasitic C=3f

* divided clock into the logic's clock buffer
xclkbuf div_clk div_out vdd_logic 0 sg13g2_buf_1

* modulator, reference, pump enable and preset, co-simulated on the divided clock
* One threshold into the logic: an unknown band between two would clock it twice on every edge.
asense [div_clk] [clock_d] sense
.model sense adc_bridge in_low={0.5*vdd_lv} in_high={0.5*vdd_lv} rise_delay=1p fall_delay=1p
* d_cosim takes the first node of a vector as its most significant bit, and delays every output by the
* logic's clock-to-output time
alogic [clock_d] [bound_d preset1_d preset0_d enable_d ref_d q3 q2 q1 q0] logic
.model logic d_cosim simulation="ivlng" sim_args=["./logic.vvp"] delay=0.25n
adrive [q0 q1 q2 q3 ref_d enable_d preset0_d preset1_d] [pa0 pa1 pa2 pa3 refsource enablesource preseta0 preseta1] drive
.model drive dac_bridge out_low=0 out_high={vdd_lv} t_rise=80p t_fall=80p
xpbuf0 p0 pa0 vdd_logic 0 sg13g2_buf_1
xpbuf1 p1 pa1 vdd_logic 0 sg13g2_buf_1
xpbuf2 p2 pa2 vdd_logic 0 sg13g2_buf_1
xpbuf3 p3 pa3 vdd_logic 0 sg13g2_buf_1
xpresetbuf0 preset0 preseta0 vdd_logic 0 sg13g2_buf_1
xpresetbuf1 preset1 preseta1 vdd_logic 0 sg13g2_buf_1

* keep the analog truncation tolerance that XSPICE would cut to 1; the bridges only carry 125 MHz edges
.options method=trap xtrtol=7
* KLU with a wider relative tolerance moved the ring's period by 79 ppm and saves a fifth of the time
.options klu reltol=3e-3
* a 100 pA current tolerance: a divider tail whose switch pair is off carries almost none, and the default stopped the run
.options abstol=1e-10 vntol=1e-5
.save v(ref_in) v(div_out) v(ph_p0) v(ph_n0) v(p0) v(p1) v(p2) v(p3) v(vctrl) v(cp_en) v(xip.up) v(xip.dn) v(preset1)
+ v(xip.xfilter.c1_top)
+ i(vdda) i(vlv) i(vlogic)

.include control.spice

.end
