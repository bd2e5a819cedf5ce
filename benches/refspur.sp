Nundax reference spur at lock
.include kit_cells.spice

* run settings, analysis, saved vectors and start values, written by benches/refspur.py
* The start-up ramps the supplies from 0 V under uic. A warm run starts from the start-up's node voltages as .ic,
* without uic, so that ngspice solves the devices' inner nodes against them before the clocks start.
.include refspur_run.spice

* set the ramp, the reference period and the clock edges
.param tramp=5n tref=8n tedge=100p

* ramp the supplies, or hold them on a warm start
* ngspice finds no operating point for this deck without start values.
vdda vdda 0 pwl(0 {supply_start*vdd} {tramp} {vdd})
vlv vdd_lv 0 pwl(0 {supply_start*vdd_lv} {tramp} {vdd_lv})
vlogic vdd_logic 0 pwl(0 {supply_start*vdd_lv} {tramp} {vdd_lv})

* start the bias cell
xbias vdda 0 ib_cp ib_vtoi vbn bias

* load ib_vtoi with the input diode of vtoi
xnvtoi ib_vtoi ib_vtoi 0 0 sg13_hv_nmos w=10u l=1u ng=1 m=1

* load vbn with 160 unit tails
* Their collectors sit about one Vbe below a CML pair's inputs, as in the divider. On vdda they run beyond BVCEO,
* their base current reverses and pushes vbn up until the bias cell's replica saturates.
vtail vtail 0 pwl(0 {supply_start*(vdd-1.1)} {tramp} {vdd-1.1})
xqt0 vtail vbn et0 0 npn13G2 Nx=10
xrt0 et0 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt1 vtail vbn et1 0 npn13G2 Nx=10
xrt1 et1 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt2 vtail vbn et2 0 npn13G2 Nx=10
xrt2 et2 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt3 vtail vbn et3 0 npn13G2 Nx=10
xrt3 et3 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt4 vtail vbn et4 0 npn13G2 Nx=10
xrt4 et4 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt5 vtail vbn et5 0 npn13G2 Nx=10
xrt5 et5 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt6 vtail vbn et6 0 npn13G2 Nx=10
xrt6 et6 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt7 vtail vbn et7 0 npn13G2 Nx=10
xrt7 et7 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt8 vtail vbn et8 0 npn13G2 Nx=10
xrt8 et8 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt9 vtail vbn et9 0 npn13G2 Nx=10
xrt9 et9 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt10 vtail vbn et10 0 npn13G2 Nx=10
xrt10 et10 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt11 vtail vbn et11 0 npn13G2 Nx=10
xrt11 et11 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt12 vtail vbn et12 0 npn13G2 Nx=10
xrt12 et12 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt13 vtail vbn et13 0 npn13G2 Nx=10
xrt13 et13 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt14 vtail vbn et14 0 npn13G2 Nx=10
xrt14 et14 0 0 rppd w=10e-6 l=2e-6 m=1 b=0
xqt15 vtail vbn et15 0 npn13G2 Nx=10
xrt15 et15 0 0 rppd w=10e-6 l=2e-6 m=1 b=0

* drive reference and divided clock, each through a kit buffer
* The divided clock's first edge comes toffset after the reference's, so it lags by toffset in every cycle.
vrefsource refsource 0 pulse(0 {vdd_lv} {tclock} {tedge} {tedge} {tref/2-tedge} {tref})
rref refsource refin 50
xrefbuf ref_in refin vdd_logic 0 sg13g2_buf_1
vdivsource divsource 0 pulse(0 {vdd_lv} {tclock+toffset} {tedge} {tedge} {tref/2-tedge} {tref})
rdiv divsource divin 50
xdivbuf div_in divin vdd_logic 0 sg13g2_buf_1

* connect detector, pump and filter
xpfd vdda vdd_lv 0 ref_in div_in cp_en up upb dn dnb pfd
xcp vdda vdd_lv 0 ib_cp up upb dn dnb pump0 pump1 pump2 pump3 pump4 pump5 pump6
+ cp_en preset0 preset1 vctrl vctrl_low vctrl_high cp
xfilter vctrl 0 filter

* set the pump code of the corner's presets, written by benches/refspur.py
.include pump_code.spice

* enable the pump and release the preset
xtieen cp_en vdd_logic 0 sg13g2_tiehi
xtiepre0 preset0 vdd_logic 0 sg13g2_tielo
xtiepre1 preset1 vdd_logic 0 sg13g2_tielo

* load the comparator outputs with synchroniser inputs
xlowbuf low_sync vctrl_low vdd_logic 0 sg13g2_buf_1
xhighbuf high_sync vctrl_high vdd_logic 0 sg13g2_buf_1

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
run
wrdata refspur.txt v(vctrl) v(ref_in) v(div_in) v(up) v(dn) v(vdda) v(xfilter.c1_top) v(xcp.dump)
print @c.xfilter.xc1.c1[capacitance] @c.xfilter.xc2.c1[capacitance]
if warm_state > 0
  write refspur_state.raw
end
rusage totaltime
.endc

.end
