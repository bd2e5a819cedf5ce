# Noise bench operating point at the slow and fast corners

The noise bench reads the divider's and the detector's noise with their clocks stopped, so every latch in them holds a state. At the slow corner (ss, 2.375 V and 1.14 V, 125 °C) ngspice finds no DC operating point for either deck. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all fail, the last with "Timestep too small" on the bias cell's xqv, and the run again with `rshunt=1e12` fails in the same way. The bench stops at the detector first, because it runs before the divider.

## Smallest deck

The divider deck still fails when the bias cell is replaced by an ideal source on vbn. You can reproduce it by including the kit's slow corner libraries at 125 °C, the cell netlists and the divider's netlist in this deck.

    Divider at slow with vbn from a source
    vdda vdda 0 2.375
    vlv vdd_lv 0 1.14
    vbnsrc vbn 0 0.8971464
    rcp ib_cp 0 10k
    rvtoi ib_vtoi 0 10k
    vtap_p tap_source_p vdda dc 0
    vtap_n tap_source_n vdda dc -0.3
    rtap_p tap_source_p tap_p 240
    rtap_n tap_source_n tap_n 240
    xtap_wire_p tap_p 0 cparasitic C=10f
    xtap_wire_n tap_n 0 cparasitic C=10f
    xdiv_in vdda 0 vbn tap_p tap_n clk_p clk_n phase_buffer
    vp0 p0_source 0 0
    rp0 p0_source p0 200
    vp1 p1_source 0 1.14
    rp1 p1_source p1 200
    vp2 p2_source 0 1.14
    rp2 p2_source p2 200
    vp3 p3_source 0 0
    rp3 p3_source p3 200
    xdivider vdda vdd_lv 0 vbn clk_p clk_n p0 p1 p2 p3 div_out divider
    xcdiv div_out 0 cparasitic C=10f
    .control
    set num_threads=1
    op
    .endc
    .end

The cut was made on the slow divider deck, one change at a time.

| change | operating point |
|---|---|
| none (bias cell, div_in buffer, modulus 22) | fails |
| bias cell replaced by vbn = 0.897 V | fails |
| div_in buffer replaced by ideal clock levels | fails |
| every program bit low | found |
| only p0 high | found |
| only p1, only p2 or only p3 high | fails |
| self-heating off in every npn13G2 (`selft=0` in a copy of the netlists) | fails |
| nodeset from the end of a 100 ns run from 0 V | fails |
| nodeset from the solution of the held deck below | fails |
| nodes of the first div_cml cell, of the output converter or of the three shifters held | found |

The bias cell, the two TSPC cells, and one shifter with the second div_cml cell each find their operating point alone. The detector deck fails in the same way at slow, and finds its operating point when the bias cell is replaced by an ideal 40 µA into ib_cp, or when the pump or the detector is left out. The message "The temperature limiting function received NaN" appears in decks that converge as well, and it is gone with self-heating off while the fault stays, so it is not the cause.

Cause: not found. Newton's method diverges at slow even when it starts from the divider's own solution, so a poor start is not the reason. Note that a nodeset covers the circuit's nodes only, while the internal nodes of the kit's PSP transistors start from their defaults.

## Fix

The bench no longer asks ngspice for a free operating point of these two blocks. It runs each stopped deck from 0 V with ramped supplies (400 ns, `uic`) and writes its node voltages at the end with `wrnodev`. The noise deck then holds every node of the block (xdivider or xpfd, thermal nodes left free) at that voltage through a source and a 1 MH inductor. The inductor is a short at DC and 6.3 GΩ at 1 kHz, so it does not load the noise, and the sources and inductors are noiseless. The detector's edge run starts from the same settled voltages as `.ic`.

The held state must be the circuit's own. The bench prints the largest hold current and fails when it exceeds 1 µA, and it still fails when the held deck has no operating point. After 100 ns of settling the largest hold at slow carried 13 µA (the clock follower in the first div_cml cell), because vbn was still settling. After 400 ns it carries 0.88 µA on the shifters' common node (noise bench, slow, schematic), close to the limit, so a longer settling run is the first thing to try if it grows. At tt the largest hold carries 155 nA (noise bench, tt, schematic). At fast the held detector deck finds its operating point only in the run again with `rshunt=1e12`, as the pump decks do at the cold corner (noise bench, fast, schematic).

## Divider hold at the fast corner

At the fast corner (ff, 2.625 V and 1.26 V, −40 °C) the divider's held deck was refused. One run put the largest hold at 26.48 µA on xdivider.xcell4.mm_x, and a run of the same bench after the decks gained `rshunt` put it at 83.42 µA on xdivider.mod4 (noise bench, fast, schematic). The node and the current move from run to run, because the settled state is a snapshot of an oscillation.

