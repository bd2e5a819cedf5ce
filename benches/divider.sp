Divider bench, moduli, output timing and p sampling window
.include spice/divider.spice
.options method=trap

.param fclk=3.2e9 period={1/fclk} swing=0.3 edge={period/4}
.param write_delay=0.3n
.param mask0=1 mask1=1 mask2=1 mask3=1
.param fixed0=0 fixed1=0 fixed2=0 fixed3=0
.param sequence=0 toggling={1-sequence}

* supplies, ramped because the run starts from zero (uic)
Vdda vdda 0 pwl(0 0 1n {vdd})
Vlv vdd_lv 0 pwl(0 0 1n {vdd_lv})
Vbias bias_supply 0 pwl(0 0 1n {vdd})
Vload load_supply 0 pwl(0 0 1n {vdd_lv})

* stand-in for the bias cell, one unit tail at 250 uA
Ibias bias_supply vbn pwl(0 0 1n 250u)
XQbias vbn vbn vbn_e 0 npn13G2 Nx=1
XRbias vbn_e 0 0 rppd w=1e-6 l=2e-6 m=1 b=0

* ring tap stand-in, CML levels through the load resistance of a ring stage
Vtap_p tap_source_p buffer_supply pulse(0 {-swing} {2n+period/2} {edge} {edge} {period/2-edge} {period})
Vtap_n tap_source_n buffer_supply pulse({-swing} 0 {2n+period/2} {edge} {edge} {period/2-edge} {period})
Rtap_p tap_source_p tap_p 240
Rtap_n tap_source_n tap_n 240
Xtap_wire_p tap_p 0 cparasitic C=10f
Xtap_wire_n tap_n 0 cparasitic C=10f

* div_in buffer on its own supply, so that the divider's current is read alone
Vbuffer buffer_supply 0 pwl(0 0 1n {vdd})
Xdiv_in buffer_supply 0 vbn tap_p tap_n clk_p clk_n phase_buffer
Xclock_wire_p clk_p 0 cparasitic C=10f
Xclock_wire_n clk_n 0 cparasitic C=10f

