# Last TSPC cell ignores p3 at fast and hot

At the fast-hot crossing (ff, 2.625 V and 1.26 V, 125 °C) the divider bench divides by 23 where it should divide by 31, and the sequence run gets every modulus with p3 high wrong (9 wrong divisions, 8 of 16 moduli right) at 3.2 GHz and at its top clock of 5.6 GHz. Moduli 16, 22 and 23 are right, so the first three cells swallow and the fourth, the TSPC cell that carries p3, never does. At the standard corners every division was right.

## Cause

The fault is in the master stage of `div_tspc`. Its pull-up is a stack of three PMOS devices (clk, out and swallow, in that order from the supply) onto the dynamic node qm_x. While clk is low and out is low, the stack's inner node charges to vdd_lv. At the rising clock edge the swallow stage evaluates and swallow falls, which turns on the bottom PMOS while clk is high and qm_x is floating low. The inner node's charge is then shared onto qm_x, which rises to about 0.5 V. That level half turns on the NMOS below master_b, which slowly discharges master_b during the rest of the high phase. If master_b falls below the slave's threshold before clk falls, out toggles one cycle early and the extra cycle is lost.

A hand-run deck of the cell alone (not kept in the project) shows it. With p and mod_in high and a 400 MHz clock (1.25 ns high), the ff cell at 1.26 V divides by 3 at −40 °C but by 2 at 27 °C and 125 °C. At 125 °C, qm_x sits at 0.53 V 0.3 ns into the high phase and master_b falls from 1.01 V to 0.43 V by the end of it, so out rises. At −40 °C the same node reaches 0.56 V but master_b only falls to 0.63 V, so out holds. A warm ff process gives the NMOS enough current at 0.5 V to lose the level within a half period, and the last cell has the longest half period in the chain.

The standard fast corner is cold, so it hides the fault, in the same way as the bias cell's slope was hidden.

## Fix

The fix has not been built. The master stage must not share enough charge onto qm_x after the rising edge to turn on the NMOS below master_b. Two ways are open:

- Build the last cell, which sees at most 0.8 GHz, as a static flip-flop.
- Shrink the PMOS stack's inner nodes against qm_x until the shared level stays well below the NMOS threshold at ff and 125 °C.

A clocked pull-down on qm_x does not serve, because qm_x must also hold a high level through the high phase.

After the change, the divider bench must be run at the standard corners and at both crossings (`make crossings`), and the cell alone at ff and 27 °C.
