Reference placement of the loop bench logic

* A divided clock with known edges: a steady ring of 357.143 ps divided by 22, as the modulator asks
* for with a zero fraction and dither off. The logic must print a reference edge 0.6 ns ahead of a
* divided edge and drive nothing but its program bits. The control block (from the loop bench, in
* place of the CONTROL line) stops the run every few nanoseconds until the logic has printed, then
* moves the reference, enable and preset sources there and runs on.
.param vdd_lv=1.2 ring=357.143p modulus=22 reference_at=1 enable_at=1

vdiv div_source 0 pulse(0 {vdd_lv} 3n 60p 60p {modulus*ring/2-60p} {modulus*ring})
rdiv div_source div_clk 50
cdiv div_clk 0 10f

* one threshold into the logic
asense [div_clk] [div_d] sense
.model sense adc_bridge in_low={vdd_lv/2} in_high={vdd_lv/2} rise_delay=1p fall_delay=1p

alogic [div_d] [bound_d preset1_d preset0_d enable_d ref_d q3 q2 q1 q0] logic
.model logic d_cosim simulation="ivlng" sim_args=["./logic.vvp"] delay=0.25n

aout [enable_d ref_d preset1_d q3 q2 q1 q0] [cp_en ref_out preset1 p3 p2 p1 p0] drive
.model drive dac_bridge out_low=0 out_high={vdd_lv} t_rise=10p t_fall=10p

* the sources as the loop decks have them
vref ref_clk 0 pulse(0 {vdd_lv} {reference_at} 80p 80p 3.92n 8n)
venable enable_clk 0 pwl(0 0 {enable_at} 0 {enable_at+80e-12} {vdd_lv})
vpreset1 preset_clk 0 pwl(0 0 0.35n 0 0.43n {vdd_lv} {enable_at} {vdd_lv} {enable_at+80e-12} 0)
rref ref_clk 0 1k
renable enable_clk 0 1k
rpreset preset_clk 0 1k

.tran 1p 400n 0 2p
* ngspice reads $ as a comment in an included file, so the control block is put in here
CONTROL

.end
