* Behavioural stand-ins for loop development
* Each subcircuit has the ports of the transistor cell it replaces. They hold ideal sources and
* XSPICE gates, so they serve the development deck only and never a signed-off bench.

.subckt bias_behavioural vdda vss ib_cp ib_vtoi vbn
icp vdda ib_cp 50u
ivtoi vdda ib_vtoi 50u
* unit-tail replica gives vbn
iref vdda vbn 250u
xqref vbn vbn emitter vss npn13G2 Nx=1
rref emitter vss 590
.ends bias_behavioural

.subckt pfd_behavioural vdda vdd_lv vss ref_in div_in cp_en up upb dn dnb
aref [ref_in div_in cp_en] [refd divd enable] sense
.model sense adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
ahigh one high
.model high d_pullup
aup one refd NULL reset upd upbd latch
adn one divd NULL reset dnd dnbd latch
.model latch d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p
aand [upd dnd] both gate
.model gate d_and rise_delay=300p fall_delay=20p
ahold [both ~enable] reset hold
.model hold d_or rise_delay=1p fall_delay=1p
aout [upd upbd dnd dnbd] [up upb dn dnb] drive
.model drive dac_bridge out_low=0 out_high=2.5 t_rise=30p t_fall=30p
.ends pfd_behavioural

.subckt cp_behavioural vdda vdd_lv vss ib_cp up upb dn dnb pump0 pump1 pump2 pump3 pump4 pump5 pump6
+ cp_en preset0 preset1 vctrl vctrl_low vctrl_high
rib ib_cp vss 10k

bcode code vss v = 1 + u(v(pump0)-0.6) + 2*u(v(pump1)-0.6) + 4*u(v(pump2)-0.6) + 8*u(v(pump3)-0.6)
+ + 16*u(v(pump4)-0.6) + 32*u(v(pump5)-0.6) + 64*u(v(pump6)-0.6)
bup vss vctrl i = 1.25e-6*v(code)*u(v(cp_en)-0.6)*u(v(up)-1.25)
bdn vctrl vss i = 1.25e-6*v(code)*u(v(cp_en)-0.6)*u(v(dn)-1.25)
blow vctrl_low vss v = 1.2*u(0.78 - v(vctrl))
bhigh vctrl_high vss v = 1.2*u(v(vctrl) - 1.62)
.ends cp_behavioural

.subckt vco_behavioural vdda vdd_lv vss vbn ib_vtoi vctrl band0 band1 band2 band3 band4 band5
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 div_p div_n
.param centre=2.8e9 gain=200e6 control_mid=1.2
* quadrature oscillator with amplitude control
cx x vss 1p
cy y vss 1p
bx vss x i = 1p*(-6.283185307*(centre + gain*(v(vctrl)-control_mid))*v(y) + 2e9*v(x)*(1 - v(x)*v(x) - v(y)*v(y)))
by vss y i = 1p*( 6.283185307*(centre + gain*(v(vctrl)-control_mid))*v(x) + 2e9*v(y)*(1 - v(x)*v(x) - v(y)*v(y)))
ikick vss x pulse(0 10m 0 10p 10p 50p 1)
.param cml=0.2
bp0 sp0 vss v = 2.3 + cml*tanh(4*v(x))
bn0 sn0 vss v = 2.3 - cml*tanh(4*v(x))
rp0 sp0 ph_p0 50
rn0 sn0 ph_n0 50
rdp sp0 div_p 50
rdn sn0 div_n 50
bp4 ph_p4 vss v = 2.3 - cml*tanh(4*v(x))
bn4 ph_n4 vss v = 2.3 + cml*tanh(4*v(x))
bp2 ph_p2 vss v = 2.3 + cml*tanh(4*v(y))
bn2 ph_n2 vss v = 2.3 - cml*tanh(4*v(y))
bp6 ph_p6 vss v = 2.3 - cml*tanh(4*v(y))
bn6 ph_n6 vss v = 2.3 + cml*tanh(4*v(y))
bp1 ph_p1 vss v = 2.3 + cml*tanh(2.83*(v(x)+v(y)))
bn1 ph_n1 vss v = 2.3 - cml*tanh(2.83*(v(x)+v(y)))
bp5 ph_p5 vss v = 2.3 - cml*tanh(2.83*(v(x)+v(y)))
bn5 ph_n5 vss v = 2.3 + cml*tanh(2.83*(v(x)+v(y)))
bp3 ph_p3 vss v = 2.3 + cml*tanh(2.83*(v(y)-v(x)))
bn3 ph_n3 vss v = 2.3 - cml*tanh(2.83*(v(y)-v(x)))
bp7 ph_p7 vss v = 2.3 - cml*tanh(2.83*(v(y)-v(x)))
bn7 ph_n7 vss v = 2.3 + cml*tanh(2.83*(v(y)-v(x)))
.ends vco_behavioural
