Charge pump bench
* supplies
Vdda vdda 0 {vdd}
Vlv vdd_lv 0 {vdd_lv}
Vss vss 0 0

* bias cell output for ib_cp, on its own supply so that i(vdda) is the pump alone
Vib vib 0 {vdd}
Iib ib_d 0 50u
XMib_d ib_d ib_d vib vib sg13_hv_pmos w=10u l=2u ng=1 m=1
XMib_o ib_cp ib_d vib vib sg13_hv_pmos w=10u l=2u ng=1 m=1
Cib_d ib_d vib 200f

* pump under test, loaded by the loop filter
Xcp vdda vdd_lv vss ib_cp up upb dn dnb pump0 pump1 pump2 pump3 pump4 pump5 pump6 cp_en preset0 preset1
+ vctrl vctrl_low vctrl_high cp
Vmeas vctrl vload 0
Xfilt vload vss filter

* hold vctrl for the static tests, released at 0.2 us in the transient
Vhold vh 0 dc 1.2
Vholdctl hctl 0 dc 1 pwl(0 1 0.2u 1 0.201u 0)
Shold vload vh hctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e15

* PFD outputs, 2.5 V with 50 ps edges through 300 Ohm
Vup up_s 0 dc 0 pwl(0 0 12.5u 0 12.50005u {vdd} 12.505u {vdd} 12.50505u 0)
Vupb upb_s 0 dc {vdd} pwl(0 {vdd} 12.5u {vdd} 12.50005u 0 12.505u 0 12.50505u {vdd})
Vdn dn_s 0 dc 0 pwl(0 0 12.6u 0 12.60005u {vdd} 12.605u {vdd} 12.60505u 0)
Vdnb dnb_s 0 dc {vdd} pwl(0 {vdd} 12.6u {vdd} 12.60005u 0 12.605u 0 12.60505u {vdd})
Rup up_s up 300
Rupb upb_s upb 300
Rdn dn_s dn 300
Rdnb dnb_s dnb 300

* timing marks that keep the time step short across the pulses
Vmark mark 0 pulse(0 1 12.45u 50p 50p 0.2n 0.5n)
Rmark mark 0 1k

* logic pins, 1.2 V through 1 kOhm, code 39
Vpump0 pump0_s 0 dc {vdd_lv}
Vpump1 pump1_s 0 dc {vdd_lv}
Vpump2 pump2_s 0 dc {vdd_lv}
Vpump3 pump3_s 0 dc 0
Vpump4 pump4_s 0 dc 0
Vpump5 pump5_s 0 dc {vdd_lv}
Vpump6 pump6_s 0 dc 0
Vcp_en cp_en_s 0 dc {vdd_lv} pwl(0 0 12.2u 0 12.2001u {vdd_lv})
Vpreset0 preset0_s 0 dc 0 pwl(0 0 4.2u 0 4.2001u {vdd_lv} 12.2u {vdd_lv} 12.2001u 0)
Vpreset1 preset1_s 0 dc 0 pwl(0 0 0.2u 0 0.2001u {vdd_lv} 4.2u {vdd_lv} 4.2001u 0 8.2u 0 8.2001u {vdd_lv} 12.2u {vdd_lv} 12.2001u 0)
Rpump0 pump0_s pump0 1k
Rpump1 pump1_s pump1 1k
Rpump2 pump2_s pump2 1k
Rpump3 pump3_s pump3 1k
Rpump4 pump4_s pump4 1k
Rpump5 pump5_s pump5 1k
Rpump6 pump6_s pump6 1k
Rcp_en cp_en_s cp_en 1k
Rpreset0 preset0_s preset0 1k
Rpreset1 preset1_s preset1 1k

* synchroniser inputs on the comparator outputs
XMlp1 lo1 vctrl_low vdd_lv vdd_lv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMln1 lo1 vctrl_low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMlp2 lo2 vctrl_high vdd_lv vdd_lv sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMln2 lo2 vctrl_high vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.options method=trap rshunt=1e12

.control
setplot new
set store = $curplot
let vd = 0
let vl = 0
let vmid_nom = 0
let plo = 0
let pmid = 0

