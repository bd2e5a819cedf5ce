Divider sequence bench, every modulus 16 to 31 from the ring's lowest band to its top
.include spice/divider.spice
.options method=trap

* Ring figures at each corner, from the ring bench on the extracted ring (curve_fmin_ghz and
* curve_fmax_ghz, the tt, slow and fast ring runs of run W in the README). Update them when the
* ring changes.
*
*   corner  vdd      lowest band       top of the curves
.param ring_low_slow = 1.537e9   ring_top_slow = 3.820e9
.param ring_low_tt   = 1.845e9   ring_top_tt   = 4.947e9
.param ring_low_fast = 2.216e9   ring_top_fast = 6.174e9

* pick the corner by its analog supply, and clock at the lowest band and at 1.1 times the top
.param low_clock={vdd < 2.44 ? ring_low_slow : vdd > 2.56 ? ring_low_fast : ring_low_tt}
.param top_clock={1.1 * (vdd < 2.44 ? ring_top_slow : vdd > 2.56 ? ring_top_fast : ring_top_tt)}
.csparam low_clock={low_clock}
.csparam top_clock={top_clock}

.param fclk=2.4e9 period={1/fclk} swing=0.3 edge={period/4}
.param write_delay=0.3n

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

* div_in buffer
Vbuffer buffer_supply 0 pwl(0 0 1n {vdd})
Xdiv_in buffer_supply 0 vbn tap_p tap_n clk_p clk_n phase_buffer
Xclock_wire_p clk_p 0 cparasitic C=10f
Xclock_wire_n clk_n 0 cparasitic C=10f

