Nundax closed loop, settling run: behavioural oscillator and divider
* The settling run of the two-run form: bias, detector, pump, filter and the tuning input stay transistors,
* and the ring and its divider are behavioural. Run by benches/loop.py, which writes stimulus.spice,
* codes.spice, kit_cells.spice, oscillator.spice (the lock band's tuning line at this corner)
* and divider.states (the divider's state table), and copies loop_common.spice and the co-simulated logic
* (logic.vvp) beside it.

.include kit_cells.spice
.include codes.spice
.include stimulus.spice
.include loop_common.spice
.include oscillator.spice

* the IP without its ring, phase buffers and divider
xip vdda vdd_lv 0 ref_in pump0 pump1 pump2 pump3 pump4 pump5 pump6 cp_en preset0 preset1
+ vctrl vctrl_low vctrl_high div_out nundax_settle

* behavioural ring: a digital clock whose frequency follows vctrl along the lock band's tuning line
aring vctrl ring_clk oscillator

* Behavioural divider on the ring's clock and the program bits. It is an XSPICE state machine, which XSPICE
* backs up with a rejected time step, with the logic's clock-to-output time.
adivider [q3 q2 q1 q0] ring_clk NULL [div_d] divider
.model divider d_state(state_file="divider.states" reset_state=6 clk_delay=0.25n reset_delay=0.25n)

* modulator, co-simulated on the divided clock
* d_cosim takes the first node of a vector as its most significant bit, and delays every output by the
* logic's clock-to-output time. Its reference, enable and preset outputs stay low under co-simulation.
alogic [div_d] [bound_d preset1_d preset0_d enable_d ref_d q3 q2 q1 q0] logic
.model logic d_cosim simulation="ivlng" sim_args=["./logic.vvp"] delay=0.25n
adrive [q0 q1 q2 q3 div_d] [pa0 pa1 pa2 pa3 diva] drive
* divided clock into the detector, from a kit buffer as from the divider's output converter
xdivbuf div_out diva vdd_logic 0 sg13g2_buf_1


.save v(ref_in) v(div_out) v(p0) v(p1) v(p2) v(p3) v(vctrl) v(cp_en) v(xip.up) v(xip.dn) v(preset1)
+ v(xip.xfilter.c1_top)

* ngspice reads $ as a comment in an included file, so the control block is put in here
CONTROL

.end