* idle supply current, code 39, released
echo "cp bench: supply current"
op
let idd_vdda_ua = -i(vdda) * 1e6
let idd_lv_ua = -i(vlv) * 1e6
print idd_vdda_ua idd_lv_ua
let {$store}.vd = v(vdda)
let {$store}.vl = v(vdd_lv)
let {$store}.vmid_nom = 0.48 * v(vdda)
setplot $store
let zero = 0

* sweep each code with up, then with down
foreach code 0 39 127
  echo "cp bench: pump currents at code $code"
  setplot $store
  let c = $code
  let unit_ideal = (c + 1) * 1.25e-6
  foreach k 0 1 2 3 4 5 6
    let b = vl * (floor(c / 2^$k) - 2 * floor(c / 2^($k + 1)))
    alter vpump$k dc = $&b
  end

  * read the offset source with both switches off
  alter vup dc = $&zero
  alter vupb dc = $&vd
  alter vdn dc = $&zero
  alter vdnb dc = $&vd
  dc vhold 0.6 1.8 0.01
  set offplot = $curplot
  let ioff = i(vmeas)
  meas dc ioff_c{$code}_v070 find ioff at=0.70
  meas dc ioff_c{$code}_v120 find ioff at=1.20
  meas dc ioff_c{$code}_v165 find ioff at=1.65
  let offset_ua_c{$code} = ioff_c{$code}_v120 * 1e6
  let offset_units_c{$code} = ioff_c{$code}_v120 / 1.25e-6
  let offset_span_pct_c{$code} = 100 * (ioff_c{$code}_v070 - ioff_c{$code}_v165) / ioff_c{$code}_v120
  print offset_ua_c{$code} offset_units_c{$code} offset_span_pct_c{$code}

  * take the offset off the switched currents
  setplot $store
  alter vup dc = $&vd
  alter vupb dc = $&zero
  dc vhold 0.6 1.8 0.01
  set upplot = $curplot
  let iup = i(vmeas) - {$offplot}.ioff
  meas dc iup_c{$code}_v070 find iup at=0.70
  meas dc iup_c{$code}_v120 find iup at=1.20
  meas dc iup_c{$code}_v165 find iup at=1.65
  meas dc iup_c{$code}_v170 find iup at=1.70
  let iup_err_pct_c{$code} = 100 * (iup_c{$code}_v120 / {$store}.unit_ideal - 1)
  let iup_span_pct_c{$code} = 100 * (iup_c{$code}_v070 - iup_c{$code}_v165) / iup_c{$code}_v120
  let iup_span170_pct_c{$code} = 100 * (iup_c{$code}_v070 - iup_c{$code}_v170) / iup_c{$code}_v120
  print iup_err_pct_c{$code} iup_span_pct_c{$code} iup_span170_pct_c{$code}

  setplot $store
  alter vup dc = $&zero
  alter vupb dc = $&vd
  alter vdn dc = $&vd
  alter vdnb dc = $&zero
  dc vhold 0.6 1.8 0.01
  let idn = {$offplot}.ioff - i(vmeas)
  meas dc idn_c{$code}_v070 find idn at=0.70
  meas dc idn_c{$code}_v120 find idn at=1.20
  meas dc idn_c{$code}_v165 find idn at=1.65
  meas dc idn_c{$code}_v170 find idn at=1.70
  let idn_err_pct_c{$code} = 100 * (idn_c{$code}_v120 / {$store}.unit_ideal - 1)
  let idn_span_pct_c{$code} = 100 * (idn_c{$code}_v165 - idn_c{$code}_v070) / idn_c{$code}_v120
  let idn_span170_pct_c{$code} = 100 * (idn_c{$code}_v170 - idn_c{$code}_v070) / idn_c{$code}_v120
  print idn_err_pct_c{$code} idn_span_pct_c{$code} idn_span170_pct_c{$code}
  let mismatch_pct_c{$code}_v070 = 200 * ({$upplot}.iup_c{$code}_v070 - idn_c{$code}_v070) / ({$upplot}.iup_c{$code}_v070 + idn_c{$code}_v070)
  let mismatch_pct_c{$code}_v120 = 200 * ({$upplot}.iup_c{$code}_v120 - idn_c{$code}_v120) / ({$upplot}.iup_c{$code}_v120 + idn_c{$code}_v120)
  let mismatch_pct_c{$code}_v165 = 200 * ({$upplot}.iup_c{$code}_v165 - idn_c{$code}_v165) / ({$upplot}.iup_c{$code}_v165 + idn_c{$code}_v165)
  let mismatch_pct_c{$code}_v170 = 200 * ({$upplot}.iup_c{$code}_v170 - idn_c{$code}_v170) / ({$upplot}.iup_c{$code}_v170 + idn_c{$code}_v170)
  print mismatch_pct_c{$code}_v070 mismatch_pct_c{$code}_v120 mismatch_pct_c{$code}_v165 mismatch_pct_c{$code}_v170
