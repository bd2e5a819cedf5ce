# Oscillator gain above the plan

The plan designs the loop for K_vco = 200 MHz/V. The ring gives 272 to 292 MHz/V in its middle bands at the typical corner (ring bench, schematic), because each band must tune at least ±3.5% over v_mid ± 0.44 V, which at 2.8 GHz already needs 223 MHz/V.

Fix: the loop keeps its filter, and calibration will set the pump code once the logic exists. At the plan's loop gain the typical corner needs code 27 (35 µA) in place of 39 (50 µA). The transistor loop bench uses a higher code at every corner, with I_cp·K_vco equal across corners, so that its run is short enough to simulate (see the note on the loop bench).
