# Noise bench operating point at the slow corner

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