end

* leakage with cp_en low, both switch states
echo "cp bench: leakage"
setplot $store
alter vcp_en dc = $&zero
dc vhold 0.7 1.7 0.01
let ileak = abs(i(vmeas)) * 1e9
meas dc leak_dn_state_na max ileak
setplot $store
alter vup dc = $&vd
alter vupb dc = $&zero
alter vdn dc = $&zero
alter vdnb dc = $&vd
dc vhold 0.7 1.7 0.01
let ileak = abs(i(vmeas)) * 1e9
meas dc leak_up_state_na max ileak

* leakage with cp_en high at code 0, less the unit leg's and the offset source's own currents
echo "cp bench: leakage with the pump enabled"
setplot $store
alter vcp_en dc = $&vl
foreach k 0 1 2 3 4 5 6
  alter vpump$k dc = $&zero
end
save all @n.xcp.xmpc_u.nsg13_hv_pmos[ids] @n.xcp.xmnc_u.nsg13_hv_nmos[ids] @n.xcp.xmpc_off.nsg13_hv_pmos[ids]
dc vhold 0.7 1.7 0.01
let iunit = @n.xcp.xmpc_u.nsg13_hv_pmos[ids]
let ioffset = @n.xcp.xmpc_off.nsg13_hv_pmos[ids]
let ileak = abs(i(vmeas) - iunit - ioffset) * 1e9
meas dc leak_en_up_state_na max ileak
setplot $store
alter vup dc = $&zero
alter vupb dc = $&vd
alter vdn dc = $&vd
alter vdnb dc = $&zero
dc vhold 0.7 1.7 0.01
let iunit = @n.xcp.xmnc_u.nsg13_hv_nmos[ids]
let ioffset = @n.xcp.xmpc_off.nsg13_hv_pmos[ids]
let ileak = abs(i(vmeas) + iunit - ioffset) * 1e9
meas dc leak_en_dn_state_na max ileak

* restore cp_en low, the up state and code 127
setplot $store
alter vcp_en dc = $&zero
alter vup dc = $&vd
alter vupb dc = $&zero
alter vdn dc = $&zero
alter vdnb dc = $&vd
foreach k 0 1 2 3 4 5 6
  alter vpump$k dc = $&vl
end

* window comparators, sweeping up then down
echo "cp bench: window comparators"
setplot $store
alter vup dc = $&zero
alter vupb dc = $&vd
dc vhold 0.5 1.0 0.001
let low_out = v(vctrl_low) - {$store}.vl / 2
meas dc low_clear_v when low_out=0 fall=1
set lowrise = $curplot
dc vhold 1.0 0.5 -0.001
let low_out = v(vctrl_low) - {$store}.vl / 2
meas dc low_set_v when low_out=0 rise=1
let low_hyst_mv = 1000 * ({$lowrise}.low_clear_v - low_set_v)
let low_center_vs_vmid = (({$lowrise}.low_clear_v + low_set_v) / 2) - {$store}.vmid_nom
print low_hyst_mv low_center_vs_vmid
dc vhold 1.4 1.9 0.001
let high_out = v(vctrl_high) - {$store}.vl / 2
meas dc high_set_v when high_out=0 rise=1
set highrise = $curplot
dc vhold 1.9 1.4 -0.001
let high_out = v(vctrl_high) - {$store}.vl / 2
meas dc high_clear_v when high_out=0 fall=1
let high_hyst_mv = 1000 * ({$highrise}.high_set_v - high_clear_v)
let high_center_vs_vmid = (({$highrise}.high_set_v + high_clear_v) / 2) - {$store}.vmid_nom
print high_hyst_mv high_center_vs_vmid

