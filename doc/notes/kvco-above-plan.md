# Oscillator gain above the plan

The plan designs the loop for K_vco = 200 MHz/V. The ring gives 272 to 292 MHz/V in its middle bands at the typical corner (ring bench, schematic), because each band must tune at least ±3.5% over v_mid ± 0.44 V, which at 2.8 GHz already needs 223 MHz/V.

Fix: the loop keeps its filter and takes a lower pump code. The typical closed loop starts from code 27 (35 µA) in place of 39 (50 µA), so the product I_cp·K_vco stays at the plan's value. Calibration will set the code once the logic exists.