* modulator stand-in, toggles between two codes on every rising edge of div_out
Aclock [div_out] [div_clock] sense
.model sense adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
Atoggle toggle_b div_clock null null toggle toggle_b write
.model write d_dff(clk_delay={write_delay} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
Adac [toggle] [toggle_a] drive
.model drive dac_bridge(out_low=0 out_high={vdd_lv} out_undef=0.6 t_rise=50p t_fall=50p)

* sequence stand-in, a 4-bit counter on div_out. Bits 1 to 3 are inverted on odd counts,
* so the codes run 0 15 2 13 4 11 6 9 8 7 10 5 12 3 14 1 and include both full steps.
Acount0 count0_b div_clock null null count0 count0_b write
Acarry1 [count1 count0] next1 flip
Acount1 next1 div_clock null null count1 count1_b write
Aripple2 [count1 count0] carry2 both
Acarry2 [count2 carry2] next2 flip
Acount2 next2 div_clock null null count2 count2_b write
Aripple3 [count2 carry2] carry3 both
Acarry3 [count3 carry3] next3 flip
Acount3 next3 div_clock null null count3 count3_b write
Acode1 [count1 count0] code1 flip
Acode2 [count2 count0] code2 flip
Acode3 [count3 count0] code3 flip
.model flip d_xor(rise_delay=1p fall_delay=1p)
.model both d_and(rise_delay=1p fall_delay=1p)
Acodes [count0 code1 code2 code3] [code_a0 code_a1 code_a2 code_a3] drive

* p bits, each the toggle, a fixed level or the sequence, 200 ohm and 50 ps edges
Bp0 p0_source 0 V = {toggling}*({mask0}*v(toggle_a) + {fixed0}*{vdd_lv}) + {sequence}*v(code_a0)
Bp1 p1_source 0 V = {toggling}*({mask1}*v(toggle_a) + {fixed1}*{vdd_lv}) + {sequence}*v(code_a1)
Bp2 p2_source 0 V = {toggling}*({mask2}*v(toggle_a) + {fixed2}*{vdd_lv}) + {sequence}*v(code_a2)
Bp3 p3_source 0 V = {toggling}*({mask3}*v(toggle_a) + {fixed3}*{vdd_lv}) + {sequence}*v(code_a3)
Rp0 p0_source p0 200
Rp1 p1_source p1 200
Rp2 p2_source p2 200
Rp3 p3_source p3 200

* device under test
Xdut vdda vdd_lv 0 vbn clk_p clk_n p0 p1 p2 p3 div_out divider

* output load, one 1.2 V gate and wire, about 10 fF
XMload_p load_out div_out load_supply load_supply sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMload_n load_out div_out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Cload div_out 0 5f

.control
set noaskquit
echo "divider bench: start"

* run 1, 3.2 GHz, codes 0 and 15 on alternate divisions
echo "divider bench: 3.2 GHz, moduli 16 and 31"
alterparam fclk=3.2e9
reset
tran 2p 64n 0 5p uic
let period = 1/3.2e9
let clock_diff = v(clk_p) - v(clk_n)
meas tran clock_first when clock_diff=0 rise=4
let rises = vector(7)
let k = 0
while k < 7
  let edge = k + 3
  meas tran rise_time when v(div_out)=0.6 rise=$&edge
  let rises[k] = rise_time
  let k = k + 1
end
let spans = rises[1,6] - rises[0,5]
let moduli = spans / period
let short = 0
let long = 1
if moduli[1] < moduli[0]
  let short = 1
  let long = 0
end
let modulus_16 = moduli[short]
let modulus_31 = moduli[long]
if abs(moduli[2] - moduli[0]) > 0.01 | abs(moduli[3] - moduli[1]) > 0.01 | abs(moduli[4] - moduli[0]) > 0.01
  echo "divider bench: moduli do not repeat"
  let modulus_16 = 0
  let modulus_31 = 0
end
echo "modulus_16 = $&modulus_16"
echo "modulus_31 = $&modulus_31"
let div_period_16_ns = spans[short] * 1e9
let div_period_31_ns = spans[long] * 1e9
echo "div_period_16_ns = $&div_period_16_ns"
echo "div_period_31_ns = $&div_period_31_ns"

* delay from the rising input clock crossing that launches the first cell's mod_out fall
let mod_diff = v(xdut.mod1_p) - v(xdut.mod1_n)
let delays = vector(7)
let k = 0
while k < 7
  let start = rises[k] - 1n
  meas tran launch when mod_diff=0 fall=1 from=$&start
  let delays[k] = rises[k] - clock_first - floor((launch - clock_first) / period) * period
  let k = k + 1
end
let delay_min = vecmin(delays)
let delay_max = vecmax(delays)
let delay_mean = mean(delays)
set delay_min = $&delay_min
set delay_max = $&delay_max
set delay_mean = $&delay_mean

* supply currents over whole divisions
let window_start = rises[0]
let window_stop = rises[6]
meas tran ivdda avg i(vdda) from=$&window_start to=$&window_stop
meas tran ivlv avg i(vlv) from=$&window_start to=$&window_stop
let supply_vdda_ma = -ivdda * 1e3
let supply_vdd_lv_ma = -ivlv * 1e3
echo "supply_vdda_ma = $&supply_vdda_ma"
echo "supply_vdd_lv_ma = $&supply_vdd_lv_ma"

* p sampling, the closing edge of each swallow latch while its mm is high
let mm1 = v(xdut.xcell1.mm_p) - v(xdut.xcell1.mm_n)
let mm2 = v(xdut.xcell2.mm_p) - v(xdut.xcell2.mm_n)
let clock2 = v(xdut.out1_p) - v(xdut.out1_n)
let sample_first = 1
let sample_last = 1
let j = 0
while j < 6
  let start = rises[j] + 10p
  let stop = rises[j + 1]
  meas tran open1 when mm1=0 rise=1 from=$&start
  meas tran close1 when clock_diff=0 fall=1 from=$&open1
  meas tran open2 when mm2=0 rise=1 from=$&start
  meas tran close2 when clock2=0 fall=1 from=$&open2
  meas tran open3 when v(xdut.mod3)=0.6 rise=1 from=$&start
  meas tran close3 when v(xdut.clk3)=0.6 fall=1 from=$&open3
  meas tran open4 when v(xdut.mod4)=0.6 rise=1 from=$&start
  meas tran close4 when v(xdut.out3)=0.6 fall=1 from=$&open4
  let samples = vector(4)
  let samples[0] = close1
  let samples[1] = close2
  let samples[2] = close3
  let samples[3] = close4
  if vecmax(samples) >= stop
    echo "divider bench: a cell samples p after the division ends"
    let sample_last = -1
  end
  let early = vecmin(samples) - rises[j]
  let late = stop - vecmax(samples)
  if early < sample_first
    let sample_first = early
  end
  if late < sample_last
    let sample_last = late
  end
  let j = j + 1
end
let p_first_sample_ns = sample_first * 1e9
let p_last_sample_to_div_ns = sample_last * 1e9
let p_latest_change_ns = p_first_sample_ns - 3
echo "p_first_sample_ns = $&p_first_sample_ns"
echo "p_last_sample_to_div_ns = $&p_last_sample_to_div_ns"
echo "p_latest_change_ns = $&p_latest_change_ns"

* run 2, 3.2 GHz, codes 6 and 7
echo "divider bench: 3.2 GHz, moduli 22 and 23"
alterparam mask1=0
alterparam mask2=0
alterparam mask3=0
alterparam fixed1=1
alterparam fixed2=1
reset
tran 2p 62n 0 5p uic
let period = 1/3.2e9
let clock_diff = v(clk_p) - v(clk_n)
meas tran clock_first when clock_diff=0 rise=4
let rises = vector(7)
let k = 0
while k < 7
  let edge = k + 3
  meas tran rise_time when v(div_out)=0.6 rise=$&edge
  let rises[k] = rise_time
  let k = k + 1
end
let spans = rises[1,6] - rises[0,5]
let moduli = spans / period
let modulus_22 = moduli[0]
let modulus_23 = moduli[1]
if moduli[1] < moduli[0]
  let modulus_22 = moduli[1]
  let modulus_23 = moduli[0]
end
if abs(moduli[2] - moduli[0]) > 0.01 | abs(moduli[3] - moduli[1]) > 0.01 | abs(moduli[4] - moduli[0]) > 0.01
  echo "divider bench: moduli do not repeat"
  let modulus_22 = 0
  let modulus_23 = 0
end
echo "modulus_22 = $&modulus_22"
echo "modulus_23 = $&modulus_23"
let mod_diff = v(xdut.mod1_p) - v(xdut.mod1_n)
let delays = vector(7)
let k = 0
while k < 7
  let start = rises[k] - 1n
  meas tran launch when mod_diff=0 fall=1 from=$&start
  let delays[k] = rises[k] - clock_first - floor((launch - clock_first) / period) * period
  let k = k + 1
end
let delay_min = $delay_min
let delay_max = $delay_max
if vecmin(delays) < delay_min
  let delay_min = vecmin(delays)
end
if vecmax(delays) > delay_max
  let delay_max = vecmax(delays)
end
let delay_ps = 0.5 * ($delay_mean + mean(delays)) * 1e12
let delay_variation_ps = (delay_max - delay_min) * 1e12
echo "delay_ps = $&delay_ps"
echo "delay_variation_ps = $&delay_variation_ps"

* run 3, 4 GHz, codes 0 and 15
echo "divider bench: 4 GHz, moduli 16 and 31"
alterparam fclk=4e9
alterparam mask1=1
alterparam mask2=1
alterparam mask3=1
alterparam fixed1=0
alterparam fixed2=0
reset
tran 2p 52n 0 4p uic
let period = 1/4e9
let rises = vector(7)
let k = 0
while k < 7
  let edge = k + 3
  meas tran rise_time when v(div_out)=0.6 rise=$&edge
  let rises[k] = rise_time
  let k = k + 1
end
let spans = rises[1,6] - rises[0,5]
let moduli = spans / period
let modulus_16_4ghz = vecmin(moduli)
let modulus_31_4ghz = vecmax(moduli)
echo "modulus_16_4ghz = $&modulus_16_4ghz"
echo "modulus_31_4ghz = $&modulus_31_4ghz"

* run 4, the counted sequence through every code at 3.2 GHz
echo "divider bench: 3.2 GHz, moduli 16 to 31 in sequence"
alterparam fclk=3.2e9
alterparam sequence=1
reset
let stop = 5n + 560 / 3.2e9
let step = 1 / (60 * 3.2e9)
tran 2p $&stop 0 $&step uic
let period = 1 / 3.2e9
let clock_diff = v(clk_p) - v(clk_n)
let mod_diff = v(xdut.mod1_p) - v(xdut.mod1_n)
meas tran clock_first when clock_diff=0 rise=4

* rises, falls, launch delays and the code written after each rise, past the bias settling
let rises = vector(19)
let falls = vector(18)
let codes = vector(19)
let delays = vector(19)
let k = 0
while k < 19
  let edge = k + 5
  meas tran rise_time when v(div_out)=0.6 rise=$&edge
  let rises[k] = rise_time
  let start = rise_time - 1n
  meas tran launch when mod_diff=0 fall=1 from=$&start
  let delays[k] = rise_time - clock_first - floor((launch - clock_first) / period) * period
  let sample = rise_time + 1n
  meas tran level0 find v(p0) at=$&sample
  meas tran level1 find v(p1) at=$&sample
  meas tran level2 find v(p2) at=$&sample
  meas tran level3 find v(p3) at=$&sample
  let codes[k] = (level0 gt 0.6) + 2 * (level1 gt 0.6) + 4 * (level2 gt 0.6) + 8 * (level3 gt 0.6)
  if k < 18
    meas tran fall_time when v(div_out)=0.6 fall=1 from=$&rise_time
    let falls[k] = fall_time
  end
  let k = k + 1
end
echo "divider bench: codes written $&codes"

* a code written at one rise sets the modulus of the division after next
let moduli = (rises[1,18] - rises[0,17]) / period
let visited = vector(16) * 0
let errors = 0
let j = 1
while j < 18
  let expected = 16 + codes[j - 1]
  if abs(moduli[j] - expected) > 0.01
    let found = moduli[j]
    echo "divider bench: division $&j has modulus $&found, not $&expected"
    let errors = errors + 1
  else
    let code = codes[j - 1]
    let visited[code] = 1
  end
  let j = j + 1
end

* levels of div_out and spread of its launch delay
let highs = falls - rises[0,17]
let lows = rises[1,18] - falls
let sequence_errors = errors
let sequence_moduli = mean(visited) * 16
let min_high_ns = vecmin(highs) * 1e9
let min_low_ns = vecmin(lows) * 1e9
let delay_spread_ps = (vecmax(delays) - vecmin(delays)) * 1e12
echo "sequence_errors = $&sequence_errors"
echo "sequence_moduli = $&sequence_moduli"
echo "min_high_ns = $&min_high_ns"
echo "min_low_ns = $&min_low_ns"
echo "delay_spread_ps = $&delay_spread_ps"
echo "divider bench: done"
.endc
.end
