# TSPC cells lose their program bit at fast and warm

Each TSPC cell (`div_tspc`, instances Xcell3 and Xcell4) holds its state on two dynamic nodes while its clock is high: qm_x in the master stage and mm_x in the modulus stage. Each node is pulled up through a stack of PMOS devices, and in each stack the clocked PMOS now sits next to the node:

| stage | pull-up, from the supply to the node | pull-down |
|---|---|---|
| master (qm_x) | out, swallow, clk | out, swallow in parallel |
| modulus (mm_x) | mod_in and out in parallel, then clk | mod_in, out in series |

While clk is high the clocked PMOS is off, so the node is cut off from the inner nodes of the stack, whatever the data inputs do. The inner nodes still charge while clk is high, and they share that charge with the node when clk falls, but the stage is then transparent and drives the node anyway. The device sizes did not change.

## Cause

The cells used to have the clocked PMOS next to the supply (clk, out, swallow in the master stage, clk then mod_in parallel with out in the modulus stage). While clk is low and out is low, the inner node of the master stack charges to vdd_lv. At the rising clock edge the swallow stage evaluates and swallow falls, which turns on the PMOS next to qm_x while clk is high and qm_x is floating low. The inner node's charge is then shared onto qm_x, which rises to about 0.5 V. That level half turns on the NMOS below master_b, which slowly discharges master_b during the rest of the high phase. If master_b falls below the slave's threshold before clk falls, out toggles one cycle early and the extra cycle is lost.

A warm ff process gives the NMOS enough current at 0.5 V to lose the level within a half period. Both cells are exposed, because the clock of cell 3 also stays high for up to three ring periods, and the lower the ring's frequency, the longer the high phase. The standard fast corner is cold, which hid the fault from the divider bench, and the divider bench only clocked at 3.2 GHz and above.

## Results

### Cell alone

A hand-run deck of one cell at ff and 1.26 V, with p and mod_in high and a 400 MHz clock (1.2 ns high), clocked through 200 Ω. The cell must divide by 3. The deck is not kept in the project.

| cell | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| clocked PMOS next to the supply (before) | 3 | 2 | 2 |
| clocked PMOS next to the node (now) | 3 | 3 | 3 |

With the new order at 125 °C, a node that is low 150 ps after the rising edge rises to at most 0.07 V (qm_x), 0.09 V (mm_x) and 0.06 V (master_b) during the rest of the high phase.

### Divider sequence bench

The `divider_sequence` bench checks every modulus of 16 to 31 in sequence at 2.4 GHz, at the ring's lowest band frequency and at 1.1 times the ring's top (the design note "Divider at the ring's top clock" gives the bench and every run). At the fast corner and −40 °C the cells as they were gave 8 wrong divisions of 16 at 2.4 GHz and 8 of 16 at 2.207 GHz, every one with p3 high and 8 cycles short (29 became 21, 27 became 19), in one run of the bench on the cells from before this change (divider_sequence bench, fast, −40 °C, schematic). With the new order the same bench finds no wrong division at any corner, temperature or clock.
