# Pump offset source and dump amplifier

The pump pushes a constant 6.25 µA (five 1.25 µA source units) into vctrl whenever it is enabled. The units hang on the DAC's own gate line `pgate_ref`, behind a switch that cp_en drives and the shared cascode `pcasc`, so the offset is the same fraction of the unit current at every corner and is off while cp_en is low (the design note "Pump enable transient"). In lock the down pulse must remove that charge, so the divided edge locks ahead of the reference by

t_lock = 8 ns × 5 / (code + 1)

which is 1.38 ns at tt (code 28), 1.21 ns at slow (code 32), 1.48 ns at fast (code 26) and 1.00 ns at the pfd bench's code 39. The modulator's ±0.7 ns swing then keeps the detector between about −0.5 and −2.2 ns, clear of the slope rise within 300 ps of zero. The offset is sourced rather than sunk, because the detector's gain below zero is within 3% of its far gain while its slope rises by up to 15% between 0 and +300 ps.

The offset costs reference spur. It puts 50 fC a cycle on C2 (2.2 pF), a sawtooth of about 23 mV at every corner, against the 16 mV that the plan budgets for 35 fC. Scaled from the plan's estimate (16 mV gives about −45 dBc at 285 MHz/V), that is about −42 dBc at tt, −41 dBc at fast (328 MHz/V) and −45 dBc at slow (201 MHz/V), 6 to 10 dB inside the specification's −35 dBc. Four units would buy about 2 dB but would put the slow corner's lock point at 0.97 ns, so that the modulator's swing reaches 0.27 ns from zero, inside the slope rise. The refspur bench gave −41.2 dBc at tt with the offset (code 21, the design note "Reference spur bench").

The dump amplifier keeps its topology (complementary input pairs folded into mirrors, a class-AB output eight times the pair currents into the 6 pF dump capacitor), with each tail raised from 10 to 30 units (12.5 to 37.5 µA). The output stage then idles at 300 µA a side, and the pump draws 695 µA from vdda at tt instead of 390 µA.

## Results

### cp bench

`signoff sim signoff/nundax.toml cp --corner CORNER`, schematic. Pump currents are taken with the offset source subtracted (the bench reads it with both switches off). The dump figures are taken in the bench's transient: `dump_err_mid_mv` at the end of the mid preset, `dump_err_idle_mv` with the pump enabled and idle at vctrl near 1.4 V, the peak during and after a single 5 ns pulse into the filter (code 39), and the error 8 ns after each pulse ends.

| figure | tt, before | tt | slow | fast |
|---|---|---|---|---|
| idd_vdda_ua | 390 | 695 | 685 | 707 |
| offset_ua (code 39) | none | 6.256 | 6.246 | 6.266 |
| offset_span_pct, 0.7 to 1.65 V | | 0.005 | 0.014 | 0.004 |
| iup_err_pct, codes 0, 39, 127 | 0.09, 0.09, 0.09 | 0.09, 0.09, 0.09 | 0.43, −0.06, −0.07 | 0.25, 0.25, 0.25 |
| idn_err_pct, codes 0, 39, 127 | 0.06, 0.05, 0.04 | 0.06, 0.05, 0.04 | −0.04, −0.09, −0.11 | 0.19, 0.19, 0.18 |
| largest mismatch_pct, 0.7 to 1.65 V | 0.13 | 0.13 | 0.59 | 0.17 |
| leak_dn_state_na, leak_up_state_na | 0.024, 0.010 | 0.024, 0.010 | 0.26, 7.6 | 0.020, 0.010 |
| preset_lo, preset_mid, preset_hi (V) | 1.000, 1.199, 1.397 | 1.000, 1.199, 1.397 | 0.917, 1.139, 1.361 | 1.081, 1.258, 1.436 |
| preset_mid_ratio | 0.4796 | 0.4796 | 0.4798 | 0.4794 |
| dump_err_mid_mv | 1.28 | 0.05 | −1.04 | 0.70 |
| dump_err_idle_mv | −2.9 | −4.2 | −7.1 | −2.3 |
| dump_err_pulse_peak_mv | 107 | 70 | 80 | 61 |
| dump_err_up_8ns_mv, dump_err_dn_8ns_mv | 9.2, −9.1 | 5.1, −12.0 | 8.8, −22.2 | 0.5, −3.8 |
| ton_up_ps, ton_dn_ps | 80, 48 | 81, 45 | 83, 47 | 79, 47 |

