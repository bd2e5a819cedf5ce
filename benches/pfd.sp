pfd testbench, three phase errors with pump-gate loads

.options method=trap
.param tref=8n tedge=100p

* supplies for the measured instance kept separate
vdda0 vdda0 0 {vdd}
vlv0 vlv0 0 {vdd_lv}
vdda vdda 0 {vdd}
vlv vlv 0 {vdd_lv}

* zero phase error
vr0 rs0 0 pulse(0 {vdd_lv} 1n {tedge} {tedge} {tref/2-tedge} {tref})
vd0 ds0 0 pulse(0 {vdd_lv} 1n {tedge} {tedge} {tref/2-tedge} {tref})
rr0 rs0 ref0 1k
rd0 ds0 div0 1k
x0 vdda0 vlv0 0 ref0 div0 up0 upb0 dn0 dnb0 pfd

* ref leads by 200 ps
vrp rsp 0 pulse(0 {vdd_lv} 1n {tedge} {tedge} {tref/2-tedge} {tref})
vdp dsp 0 pulse(0 {vdd_lv} 1.2n {tedge} {tedge} {tref/2-tedge} {tref})
rrp rsp refp 1k
rdp dsp divp 1k
xp vdda vlv 0 refp divp upp upbp dnp dnbp pfd

* div leads by 200 ps
vrm rsm 0 pulse(0 {vdd_lv} 1.2n {tedge} {tedge} {tref/2-tedge} {tref})
vdm dsm 0 pulse(0 {vdd_lv} 1n {tedge} {tedge} {tref/2-tedge} {tref})
rrm rsm refm 1k
rdm dsm divm 1k
xm vdda vlv 0 refm divm upm upbm dnm dnbm pfd

* pump switch gates
xc1 up0 0 cparasitic C=30f
xc2 upb0 0 cparasitic C=30f
xc3 dn0 0 cparasitic C=30f
xc4 dnb0 0 cparasitic C=30f
xc5 upp 0 cparasitic C=30f
xc6 upbp 0 cparasitic C=30f
xc7 dnp 0 cparasitic C=30f
xc8 dnbp 0 cparasitic C=30f
xc9 upm 0 cparasitic C=30f
xc10 upbm 0 cparasitic C=30f
xc11 dnm 0 cparasitic C=30f
xc12 dnbm 0 cparasitic C=30f

.tran 2p 42n

.control
run

* thresholds at this corner
meas tran vdda_v avg v(vdda0) from=1n to=40n
meas tran vlv_v avg v(vlv0) from=1n to=40n
let hv = vdda_v/2
let lv = vlv_v/2
set hv = $&hv
set lv = $&lv

* pulse widths at zero, leading and lagging error
meas tran raw_up_zero_ps trig v(up0) val=$hv td=33n rise=1 targ v(up0) val=$hv td=33n fall=1
meas tran raw_dn_zero_ps trig v(dn0) val=$hv td=33n rise=1 targ v(dn0) val=$hv td=33n fall=1
meas tran raw_up_lead_ps trig v(upp) val=$hv td=33n rise=1 targ v(upp) val=$hv td=33n fall=1
meas tran raw_dn_lead_ps trig v(dnp) val=$hv td=33n rise=1 targ v(dnp) val=$hv td=33n fall=1
meas tran raw_up_lag_ps trig v(upm) val=$hv td=33n rise=1 targ v(upm) val=$hv td=33n fall=1
meas tran raw_dn_lag_ps trig v(dnm) val=$hv td=33n rise=1 targ v(dnm) val=$hv td=33n fall=1

* delays and skews at zero error
meas tran raw_delay_ref_up_ps trig v(ref0) val=$lv td=33n rise=1 targ v(up0) val=$hv td=33n rise=1
meas tran raw_delay_div_dn_ps trig v(div0) val=$lv td=33n rise=1 targ v(dn0) val=$hv td=33n rise=1
meas tran raw_skew_up_dn_ps trig v(up0) val=$hv td=33n rise=1 targ v(dn0) val=$hv td=33n rise=1
meas tran raw_skew_up_upb_rise_ps trig v(up0) val=$hv td=33n rise=1 targ v(upb0) val=$hv td=33n fall=1
meas tran raw_skew_up_upb_fall_ps trig v(up0) val=$hv td=33n fall=1 targ v(upb0) val=$hv td=33n rise=1
meas tran raw_skew_dn_dnb_rise_ps trig v(dn0) val=$hv td=33n rise=1 targ v(dnb0) val=$hv td=33n fall=1
meas tran raw_skew_dn_dnb_fall_ps trig v(dn0) val=$hv td=33n fall=1 targ v(dnb0) val=$hv td=33n rise=1
meas tran raw_reset_delay_ps trig v(x0.div_clk) val=$hv td=33n rise=1 targ v(x0.rst) val=$hv td=33n rise=1

* supply currents over one cycle
meas tran idda avg i(vdda0) from=33n to=41n
meas tran idd_lv avg i(vlv0) from=33n to=41n

* report in ps and uA
let ps = 1e12
let missing = 0
foreach name up_zero_ps dn_zero_ps up_lead_ps dn_lead_ps up_lag_ps dn_lag_ps delay_ref_up_ps delay_div_dn_ps skew_up_dn_ps skew_up_upb_rise_ps skew_up_upb_fall_ps skew_dn_dnb_rise_ps skew_dn_dnb_fall_ps reset_delay_ps
  if length(raw_$name) = 1
    let value = raw_$name * ps
    echo "$name = $&value"
  else
    echo "$name missing"
    let missing = missing + 1
  end
end
let value = -idda*1e6
echo "idda_ua = $&value"
let value = -idd_lv*1e6
echo "idd_lv_ua = $&value"
let value = missing
echo "missing_measures = $&value"
.endc
.end
