* Parts that both closed-loop decks share: supplies, the logic's buffers, comparator loads and solver
* settings. benches/loop.py copies this file into each run folder.

* supplies: analog, divider and shifters, logic
* The deck has no operating point that ngspice finds (TSPC dynamic nodes, the bias start-up), so the
* run starts from zero with uic and ramps every supply in 5 ns.
vdda vdda 0 pwl(0 0 5n {vdd})
vlv vdd_lv 0 pwl(0 0 5n {vdd_lv})
vlogic vdd_logic 0 pwl(0 0 5n {vdd_lv})

* Reference, pump enable and preset from sources, each through a kit buffer. The bench places them from a first
* pass of the same deck (reference_at and enable_at in stimulus.spice), because d_cosim cannot take back an
* output posted in a time step that ngspice rejects, and a clock made in the co-simulated logic lost edges.
vref refsource 0 pulse(0 {vdd_lv} {reference_at} 80p 80p 3.92n 8n)
rref refsource refin 50
xrefbuf ref_in refin vdd_logic 0 sg13g2_buf_1
venable enablesource 0 pwl(0 0 {enable_at} 0 {enable_at+80e-12} {vdd_lv})
renable enablesource enable 50
xenbuf cp_en enable vdd_logic 0 sg13g2_buf_1
* the preset holds vctrl at v_mid from 0.35 ns until the pump is enabled, in the runs that use it
vpreset0 preseta0 0 0
vpreset1 preseta1 0 pwl(0 0 0.35n 0 0.43n {preset_high} {enable_at} {preset_high} {enable_at+80e-12} 0)
xpresetbuf0 preset0 preseta0 vdd_logic 0 sg13g2_buf_1
xpresetbuf1 preset1 preseta1 vdd_logic 0 sg13g2_buf_1

* program bits from the co-simulated logic
xpbuf0 p0 pa0 vdd_logic 0 sg13g2_buf_1
xpbuf1 p1 pa1 vdd_logic 0 sg13g2_buf_1
xpbuf2 p2 pa2 vdd_logic 0 sg13g2_buf_1
xpbuf3 p3 pa3 vdd_logic 0 sg13g2_buf_1
.model drive dac_bridge out_low=0 out_high={vdd_lv} t_rise=80p t_fall=80p

* comparator outputs into the logic's synchronisers, a flip-flop input each
xlowload vctrl_low 0 cparasitic C=3f
xhighload vctrl_high 0 cparasitic C=3f

* keep the analog truncation tolerance that XSPICE would cut to 1; the bridges only carry logic edges
.options method=trap xtrtol=7
* KLU with a wider relative tolerance moved the ring's period by 79 ppm and saves a fifth of the time
.options klu reltol=3e-3
* a 100 pA current tolerance: a divider tail whose switch pair is off carries almost none, and the default stopped the run
.options abstol=1e-10 vntol=1e-5
