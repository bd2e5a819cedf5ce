Settling run's divider as an XSPICE state machine

* A steady 2.8 GHz ring clock into the divider of the loop bench's settling run, with the program bits at
* 0110 (22) until 40 ns and 1001 (25) from then on. Every division must count its word, which the divider
* loads at each divided edge from the bits as they stand, and the output is low for the last seven ring cycles.
.param vdd_lv=1.2

vcontrol control 0 1
aring control ring_clk oscillator
.model oscillator d_osc(cntl_array=[0 2] freq_array=[2.8e9 2.8e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

vp3 p3_source 0 pwl(0 0 40n 0 40.01n {vdd_lv})
vp2 p2_source 0 pwl(0 {vdd_lv} 40n {vdd_lv} 40.01n 0)
vp1 p1_source 0 pwl(0 {vdd_lv} 40n {vdd_lv} 40.01n 0)
vp0 p0_source 0 pwl(0 0 40n 0 40.01n {vdd_lv})
abits [p3_source p2_source p1_source p0_source] [q3 q2 q1 q0] sense
.model sense adc_bridge in_low={vdd_lv/2} in_high={vdd_lv/2} rise_delay=1p fall_delay=1p

adivider [q3 q2 q1 q0] ring_clk NULL [div_d] divider
.model divider d_state(state_file="divider.states" reset_state=6 clk_delay=0.25n reset_delay=0.25n)

awaves [ring_clk div_d] [ring divided] wave
.model wave dac_bridge out_low=0 out_high={vdd_lv} t_rise=20p t_fall=20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 120n 0 5p
wrdata waves.txt v(ring) v(divided)
.endc

.end
