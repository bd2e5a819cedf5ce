Co-simulated clock edges against analog edges

* 25 rising edges with slow, slightly bent ramps, through the bridge form that the loop bench uses.
* A counter in the co-simulated module must count 25.
.param vdd_lv=1.2

vclock clock_source 0 pulse(0 {vdd_lv} 5n 2n 2n 4n 12n 25)
rclock clock_source clock 1k
cclock clock 0 200f

asense [clock] [clock_d] sense
.model sense adc_bridge in_low={vdd_lv/2} in_high={vdd_lv/2} rise_delay=1p fall_delay=1p

acount [clock_d] [c7 c6 c5 c4 c3 c2 c1 c0] count
.model count d_cosim simulation="ivlng" sim_args=["./count.vvp"] delay=10p

aout [c7 c6 c5 c4 c3 c2 c1 c0] [a7 a6 a5 a4 a3 a2 a1 a0] drive
.model drive dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p

.control
set num_threads=1
tran 10p 320n 0 50p
let edges = v(a0) + 2*v(a1) + 4*v(a2) + 8*v(a3) + 16*v(a4) + 32*v(a5) + 64*v(a6) + 128*v(a7)
meas tran counted find edges at=319n
.endc

.end
