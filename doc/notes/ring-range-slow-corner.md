# Ring range at the slow corner

The first ring covers 2.006 to 3.908 GHz over its 64 bands at vctrl = v_mid at the typical corner (ring bench, schematic), with at most 1.77% between adjacent bands and at least ±3.8% of tuning in every band. At the slow corner the top band reaches only 3.128 GHz and tunes −3.2/+3.4%, so the 3.2 GHz end of the range is missed before any extraction loss (ring bench, schematic, bands 0, 32 and 63 only).

Cause: the fixed capacitance on each tap (the bank's wire load and a 35 fF MIM) and the buffer loads set the top frequency, and the slow corner's HBT and resistor spread slows every stage by about 20%.

Fix: not made yet. The rows range_high and band_overlap stand in the pending list until the ring is resized and the bench sweeps all bands at every corner.