### Cause

The stopped divider powers up with out1, out2 and clk3 low at every corner, and at fast with either polarity of the stopped clock. With clk3 low, the slave stage of the third cell (`div_tspc`) holds out_b by charge alone, because qs_x is high and turns off the pull-up, and clk3 turns off the pull-down stack. Leakage then sets out_b at about 0.67 V at fast within 200 ns, and the cell's output inverter puts out3 at 0.39 V. out3 is the clock of the last cell, so every clocked device in that cell is partly on, and from about 100 ns the cell runs as a ring oscillator with a period of 6.33 ns. The state at 400 ns is a point on that oscillation, and the holds carry the nodes' capacitive currents. A longer settling run does not help.

The table gives the state at the end of the settling run from power-up (noise bench, each corner, schematic).

| corner | out_b of the third cell | out3 | largest hold |
|---|---|---|---|
| tt | 0.51 V | 1.17 V | 155 nA |
| slow | 0.62 V | 0.10 V | 0.88 µA |
| fast | 0.67 V | 0.39 V | 26 to 83 µA |

At tt and slow the floating level happens to lie outside the inverter's switching range, so out3 sits near a rail and the last cell holds. This is not a fault in operation, because out_b is refreshed every clock cycle, but it makes the stopped divider's state from power-up unusable at fast.

### Smallest deck

The last cell alone, with its clock at the level that out3 settles to, shows the fault. Include the kit's fast corner libraries at −40 °C and the cell netlists.

    Last TSPC cell clocked by a level between the rails
    .options rshunt=1e12
    vlv vdd_lv 0 pwl(0 0 1n 1.26)
    vclk clk 0 0.394
    vp3 p3 0 0
    xcell4 vdd_lv 0 clk p3 vdd_lv out4 mod4 div_tspc
    .control
    set num_threads=1
    tran 10p 100n 0 uic
    .endc
    .end

out4 oscillates with a period of 6.0 ns. When the cell's nodes are held at their voltages at 100 ns, as the bench does, the holds carry 48 µA on mm_b, 26 µA on qm_x and 5 µA on mm_x.

The cut was made in hand-run decks (not kept in the project).

| deck at fast | result |
|---|---|
| stopped divider from 0 V, 400 ns (the bench's settling run) | clk3 0 V, out_b 0.668 V, out3 0.398 V, last cell oscillates |
| the same with the stopped clock's polarity swapped | the same state |
| last cell alone, clock at 0.394 V | oscillates, holds up to 48 µA |
| stopped divider with one input cycle at 200 ns | clk3 and out3 at 1.26 V, largest hold 205 nA |

The one-cycle run at a 10 ps step fails at slow with "Timestep too small" in the output converter's xqo as soon as out1 toggles, at 60 ns as well as at 200 ns. The same cycle at a 2 ps step passes. A cycle given from the 400 ns settled state and followed by only 18 ns of settling left a hold of 14.5 µA on xcell2.qm_t at fast, so the settling run must follow the cycle.

### Fix

The divider is now held after one input cycle. It powers up from 0 V with ramped supplies and the clock stopped for 60 ns at 20 ps a step, so that the CML cells have started to switch. A second run gives the tap one cycle at the ring's period from that state, at the edge run's 2 ps step, and stops 10 ns after it. The cycle toggles out1 and out2, so clk3 goes high, the third cell's slave drives out_b, and out3 and the last cell's clock are at a rail. The settling run of 400 ns at up to 1 ns a step then starts from its node voltages with the clock stopped, and its end state is held as before (the section "Run time" of the design note "Noise budget" gives the earlier steps and the checks of the change). The bench prints clk3 and out3 at the end of the settling run and fails when clk3 is below 90% of vdd_lv. The hold limit stays at 1 µA, and the detector is held as before.

At fast the cycle leaves clk3 at 1.260 V and out3 at 0.000 V, the largest hold carries 205.1 nA on xdivider.xcell1.qm_hd, and the bench gives rj_rms_ps = 8.001 with divider_pfd_ps = 0.0027 (noise bench, fast, schematic). A second run from a clean folder gave the same figures. A hand-run copy of the bench's divider steps at tt leaves clk3 at 1.2 V and out3 at 0 V with the largest hold at 82.3 nA on xdivider.xcell2.ck_n, and at slow it leaves clk3 and out3 at 1.14 V with the largest hold at 788 nA on xdivider.xshift_p0.common, still close to the limit as before. The whole bench has not yet been run at tt or slow with the cycle.