* preset levels with the hold released
echo "cp bench: preset levels"
setplot $store
alter vholdctl dc = $&zero
alter vpreset0 dc = $&vl
alter vpreset1 dc = $&zero
op
let {$store}.plo = v(vctrl)
setplot $store
alter vpreset0 dc = $&zero
alter vpreset1 dc = $&vl
op
let {$store}.pmid = v(vctrl)
setplot $store
alter vpreset0 dc = $&vl
op
let preset_hi = v(vctrl)
let preset_lo = {$store}.plo
let preset_mid = {$store}.pmid
let preset_span = preset_hi - preset_lo
let preset_asym_mv = 1000 * (preset_hi + preset_lo - 2 * preset_mid)
let preset_mid_ratio = preset_mid / v(vdda)
print preset_lo preset_mid preset_hi preset_span preset_asym_mv preset_mid_ratio

* transient into the filter: presets from 0 V, then single up and down pulses
echo "cp bench: transient"
setplot $store
let c = 39
foreach k 0 1 2 3 4 5 6
  let b = vl * (floor(c / 2^$k) - 2 * floor(c / 2^($k + 1)))
  alter vpump$k dc = $&b
end
alter vhold dc = $&zero
tran 1n 12.7u 0 5n
meas tran vmid_end find v(vctrl) at=4.19u
meas tran vlo_end find v(vctrl) at=8.19u
meas tran vhi_end find v(vctrl) at=12.19u
let err_mid = abs(v(vctrl) - vmid_end)
let err_lo = abs(v(vctrl) - vlo_end)
let err_hi = abs(v(vctrl) - vhi_end)
meas tran t_mid when err_mid=1m fall=last from=0.21u to=4.19u
meas tran t_lo when err_lo=1m fall=last from=4.21u to=8.19u
meas tran t_hi when err_hi=1m fall=last from=8.21u to=12.19u
let settle_mid_from_0v_ns = (t_mid - 0.2u) * 1e9
let settle_lo_from_mid_ns = (t_lo - 4.2u) * 1e9
let settle_hi_from_lo_ns = (t_hi - 8.2u) * 1e9
print settle_mid_from_0v_ns settle_lo_from_mid_ns settle_hi_from_lo_ns

* measure how closely dump follows vctrl, idle and one cycle after each 5 ns pulse
let dump_err = v(xcp.dump) - v(vctrl)
meas tran dump_err_mid find dump_err at=4.19u
meas tran dump_err_idle find dump_err at=12.49u
meas tran dump_err_up_max max dump_err from=12.5u to=12.7u
meas tran dump_err_up_min min dump_err from=12.5u to=12.7u
meas tran dump_err_up_8ns find dump_err at=12.513u
meas tran dump_err_dn_8ns find dump_err at=12.613u
let dump_err_mid_mv = dump_err_mid * 1000
let dump_err_idle_mv = dump_err_idle * 1000
let dump_err_pulse_peak_mv = 1000 * abs(dump_err_up_max)
if abs(dump_err_up_min) > abs(dump_err_up_max)
  let dump_err_pulse_peak_mv = 1000 * abs(dump_err_up_min)
end
let dump_err_up_8ns_mv = dump_err_up_8ns * 1000
let dump_err_dn_8ns_mv = dump_err_dn_8ns * 1000
print dump_err_mid_mv dump_err_idle_mv dump_err_pulse_peak_mv dump_err_up_8ns_mv dump_err_dn_8ns_mv

let half_vd = {$store}.vd / 2
meas tran iup_pulse avg i(vmeas) from=12.502u to=12.5048u
meas tran idn_pulse avg i(vmeas) from=12.602u to=12.6048u
meas tran ibase avg i(vmeas) from=12.45u to=12.499u
let up90 = ibase + 0.9 * (iup_pulse - ibase)
let dn90 = ibase + 0.9 * (idn_pulse - ibase)
meas tran ton_up trig v(up) val=$&half_vd rise=1 td=12.45u targ i(vmeas) val=$&up90 rise=1 td=12.45u
meas tran ton_dn trig v(dn) val=$&half_vd rise=1 td=12.55u targ i(vmeas) val=$&dn90 fall=1 td=12.55u
let ton_up_ps = ton_up * 1e12
let ton_dn_ps = ton_dn * 1e12
print ton_up_ps ton_dn_ps
rusage totaltime
.endc
.end