* sequence stand-in, a 4-bit counter on div_out. Bits 1 to 3 are inverted on odd counts,
* so the codes run 0 15 2 13 4 11 6 9 8 7 10 5 12 3 14 1 and include both full steps.
Aclock [div_out] [div_clock] sense
.model sense adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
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
.model write d_dff(clk_delay={write_delay} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model flip d_xor(rise_delay=1p fall_delay=1p)
.model both d_and(rise_delay=1p fall_delay=1p)
Acodes [count0 code1 code2 code3] [code_a0 code_a1 code_a2 code_a3] drive
.model drive dac_bridge(out_low=0 out_high={vdd_lv} out_undef=0.6 t_rise=50p t_fall=50p)

* end of the run, a 5-bit count of div_out rises held clear until settling ends. It reaches 18
* at the last rise that the check reads, and the run stops there.
.param settle=4n
.csparam settle={settle}
Vsettling settling_level 0 pwl(0 {vdd_lv} {settle} {vdd_lv} {settle+1p} 0)
Asettling [settling_level] [settling] sense
Arun0 run0_b div_clock null settling run0 run0_b tally
Arun1 run1_b run0_b null settling run1 run1_b tally
Arun2 run2_b run1_b null settling run2 run2_b tally
Arun3 run3_b run2_b null settling run3 run3_b tally
Arun4 run4_b run3_b null settling run4 run4_b tally
Afinal [run4 run1] final both
Afinal_level [final] [final_level] drive
.model tally d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* p bits through 200 ohm, 50 ps edges
Rp0 code_a0 p0 200
Rp1 code_a1 p1 200
Rp2 code_a2 p2 200
Rp3 code_a3 p3 200

* device under test
Xdut vdda vdd_lv 0 vbn clk_p clk_n p0 p1 p2 p3 div_out divider

* output load, one 1.2 V gate and wire, about 10 fF
XMload_p load_out div_out load_supply load_supply sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMload_n load_out div_out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Cload div_out 0 5f

.control
set noaskquit
echo "divider sequence bench: start"

* Every clock runs with a largest step of 5 ps, whatever its period. A longer step across a
* CML edge can make the HBTs' self-heating run away in the Newton iteration, and ngspice then
* stops with "timestep too small" (design note "Divider sequence time step").

* Every code is written once in 16 divisions. The run stops at the 18th rise after settling,
* and its length only bounds a divider that stops: the settling time, the division in
* progress, the one that reads the first code, all 16 and a margin.
let divisions = 16
let sequence_errors = 0
let sequence_divisions = 0
let high_min_ns = 1000
let low_min_ns = 1000

foreach clock 2.4e9 $&low_clock $&top_clock
  let clock_ghz = $clock / 1e9
  echo "divider sequence bench: $&clock_ghz GHz, moduli 16 to 31"
  alterparam fclk=$clock
  reset
  let period = 1 / $clock
  let longest = settle + (31 + 31 + 376 + 4) * period
  delete all
  stop when v(final_level) > 0.6
  tran 2p $&longest 0 5p uic
  let end = time[length(time) - 1]

  * count rises of div_out by the sample points, so that no measure can miss
  let high = v(div_out) gt 0.6
  let last = length(high) - 1
  let before = last - 1
  let rising = (high[1,$&last] - high[0,$&before]) gt 0.5
  let later = time[1,$&last] gt settle
  let found = mean(rising * later) * last
  let skipped = mean(rising) * last - found
  let wanted = divisions + 2
  if found < wanted
    echo "divider sequence bench: div_out rose $&found times after settling, not $&wanted"
  end
  let usable = found
  if usable > wanted
    let usable = wanted
  end

  * rises after settling, and the code read 1 ns after each
  let rises = vector(wanted) * 0
  let falls = vector(wanted) * 0
  let codes = vector(wanted) * 0
  let k = 0
  while k < usable
    let edge = skipped + k + 1
    meas tran rise_time when v(div_out)=0.6 rise=$&edge
    let rises[k] = rise_time
    if k < usable - 1
      meas tran fall_time when v(div_out)=0.6 fall=1 from=$&rise_time
      let falls[k] = fall_time
    end
    let sample = rise_time + 1n
    if sample < end
      meas tran level0 find v(p0) at=$&sample
      meas tran level1 find v(p1) at=$&sample
      meas tran level2 find v(p2) at=$&sample
      meas tran level3 find v(p3) at=$&sample
      let codes[k] = (level0 gt 0.6) + 2 * (level1 gt 0.6) + 4 * (level2 gt 0.6) + 8 * (level3 gt 0.6)
    end
    let k = k + 1
  end

  * take div_out's shortest high and low levels between the rises read
  let clock_high_ns = 1000
  let clock_low_ns = 1000
  let k = 0
  while k < usable - 1
    let high_ns = (falls[k] - rises[k]) * 1e9
    let low_ns = (rises[k + 1] - falls[k]) * 1e9
    if high_ns < clock_high_ns
      let clock_high_ns = high_ns
    end
    if low_ns < clock_low_ns
      let clock_low_ns = low_ns
    end
    let k = k + 1
  end
  echo "divider sequence bench: $&clock_ghz GHz, div_out high for at least $&clock_high_ns ns and low for at least $&clock_low_ns ns"
  if clock_high_ns < high_min_ns
    let high_min_ns = clock_high_ns
  end
  if clock_low_ns < low_min_ns
    let low_min_ns = clock_low_ns
  end

  * a code read at one rise sets the modulus of the division after the next rise
  let errors = 0
  let checked = 0
  let j = 1
  while j <= divisions
    if j + 1 < usable
      let expected = 16 + codes[j - 1]
      let modulus = (rises[j + 1] - rises[j]) / period
      if abs(modulus - expected) > 0.01
        echo "divider sequence bench: division $&j has modulus $&modulus, not $&expected"
        let errors = errors + 1
      end
      let checked = checked + 1
    else
      echo "divider sequence bench: division $&j missing"
      let errors = errors + 1
    end
    let j = j + 1
  end
  echo "divider sequence bench: $&clock_ghz GHz, $&errors wrong of $&divisions, $&checked measured"
  let sequence_errors = sequence_errors + errors
  let sequence_divisions = sequence_divisions + checked
end

let low_clock_ghz = low_clock / 1e9
let top_clock_ghz = top_clock / 1e9
echo "low_clock_ghz = $&low_clock_ghz"
echo "top_clock_ghz = $&top_clock_ghz"
echo "div_out_high_min_ns = $&high_min_ns"
echo "div_out_low_min_ns = $&low_min_ns"
echo "sequence_errors = $&sequence_errors"
echo "sequence_divisions = $&sequence_divisions"
echo "divider sequence bench: done"
.endc
.end
