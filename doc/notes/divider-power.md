# Divider current above budget

The plan gives 10 mA to the two CML cells and the level converters. The divider draws 11.3 mA at the typical corner, 10.1 mA at the slow and 11.9 mA at the fast corner (divider bench, schematic), because div_out needs a second CML-to-CMOS converter and each CML cell carries a fifth latch that retimes mod_out to the rising clock edge. Without that latch the late modulus line from cell 3 passed through cell 2's open master latch and made false pulses.

No block was cut. The power bench judges the whole deck against the 200 mW limit.
