bias testbench, start-up ramp with 160 unit tails on vbn

.options method=trap

* supply ramps from zero
vdda vdda 0 pwl(0 0 10u {vdd})
* tail collectors sit at the common-emitter node of a CML pair, about one Vbe below the inputs
vtail vtail 0 {vdd-1.1}

x1 vdda 0 cp vt vbn bias

* consumer diodes
vcp cp cpd 0
xncp cpd cpd 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2
vvt vt vtd 0
xnvt vtd vtd 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=2

* one unit tail, measured
vunit vtail cu 0
xqu cu vbn eu 0 npn13G2 Nx=1
xru eu 0 0 rppd w=1e-6 l=2e-6 m=1 b=0

* 159 more units as 16 devices of ten, one short
xql0 vtail vbn el0 0 npn13G2 Nx=10
xrl0 el0 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql1 vtail vbn el1 0 npn13G2 Nx=10
xrl1 el1 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql2 vtail vbn el2 0 npn13G2 Nx=10
xrl2 el2 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql3 vtail vbn el3 0 npn13G2 Nx=10
xrl3 el3 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql4 vtail vbn el4 0 npn13G2 Nx=10
xrl4 el4 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql5 vtail vbn el5 0 npn13G2 Nx=10
xrl5 el5 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql6 vtail vbn el6 0 npn13G2 Nx=10
xrl6 el6 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql7 vtail vbn el7 0 npn13G2 Nx=10
xrl7 el7 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql8 vtail vbn el8 0 npn13G2 Nx=10
xrl8 el8 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql9 vtail vbn el9 0 npn13G2 Nx=10
xrl9 el9 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql10 vtail vbn el10 0 npn13G2 Nx=10
xrl10 el10 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql11 vtail vbn el11 0 npn13G2 Nx=10
xrl11 el11 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql12 vtail vbn el12 0 npn13G2 Nx=10
xrl12 el12 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql13 vtail vbn el13 0 npn13G2 Nx=10
xrl13 el13 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql14 vtail vbn el14 0 npn13G2 Nx=10
xrl14 el14 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xql15 vtail vbn el15 0 npn13G2 Nx=9
xrl15 el15 0 0 rppd w=9e-6 l=2e-6 m=1 b=0

* switching kickback, about 0.25 pC drawn from vbn
ikick vbn 0 pulse(0 1m 15u 50p 50p 200p 1)

.tran 1n 20u

.control
run

* settled values after the ramp
meas tran raw_ib_cp avg i(vcp) from=13u to=14.9u
meas tran raw_ib_vtoi avg i(vvt) from=13u to=14.9u
meas tran raw_unit avg i(vunit) from=13u to=14.9u
meas tran raw_vbn avg v(vbn) from=13u to=14.9u
meas tran raw_idda avg i(vdda) from=13u to=14.9u
meas tran raw_itail avg i(vtail) from=13u to=14.9u

* kickback dip and recovery
meas tran raw_dip min v(vbn) from=15u to=15.01u
meas tran raw_ripple pp v(vbn) from=15.01u to=15.1u
meas tran raw_after avg i(vunit) from=18u to=20u

* start-up settling, unit tail within 1% of final
let final = raw_unit
let lo = 0.99*final
meas tran raw_start when i(vunit)=$&lo rise=1

* report
let value = raw_ib_cp*1e6
echo "ib_cp_ua = $&value"
let value = raw_ib_vtoi*1e6
echo "ib_vtoi_ua = $&value"
let value = raw_unit*1e6
echo "unit_tail_ua = $&value"
let value = raw_vbn
echo "vbn_v = $&value"
let value = -raw_idda*1e6
echo "idda_ua = $&value"
let value = -raw_itail*1e3
echo "tails_ma = $&value"
let value = (raw_vbn-raw_dip)*1e3
echo "vbn_kick_dip_mv = $&value"
let value = raw_ripple*1e3
echo "vbn_ripple_after_10ns_mv = $&value"
let value = raw_after*1e6
echo "unit_tail_after_kick_ua = $&value"
if length(raw_start) = 1
  let value = raw_start*1e6
  echo "startup_us = $&value"
else
  echo "startup_us missing"
end
.endc
.end
