# Ring range at the slow corner

The ring's highest band reaches 3.221 GHz at the top of the control window at the slow corner, and 3.114 GHz at v_mid (ring bench, schematic, all 64 bands). Row range_high passes by 0.02 GHz, so it has no room for the 0.45 to 0.8 factor that an extracted ring shows. Bands 45 to 63 also tune less than the plan's ±3.5% on the low side at that corner (3.15% in band 63). At the fast corner band 0 gives 2.436 GHz at v_mid, just outside the ±1.4% that band search accepts for a 2.4 GHz target.

Cause: the fixed capacitance on each tap (the bank's wire load and a 35 fF MIM) and the buffer loads set the top frequency, and the slow corner's HBT and resistor spread slows every stage by about 20%.

Fix: the fixed tap capacitor is removed, the tap wire is estimated from a floor plan at 15 fF, the band bank is about 1.25 times larger, and vtoi steers 1.25 times more tail current (see the note on the ring's top and bottom bands). On the schematic the slow corner's top band now runs at 3.944 GHz at v_mid and holds targets up to 4.00 GHz, and it tunes −3.68% and +4.04% over the window. The bank keeps 64 bands. The margin to 3.7 GHz is 6.6%, well short of the 0.45 to 0.8 factor quoted for an extracted ring, so range_high must be checked again on the drawn ring.

The kit's cap_cmim has no bottom-plate parasitic, and that first fix left it out. With 0.45 fF a bank unit for the bottom plate, its vias and the off switch's wiring, and 24 fF of tap wire, band 63 fell to 3.092 GHz at v_mid at the slow corner with the weighted bias cell's currents. Bits 3 to 5 of the bank are now each one MIM and one narrow multi-finger switch, which brings band 63 back to 3.744 GHz at v_mid there (point deck, schematic) and 3.803 GHz in the ring bench, whose bias is the tt value. The note on the ring's top and bottom bands gives the bank and the runs.
