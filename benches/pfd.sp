pfd bench, pump charge against phase error

* set the reference period, first edge, source edges, divider low level and cp_en release
.param tref=8n tfirst=4n tedge=60p tlow=1.5n ten=1n err=0
.param vmid={0.48*vdd}

* feed the supplies, the detector from its own sources
vdda vdda 0 {vdd}
vlv vdd_lv 0 {vdd_lv}
vss vss 0 0
vdda_pfd vdda_pfd 0 {vdd}
vlv_pfd vlv_pfd 0 {vdd_lv}

* drive the reference, 1.2 V CMOS through 500 Ohm
vref ref_s 0 pulse(0 {vdd_lv} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
rref ref_s ref_in 500

* drive the divided clock low for tlow before each rising edge, through 500 Ohm
* The rising edge crosses mid-level at tfirst + err, so err > 0 means the reference leads.
vdiv div_s 0 pulse({vdd_lv} 0 {tfirst+err-tlow} {tedge} {tedge} {tlow-tedge} {tref})
rdiv div_s div_in 500

* release the detector enable through 500 Ohm
vcpen cp_en_s 0 pulse(0 {vdd_lv} {ten} {tedge} {tedge} 1 2)
rcpen cp_en_s cp_en 500

* connect the detector
xpfd vdda_pfd vlv_pfd vss ref_in div_in cp_en up upb dn dnb pfd

* bias the pump with 50 uA from a mirror on its own supply
vib vib 0 {vdd}
iib ib_d 0 50u
xmib_d ib_d ib_d vib vib sg13_hv_pmos w=10u l=2u ng=1 m=1
xmib_o ib_cp ib_d vib vib sg13_hv_pmos w=10u l=2u ng=1 m=1
cib_d ib_d vib 200f

* run the pump at code 39, enabled, with the preset released
xcp vdda vdd_lv vss ib_cp up upb dn dnb vdd_lv vdd_lv vdd_lv vss vss vdd_lv vss vdd_lv vss vss
+ vctrl vctrl_low vctrl_high cp

* hold vctrl at v_mid and read the pump's output as the source current
vhold vctrl 0 {vmid}

* load the comparator outputs with synchroniser inputs
xmlp1 lo1 vctrl_low vdd_lv vdd_lv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmln1 lo1 vctrl_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmlp2 lo2 vctrl_high vdd_lv vdd_lv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmln2 lo2 vctrl_high vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* Give every node 1 TOhm to ground, because at ff and -40 C the nodes between
* off switches leak only attoamperes and ngspice finds no operating point without it.
.options method=trap rshunt=1e12

.control
set num_threads=1
setplot new
set store = $curplot
let missing = 0
let vd = 0
let vl = 0
let qzero = 0

* take the thresholds at this corner
op
let {$store}.vd = v(vdda)
let {$store}.vl = v(vdd_lv)
setplot $store
let hv = vd / 2
let lv = vl / 2
set hv = "$&hv"
set lv = "$&lv"

* list the phase errors in ps
* Each is offset by 3000 because compose reads a leading minus as a subtraction.
compose errs values 1000 1500 2000 2300 2500 2700 2800 2820 2840 2860 2880 2900 2920 2940 2960 2980 3000 3020 3040 3060 3080 3100 3120 3140 3160 3180 3200 3300 3500 3700 4000 4500 5000
let errs = errs - 3000
let npts = length(errs)
let charge = errs * 0
let placed = errs * 0

* sweep the phase error, three cycles a point, charge over the third
echo "pfd bench: phase sweep over $&npts points"
let i = 0
while i < npts
  setplot $store
  let e = errs[i]
  let es = e * 1e-12
  alterparam err = $&es
  reset
  tran 1p 24n 0 5p
  set sweep = $curplot
  meas tran qraw integ i(vhold) from=16n to=24n
  meas tran tref3 when v(ref_in)=$lv rise=3
  meas tran tdiv3 when v(div_in)=$lv rise=3
  let ok = 0
  let qv = 0
  let pv = 0
  if length(qraw) = 1 and length(tref3) = 1 and length(tdiv3) = 1
    let ok = 1
    let qv = qraw * 1e15
    let pv = (tdiv3 - tref3) * 1e12
  end
  setplot $store
  let charge[i] = {$sweep}.qv
  let placed[i] = {$sweep}.pv
  let missing = missing + 1 - {$sweep}.ok
  let ae = abs(e)
  let q = charge[i]
  if e < 0
    set label = m$&ae
  else
    set label = p$&ae
  end
  echo "q_fc_at_{$label}ps = $&q"

  * measure pulse widths, delays and reset timing at zero error
  if e = 0
    setplot $sweep
    meas tran up_rise when v(up)=$hv rise=3
    meas tran up_fall when v(up)=$hv fall=3
    meas tran dn_rise when v(dn)=$hv rise=3
    meas tran dn_fall when v(dn)=$hv fall=3
    meas tran upb_fall when v(upb)=$hv fall=3
    meas tran upb_rise when v(upb)=$hv rise=3
    meas tran dnb_fall when v(dnb)=$hv fall=3
    meas tran dnb_rise when v(dnb)=$hv rise=3
    meas tran rst_rise when v(xpfd.rst)=$lv rise=3
    meas tran idda avg i(vdda_pfd) from=16n to=24n
    meas tran idd_lv avg i(vlv_pfd) from=16n to=24n
    let later = up_rise
    if dn_rise > up_rise
      let later = dn_rise
    end
    let earlier_fall = up_fall
    if dn_fall < up_fall
      let earlier_fall = dn_fall
    end
    let up_width_ps = (up_fall - up_rise) * 1e12
    let dn_width_ps = (dn_fall - dn_rise) * 1e12
    let min_pulse_ps = up_width_ps
    if dn_width_ps < up_width_ps
      let min_pulse_ps = dn_width_ps
    end
    let both_high_ps = (earlier_fall - later) * 1e12
    let delay_ref_up_ps = (up_rise - tref3) * 1e12
    let delay_div_dn_ps = (dn_rise - tdiv3) * 1e12
    let reset_delay_ps = (rst_rise - later) * 1e12
    let skew_up_upb_rise_ps = (upb_fall - up_rise) * 1e12
    let skew_up_upb_fall_ps = (upb_rise - up_fall) * 1e12
    let skew_dn_dnb_rise_ps = (dnb_fall - dn_rise) * 1e12
    let skew_dn_dnb_fall_ps = (dnb_rise - dn_fall) * 1e12
    let idda_ua = -idda * 1e6
    let idd_lv_ua = -idd_lv * 1e6
    foreach name up_width_ps dn_width_ps min_pulse_ps both_high_ps delay_ref_up_ps delay_div_dn_ps reset_delay_ps skew_up_upb_rise_ps skew_up_upb_fall_ps skew_dn_dnb_rise_ps skew_dn_dnb_fall_ps idda_ua idd_lv_ua
      let value = $name
      echo "$name = $&value"
    end
    let {$store}.qzero = {$store}.q
  end
  setplot $store
  let i = i + 1
end

* check the divided edge against its setting
setplot $store
let placement_error_ps = vecmax(abs(placed - errs))
echo "placement_error_ps = $&placement_error_ps"

* find where the net charge crosses zero, the lock point of the offset current
let lock_point_ps = 10000
let k = 0
while k < npts - 1
  let qa = charge[k]
  let qb = charge[k + 1]
  if qa <= 0 and qb > 0
    let lock_point_ps = errs[k] - qa * (errs[k + 1] - errs[k]) / (qb - qa)
  end
  let k = k + 1
end
if lock_point_ps > 5000
  let missing = missing + 1
end
echo "lock_point_ps = $&lock_point_ps"

* compare the gain near zero with the gain beyond 200 ps, in uA
let gain_zero_ua = 1000 * (charge[21] - charge[11]) / 200
let gain_far_ua = 1000 * ((charge[32] - charge[26]) + (charge[6] - charge[0])) / 3600
let gain_zero_over_far = gain_zero_ua / gain_far_ua
echo "gain_zero_ua = $&gain_zero_ua"
echo "gain_far_ua = $&gain_far_ua"
echo "gain_zero_over_far = $&gain_zero_over_far"

* find the largest and smallest 20 ps slope within 200 ps
let k = 6
let step_max = 0
let step_min = 10
while k < 26
  let slope = 1000 * (charge[k + 1] - charge[k]) / (errs[k + 1] - errs[k]) / gain_far_ua
  if slope > step_max
    let step_max = slope
  end
  if slope < step_min
    let step_min = slope
  end
  let k = k + 1
end
echo "gain_step_max_over_far = $&step_max"
echo "gain_step_min_over_far = $&step_min"

* repeat zero error with the old 350 ps divider pulse
echo "pfd bench: 350 ps divider pulse"
alterparam err = 0
alterparam tlow = 350p
reset
tran 1p 24n 0 5p
meas tran qshort integ i(vhold) from=16n to=24n
meas tran sdn_rise when v(dn)=$hv rise=3
meas tran sdn_fall when v(dn)=$hv fall=3
if length(qshort) = 1 and length(sdn_rise) = 1 and length(sdn_fall) = 1
  let short_div_dn_width_ps = (sdn_fall - sdn_rise) * 1e12
  let short_div_q_fc = qshort * 1e15
  let short_div_q_shift_fc = short_div_q_fc - {$store}.qzero
  echo "short_div_dn_width_ps = $&short_div_dn_width_ps"
  echo "short_div_q_fc = $&short_div_q_fc"
  echo "short_div_q_shift_fc = $&short_div_q_shift_fc"
else
  let {$store}.missing = {$store}.missing + 1
end

* hold cp_en low with both clocks running and the reference 500 ps ahead
echo "pfd bench: cp_en held low"
alterparam tlow = 1.5n
alterparam err = 500p
alterparam ten = 30n
reset
tran 1p 24n 0 5p
meas tran held_up_max_v max v(up) from=1n to=24n
meas tran held_dn_max_v max v(dn) from=1n to=24n
meas tran held_upb_min_v min v(upb) from=1n to=24n
meas tran held_dnb_min_v min v(dnb) from=1n to=24n
let held_low = 0
let vd_held = {$store}.vd - 0.1
if held_up_max_v < 0.1 and held_dn_max_v < 0.1 and held_upb_min_v > vd_held and held_dnb_min_v > vd_held
  let held_low = 1
end
foreach name held_up_max_v held_dn_max_v held_upb_min_v held_dnb_min_v
  let value = $name
  echo "$name = $&value"
end
echo "held_low = $&held_low"

setplot $store
echo "missing_measures = $&missing"
rusage totaltime
.endc
.end
