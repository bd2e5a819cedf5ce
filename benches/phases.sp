Nundax phase spacing at 3.2 GHz
* Run by benches/phases.py, which puts the model header, the cells and spice/vco.spice in front of this
* deck and writes phases_run.spice beside it: the band ties, the preset control voltage, the transient and
* the control section that steps vctrl onto 3.2 GHz before the window. Under a mismatch run the header
* draws the sample; nothing here sets a seed.

.include phases_run.spice

* supplies, ramped from zero as in the loop bench and the presets bench
* The run starts from zero, as the product does, so that the bias cell and vtoi settle from their own
* start-up rather than from an operating point.
vdda vdda 0 pwl(0 0 5n {vdd})
vlv vdd_lv 0 pwl(0 0 5n {vdd_lv})

* bias cell: vbn for the phase buffers' tails and ib_vtoi for vtoi; ib_cp into a stand-in for the pump
xbias vdda 0 ib_cp ib_vtoi vbn bias
rcp ib_cp 0 10k

* control voltage through 1 kOhm; phases_run.spice sets vc_preset and ties the band bits
vctrl vctrl_source 0 {vc_preset}
rctrl vctrl_source vctrl 1k

* vtoi, ring, eight phase buffers, the divider's clock buffer and the three dummies
xvco vdda vdd_lv 0 vbn ib_vtoi vctrl band0 band1 band2 band3 band4 band5
+ ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7
+ ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 div_p div_n vco

* phase loads: four 15 fF sampler inputs and 40 fF of wire on every net
xlp0 ph_p0 0 cparasitic C=100f
xln0 ph_n0 0 cparasitic C=100f
xlp1 ph_p1 0 cparasitic C=100f
xln1 ph_n1 0 cparasitic C=100f
xlp2 ph_p2 0 cparasitic C=100f
xln2 ph_n2 0 cparasitic C=100f
xlp3 ph_p3 0 cparasitic C=100f
xln3 ph_n3 0 cparasitic C=100f
xlp4 ph_p4 0 cparasitic C=100f
xln4 ph_n4 0 cparasitic C=100f
xlp5 ph_p5 0 cparasitic C=100f
xln5 ph_n5 0 cparasitic C=100f
xlp6 ph_p6 0 cparasitic C=100f
xln6 ph_n6 0 cparasitic C=100f
xlp7 ph_p7 0 cparasitic C=100f
xln7 ph_n7 0 cparasitic C=100f

* divider clock input
* The divider itself moved the ring by 0.07% (tt, band 37 at 1.2376 V, from power-up, at 115 ns: 3.2034 GHz
* with it, 3.2058 GHz without), so its input capacitance stands in for it, as in the ring bench.
xcdivp div_p 0 cparasitic C=15f
xcdivn div_n 0 cparasitic C=15f

* start the ring once the bias is up, as the loop bench does: a 30 ps pulse into one phase output
* reaches its tap through the buffer's base-collector capacitance
ikick ph_p0 0 pulse(0 2m 45n 10p 10p 30p 1)

.options method=trap
* as in the loop and presets benches, a 100 pA current tolerance for the tails that are off
.options abstol=1e-10 vntol=1e-5


.end
