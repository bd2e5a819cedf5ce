# Pump enable transient

The pump's DAC gate lines sit on their reference diodes at all times: every sink mirror (`MNM_u`, `MNM_0` to `MNM_6`) takes its gate from `ngate_ref`, and every source mirror and the offset source (`MPM_u`, `MPM_0` to `MPM_6`, `MPM_off`) from `pgate_ref`. The pump is switched on and off in the legs instead. Each code bit passes through a NAND with cp_en on vdd_lv ahead of its level shifter, so that every code leg is off while cp_en is low, and the unit legs (`MNS_u`, `MPS_u`) and the offset source's switch (`MPS_off`) take `cp_en_hv` and `cp_en_hvb`. The output switches are unchanged, so the up and down pulses see the same path as before.

| device | size | reason |
|---|---|---|
| `MLP_pumpK`, `MLPE_pumpK` | 0.6/0.13 µm, parallel | NAND pull-up, as the old input inverter |
| `MLN_pumpK`, `MLNE_pumpK` | 0.6/0.13 µm, in series | twice the old inverter's 0.3 µm, so the stack pulls down as fast |
| `MLPI_pumpK`, `MLNI_pumpK` | 0.6 and 0.3/0.13 µm | inverter that gives `MSA_pumpK` the true side |

The enable stacks `MNE1` to `MNE3` and `MPE1` to `MPE3` and the rail pulls `MND1` to `MND3` and `MPU1` to `MPU3` are gone. A preset no longer turns the pump off by itself, because the sequencer never asserts cp_en with a preset applied and checks this with an assertion.

## Failure

After cp_en rose, the transistor loop first moved the wrong way for about 30 reference cycles (the design note "Closed loop at every corner", section "Pump enable transient"). While the pump was disabled, its gate lines `ngate` and `pgate` were cut from the references and pulled to the rails. Each line carries about 3 pF of mirror gates. When cp_en rose, the lines shared that charge with the reference diodes, and `pgate_ref` jumped by 0.37 V. The DAC then took about 400 ns to come back to its set current. With every divided edge at zero phase error, the net charge a cycle was −12.5 fC at the second cycle and −22.8 fC at the fifth, against its settled +47.5 fC (detector deck of the model fit with its errors set to zero, tt, schematic), so the first cycles lost about 23 fC each and the loop first moved the wrong way.

An enable step deck shows the same recovery on the pump alone. The deck holds vctrl at 1.2 V, sets code 21, holds either the up or the down switch on, and raises cp_en at 200 ns. It prints the current into vctrl against its value 1 µs later.

| figure (enable step deck, tt, schematic) | before the change | this cell |
|---|---|---|
| up switch held on, 90% of the final 33.8 µA reached after | 283 ns | 9.6 ns |
| up switch held on, 99% reached after | 447 ns | 58.6 ns |
| up switch held on, current 20 ns after cp_en | 0.36 µA | 34.0 µA |
| down switch held on, 90% of the final −21.3 µA reached after | 195 ns | 6.7 ns |
| down switch held on, 99% reached after | 383 ns | 16.6 ns |
| largest swing of `pgate_ref` after cp_en | 0.377 V | 0.010 V |

The same deck in this cell reaches 90% on the up side after 7.7 ns at slow, 12.5 ns at fast and 8.1 ns at the fast-hot crossing, which is within about one reference cycle. The remaining delay comes from the node between each code switch and its cascode, which discharges through leakage while the leg is off and must be charged again by the leg's own current.

Because the gate lines now carry their mirrors from power-up, `pgate_ref` slews for about 400 ns there, driven by the pump's 20 µA reference. A loop deck that starts from power-up must allow for that. The loop bench runs with the simulated fix held `pgate_ref`, `pcasc` and `ngate_ref` at their operating point until 120 ns (the design note "Closed loop at every corner").

## Results

The cp bench (`signoff sim signoff/nundax.toml cp --corner CORNER`) ran on the schematic at tt, slow (ss, 2.375 V, 125 °C) and fast (ff, 2.625 V, −40 °C), and at the fast-hot crossing (ff, 2.625 V, 125 °C, `benches/crossing.sh cp fast-hot`). Pump currents are taken with the offset source subtracted. The leakage with cp_en high is the current into vctrl at code 0, less the unit leg's and the offset source's own drain currents, so it holds what the off code legs, the off output switch and the preset switches add. Each leakage figure is the largest over vctrl from 0.7 to 1.7 V.

