Co-simulated program bits with one edge lost on the way

* The loop bench logic on a steady divided clock at N = 22.4, released at the first divided edge after 20 ns.
* Its four program bits reach the analog side through bridges and kit-style ramps, but a gate holds p0 low
* from 143 to 154 ns, over one whole pulse of it, as a time step that ngspice rejected would lose it. The
* bench's edge count must find that pulse missing and every other edge arrived.
.param vdd_lv=1.2 ring=357.143p modulus=22

vdiv div_source 0 pulse(0 {vdd_lv} 3n 60p 60p {modulus*ring/2-60p} {modulus*ring})
rdiv div_source div_clk 50
cdiv div_clk 0 10f

* one threshold into the logic
asense [div_clk] [div_d] sense
.model sense adc_bridge in_low={vdd_lv/2} in_high={vdd_lv/2} rise_delay=1p fall_delay=1p

alogic [div_d] [bound_d preset1_d preset0_d enable_d ref_d q3 q2 q1 q0] logic
.model logic d_cosim simulation="ivlng" sim_args=["./logic.vvp"] delay=0.25n

* the blocked pulse
vpass pass_source 0 pwl(0 {vdd_lv} 143n {vdd_lv} 143.01n 0 154n 0 154.01n {vdd_lv})
apass [pass_source] [pass_d] sense
ablock [q0 pass_d] blocked_d gate
.model gate d_and(rise_delay=1p fall_delay=1p)

adrive [blocked_d q1 q2 q3] [p0 p1 p2 p3] drive
.model drive dac_bridge out_low=0 out_high={vdd_lv} t_rise=80p t_fall=80p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 200n 0 5p
wrdata waves.txt v(p0) v(p1) v(p2) v(p3)
.endc

.end