The "before" column is the old cell in the new bench. Each run took 69 to 93 s of CPU.

The amplifier is faster and more exact near v_mid, but not at the top of the window. With the pump idle at vctrl near 1.4 V its error grew from −2.9 to −4.2 mV at tt (−7.1 mV at slow), and 8 ns after a 5 ns down pulse it is −12 mV instead of −9 mV. The larger PMOS tail current leaves that tail less headroom at a high input level. At 0.28 fC/mV a 4 mV error moves about 1 fC a cycle (20 ps of lock point), and the loop's lock points lie between 1.05 and 1.19 V, so it was left as it is.

At the slow corner the up-state leakage is 7.6 nA against the 10 nA allowed. It was not measured at slow before the change. In the up state the up switch puts the 129 source units of the DAC on vctrl beside the 5 offset units, so by unit count the offset source adds about 0.3 nA of it.

### pfd bench

`signoff sim signoff/nundax.toml pfd --corner CORNER`, schematic, code 39, vctrl held at 0.48 vdd.

| figure | tt | slow | fast |
|---|---|---|---|
| net charge at −2 ns (fC) | −48.8 | −45.5 | −50.3 |
| at −1.5 ns | −23.9 | −20.8 | −25.6 |
| at −1 ns | 0.9 | 4.1 | −0.8 |
| at −0.5 ns | 25.9 | 29.1 | 24.0 |
| at zero | 51.4 | 54.6 | 49.4 |
| at +0.5 ns | 78.7 | 81.9 | 76.5 |
| at +1 ns | 104.3 | 107.7 | 101.7 |
| at +2 ns | 154.0 | 157.7 | 151.1 |
| lock_point_ps | −1019 | −1082 | −983 |
| gain_far_ua | 50.3 | 50.5 | 49.9 |
| gain_zero_over_far | 1.080 | 1.062 | 1.101 |
| gain_step_max_over_far | 1.152 | 1.108 | 1.179 |
| gain_step_min_over_far | 1.014 | 1.017 | 0.989 |
| min_pulse_ps | 684 | 1061 | 461 |
| short_div_q_shift_fc | 0.09 | 2.48 | −0.05 |
| held_low | 1 | 1 | 1 |
| missing_measures | 0 | 0 | 0 |

The lock point at code 39 is 1.02 ns ahead at tt, 1.08 ns at slow and 0.98 ns at fast, against 1.00 ns from the unit count alone. The differences follow the charge that the detector and pump give at zero error besides the offset's 50 fC: +1.4 fC at tt, +4.6 fC at slow and −0.7 fC at fast. The slope between −2 ns and −300 ps is within 3% of the far gain at every corner. Each run took about 13 minutes (764 s of CPU at tt), and none stopped without an operating point.


## Attempts

### Amplifier variants

A deck of the pump alone at tt (code 39, up and down pulsing together for 0.7 ns every 8 ns, vctrl held by a source that steps down 30 mV in 1 ns and later ramps 16 mV a cycle) compared variants of the amplifier. The error is dump minus vctrl.

