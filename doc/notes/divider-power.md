# Divider current above budget

The plan gives 10 mA to the two CML cells and the level converters. The divider draws 11.3 mA at the typical corner, 10.1 mA at the slow and 11.9 mA at the fast corner (divider bench, schematic), because div_out needs a second CML-to-CMOS converter and each CML cell carries a fifth latch that retimes mod_out to the rising clock edge. Without that latch the late modulus line from cell 3 passed through cell 2's open master latch and made false pulses.

The hold latch on div_out raised the vdd_lv current at 3.2 GHz from 0.13 to 0.19 mA. The bench now takes the clock from the div_in buffer on a supply of its own, and the vdda figure at the typical corner reads 11.2 mA. The slow and fast figures above were taken before both changes.

No block was cut. The power bench judges the whole deck against the 200 mW limit.