| figure (cp bench, schematic) | tt | slow | fast | fast-hot |
|---|---|---|---|---|
| ton_up_ps, ton_dn_ps | 78.5, 44.7 | 80.3, 46.6 | 77.4, 46.6 | 79.1, 48.0 |
| offset_ua (code 39) | 6.256 | 6.246 | 6.266 | 6.274 |
| iup_err_pct, codes 0, 39, 127 | 0.09, 0.09, 0.09 | 0.43, −0.06, −0.07 | 0.25, 0.25, 0.25 | 3.02, 0.43, 0.38 |
| idn_err_pct, codes 0, 39, 127 | 0.06, 0.05, 0.04 | −0.04, −0.09, −0.11 | 0.19, 0.19, 0.18 | 0.95, 0.27, 0.25 |
| largest mismatch_pct, 0.7 to 1.7 V | 0.13 | 0.59 | 0.17 | 2.19 (code 0) |
| largest current span, 0.7 to 1.7 V (%) | 0.15 | 0.13 | 0.18 | 0.23 |
| leak_dn_state_na, leak_up_state_na (cp_en low) | 0.021, 0.004 | 0.14, 7.4 | 0.015, 0.010 | 7.1, 35.6 |
| leak_en_dn_state_na, leak_en_up_state_na (cp_en high) | 0.024, 0.009 | 0.26, 7.0 | 0.019, 0.010 | 8.2, 34.0 |
| preset_lo, preset_mid, preset_hi (V) | 1.000, 1.199, 1.397 | 0.917, 1.139, 1.361 | 1.081, 1.258, 1.436 | 1.075, 1.258, 1.441 |
| dump_err_idle_mv | −1.8 | −3.5 | −0.9 | −1.3 |
| dump_err_up_8ns_mv, dump_err_dn_8ns_mv | 7.9, −11.4 | 14.3, −21.6 | 1.1, −3.6 | 15.0, −19.4 |

At tt the turn-on times, the offset and the leakage with cp_en low are the figures that the simulated fix gave (78.5 and 44.7 ps, 6.256 µA, 0.021 and 0.004 nA). Each run took 1.5 to 1.9 minutes of CPU.

## Leakage trace

A trace deck holds the cell at the fast-hot crossing, with vctrl at 0.7 or 1.7 V from a source and the pins at fixed levels. It puts a 0 V source in series with every device terminal on vctrl, `psum` and `nsum`, and prints the channel and junction currents of every leg device. In the up state with cp_en low and code 127 on the pins, at vctrl = 0.7 V:

| path into vctrl (trace deck, fast-hot, schematic) | before the change (nA) | this cell (nA) |
|---|---|---|
| total | 13.15 | 35.60 |
| source DAC legs, through the up switch `MSW_up` | 12.24 | 33.85 |
| of which channel of the off devices | 5.30 (`MPM_k`, gate at vdda) | 28.88 (`MPS_k`, `MPS_u`, Vgs = 0) |
| of which junctions in the legs and the switch (mostly the `MPC_k` drains on `psum`) | 6.94 | 4.97 |
| offset leg, `MPC_off` | 0.47 | 1.32 |
| drain junctions of the preset switches `MPR_p0`, `MPR_p1` | 0.45 | 0.45 |

Before the change, the 13.2 nA came from the source mirrors `MPM_k` (5/2 µm), whose gate line was pulled to vdda while their switches stayed on, so they leaked at Vgs = 0 with about 0.6 V across them. Their junctions, mostly the drains of the cascodes `MPC_k` on `psum`, added about half as much. In this cell the mirrors stay biased, and the leakage moves to the code switches `MPS_k` and `MPS_u` (2/0.4 µm, the shortest high-voltage PMOS), which are off at Vgs = 0 with about 0.57 V across them. They leak about 0.23 nA a unit, over the 128 source units. With cp_en high and code 0 the same switches give the 34.0 nA of `leak_en_up_state_na` and the 3% excess up current at code 0.

Lengthening `MPS_k`, `MPS_u`, `MPS_off` and `MPS_ref` to 1.6 µm brought the up-state leakage to 8.9 nA with cp_en low and 8.4 nA with cp_en high at the fast-hot crossing, with the turn-on times, the offset and the current spans held (cp bench, schematic, tt, slow, fast and fast-hot). It was not kept, because it slowed the pump's enable. The off switch then leaks less than the cascode behind it, so the node between them falls to about 0.3 V while the leg is off instead of about 1.7 V, and the leg's 1.25 µA must charge it again. In the enable step deck the up side then took 20 to 26 ns to reach 90% at every corner and at fast-hot, against 7.7 to 12.5 ns. That is one to two more reference cycles of the very transient that this change removes. The leakage stays with `MPS_k` for that reason.

The leakage does no harm in operation. With cp_en low the up-state figure rises to 35.6 nA at the fast-hot crossing (cp bench, schematic), but the sequencer always applies a preset while cp_en is low, and the preset buffer holds vctrl against it. With cp_en high the off code legs feed `psum`, which reaches vctrl only during an up pulse and the dump node the rest of the cycle. At the lock codes (20 to 23) that is about 0.1% of the up current. In the down state with cp_en high, the off up switch puts 0.11 nA and the preset switches 0.45 nA onto vctrl (trace deck, fast-hot, schematic).