| variant | static error (mV) | 3 ns after the step | 9 ns after | largest undershoot | mean error on the ramp | I(vdda) (µA) |
|---|---|---|---|---|---|---|
| as built (tails 10 units, 6 pF) | 1.34 | 22.4 | 0.5 | −2.1 | 1.58 | 390 |
| tails 20 units | 0.67 | 13.9 | −2.9 | −3.8 | 0.83 | 540 |
| dump capacitor 2 pF | 1.40 | 10.2 | −3.6 | −10.9 | 1.66 | 390 |
| tails 20 units, 2 pF | 0.33 | −4.3 | 7.0 | −11.3 | 0.80 | 540 |
| tails 20 units, mirrors at L = 0.5 µm | 4.38 | 12.0 | 4.7 | none | 4.86 | 558 |
| the same with 3 pF | 4.35 | 2.5 | 5.1 | none | 4.83 | 558 |
| tails 20 units, 4 pF | 0.66 | 7.9 | −1.1 | −6.3 | 0.86 | 540 |
| tails 30 units, 6 pF (kept) | 0.06 | 7.6 | −1.2 | −4.4 | 0.29 | 689 |

A smaller dump capacitor rings, because the mirror nodes that drive the eight-fold output devices are then no longer fast against the output pole. Shorter mirrors move those poles out but cost gain and leave a 4 mV systematic error. The kept variant gives 0.96 mV of static error at fast and −1.52 mV at slow, with the same undershoot.

With the filter on vctrl and a single 5 ns pulse, the error 16 ns after an up pulse fell from 13.6 mV to 2.1 mV, and 16 ns after a down pulse from −12.9 mV to −3.7 mV. The peak during the pulse fell from about 101 to 65 mV.

### Switched-node charge

With the amplifier replaced in a copy of the deck by a source that holds dump 30 mV above or below vctrl, the pump moved +8.2 and −8.4 fC a cycle into the held vctrl at equal 0.7 ns pulses, and −0.4 fC with dump at vctrl. That is 0.28 fC for each millivolt on `psum` and `nsum` together, not the 2 fC per millivolt inferred from the loop's settling run. At the amplifier's new static error the switched nodes move well under 1 fC a cycle, so their capacitance (mostly the 128 cascode drains on `psum`) was left as it is. Narrower cascodes or switches would have changed the headroom at 1.65 V and the unit matching for less than 1 fC.

The loop's 2 ns offset was later found to be a fault of the loop bench's measurement, not of the pump (the design note "Loop lock point 2 ns late").

### Offset source at tt

A short deck of the pfd bench at tt with the offset source in place gave, in the second and third cycles alike, −23.9 fC at −1.5 ns, +0.9 fC at −1.0 ns, +25.9 fC at −0.5 ns and +51.4 fC at zero error, so two cycles are enough and the lock point is 1.02 ns ahead at code 39.

### Fast corner

The smallest deck that shows the fault is the pfd bench's circuit (detector and pump, code 39, vctrl held, clocks static, cp_en low) with an operating point and nothing else. At ff and −40 °C dynamic gmin stepping, true gmin stepping and source stepping all fail, the transient operating point stops with "timestep too small", and every node reads nan. The detector alone converges. The pump alone fails the same three stepping methods and is only rescued by the transient operating point. Removing the comparators, the dump amplifier, the preset generator or the level shifters does not help. The pump alone also fails at tt and −40 °C, and it converges at ff, −40 °C with the typical MOS models, so the cold MOS models are the trigger.

Adding `.options rshunt=1e12` (1 TΩ from every node to ground), or lowering gmin to 1e-15, makes the whole deck converge directly at ff and −40 °C. With the old amplifier, dump then sat 1.6 mV above the held vctrl and 6 pA flowed through the holding source. The cold nodes between off switches (a disabled unit's switch and cascode, the enable stacks) leak only attoamperes, so gmin stepping cannot pin them. The cp bench already carried `rshunt=1e12`, and the pfd bench now does too.

The earlier start from 0 V with ramped supplies left the pump sinking about 241 fC a cycle at every phase error. That fits the old amplifier starting with dump far below vctrl, because it needed about 100 ns to bring dump up after power-up in the loop while the pfd bench measures between 16 and 24 ns, and at 0.28 fC/mV it takes about 0.86 V of error. The ramped start was not repeated, so that cause is not confirmed.
