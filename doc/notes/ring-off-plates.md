# Off bank plates of the ring

Every band bit of the ring switches a MIM from a tap to its bottom plate (the nodes bankT_B, 8 taps by 6 bits) and an sg13_hv_nmos switch from that plate to vss, gated by the bit's level-shifted enable line. enableB is high while the switch conducts, that is while band bit B is 0. Each plate now also has a pull-up, so that a plate is at a defined level in both states of its bit.

| device | kind | size | drain | gate | source and body |
|---|---|---|---|---|---|
| MU{tap}_{bit}, 48 of them | sg13_hv_pmos | w = 0.3 µm, l = 1 µm, one finger | bank{tap}_{bit} | enable{bit} | vdda |

While the bit is 0, enable is at vdda, the switch grounds the plate and the pull-up is off. While the bit is 1, enable is at 0 V, the switch is off and the pull-up holds the plate at vdda. The layout is described in the design note "Ring layout".

## Fault

Before the pull-ups, an off plate had nothing but its off switch. From power-up it sat at 1.68 to 2.13 V, taken from the tap through the MIM, and from an operating point it sat at 0 V. The ring differed by 1.8% between the two starts (phases bench, band 37, tt), and in silicon the plates would leak toward ground over milliseconds after band search (65 pA at the slow corner and 125 °C, about 0.6 mV/µs on 100 fF), so the ring would slow by up to 1.8% in lock. The ring bench starts from an operating point and the presets and loop benches from power-up, so they did not see the same ring.

## Pull-up size

At 3 GHz the pull-up must leave the off plate free to follow the tap, so its channel must stay well above the reactance of the MIM (13 kΩ for bit 0 at 1.61 µm, 0.6 kΩ for bit 5). Otherwise the off MIM is tied to an AC ground, the band step is lost and the tap sees a loss. It must also hold the plate against junction leakage and settle within a small fraction of a microsecond after a band change. Its drain, overlap and channel capacitance add to the plate and raise the off capacitance of the small bits.

A longer channel does not isolate the plate better at 3 GHz. Seen from the drain, a long channel is an RC line, whose impedance at 3 GHz tends by a hand estimate to about 40 to 60 kΩ at 45° for a 0.3 µm width whatever its length, while its gate capacitance grows with the length. The figures below come from a hand-run deck of one bank bit at tt (the kit's models, the MIM, switch and pull-up of bit 0 at its old 1.46 µm side, 1.19 fF of plate wiring, the tap held at 2.3 V with an AC drive at 3 GHz). The off capacitance is the imaginary part of the branch admittance over ω, and the shunt resistance is the inverse of its real part.

| pull-up | plate at DC | bit 0 off capacitance | bit 0 step | shunt resistance |
|---|---|---|---|---|
| none, plate at 0 V | 0 V | 1.205 fF | 2.133 fF | 13.8 MΩ |
| 0.3 µm × 0.4 µm | 2.5 V | 1.919 fF | 1.419 fF | 56 kΩ |
| 0.3 µm × 1 µm | 2.5 V | 1.567 fF | 1.770 fF | 124 kΩ |
| 0.3 µm × 2 µm | 2.5 V | 1.692 fF | 1.646 fF | 265 kΩ |
| 0.3 µm × 4 µm | 2.5 V | 1.960 fF | 1.378 fF | 449 kΩ |

The 1 µm length loads the plate least. The 2 µm length was drawn first, because it doubles the shunt resistance for 0.13 fF more on the plate, but it left the ring bench without an operating point at the fast corner (section "Operating point at the fast corner"), so the design takes 1 µm. Its on-resistance near vdda and the time that bit 5's plate (MIM, switch and 4.75 fF of wiring) takes to come within 10 mV of vdda after the switch turns off are these, from the same kind of deck.

| corner | on-resistance | settling of bit 5's plate to 10 mV |
|---|---|---|
| slow | 63 kΩ | 54 ns |
| tt | 40 kΩ | 31 ns |
| fast | 27 kΩ | 19 ns |

The on-resistance is two to five times bit 0's MIM reactance. It holds the plate within 4 µV of vdda against 65 pA of leakage, and the plate settles well within the 64 reference cycles (512 ns) that band search waits after each band change before it counts.

## Band bank

The pull-ups and their Metal5 risers (0.55 to 0.65 fF of wiring on each plate, from the extraction) add the same few tenths of a femtofarad to every off plate. That takes about a quarter of bit 0's step and a few percent of bit 5's, so the low bits weigh too little against the carries into bits 3 to 5. With the pull-ups at 0.3 µm × 2 µm and the bank unchanged, `ring_carries` at tt gave 2.67%, above the row's 2.3%. Every carry rose, into bit 3 by 0.5 to 1.1 points, into bit 4 by 1.2 to 2.1 and into bit 5 by 2.3, and the bands with the low bits off ran 2.3 to 2.6% slower than before.

The sides of bits 0 to 2 are therefore widened until their steps match the bank before the pull-ups. The hand-run deck above found the sides that give each bit its old step back, and the bench then set the final sizes. Bits 3 to 5 and every switch are unchanged.

| attempt | pull-up | bits 0, 1, 2 unit side (µm) | bits 3, 4, 5 side (µm), switch (µm) | corner | carry_step_pct | carries 7→8, 15→16, 23→24, 31→32, 39→40, 47→48, 55→56 (%) |
|---|---|---|---|---|---|---|
| before | none | 1.46, 1.46, 1.46 | 4.08, 5.625, 7.84; 3.05, 6.24, 12.25 | tt | 1.10 | +0.84, +0.06, +1.10, −1.00, +0.77, +0.57, +0.56 |
| before | | | | slow | 0.76 | +0.59, +0.15, +0.56, −0.76, +0.12, +0.37, −0.38 |
| before | | | | fast | 1.32 | +0.91, −0.05, +1.32, −1.20, +1.06, +0.58, +1.15 |
| 1 | 0.3 × 2 | 1.46, 1.46, 1.46 | unchanged | tt | 2.67 (missed) | +1.33, +1.30, +1.75, +1.27, +1.62, +2.67, +1.65 |
| 2 | 0.3 × 2 | 1.64, 1.565, 1.525 | 4.21, 5.685, 7.855; 3.25, 6.375, 12.285 | tt | 1.58 | +0.98, +0.01, +1.42, −1.01, +1.35, +1.22, +1.58 |
| 2 | | | | slow | 1.57 | +0.93, +0.43, +1.16, −0.24, +1.03, +1.57, +0.90 |
| 2 | | | | fast | no figure | 5 of 14 points without an operating point |
| 3 (drawn until the switches were widened) | 0.3 × 1 | 1.61, 1.54, 1.505 | unchanged | tt | 1.03 | +0.23, −0.30, +0.53, −1.03, +0.26, +0.79, +0.34 |
| 3 | | | | slow | 1.03 | +0.12, +0.12, +0.22, −0.24, −0.06, +1.03, −0.25 |
| 3 | | | | fast | 1.57 | +0.26, −0.59, +0.68, −1.57, +0.36, +0.53, +0.70 |

Every figure is `signoff sim signoff/nundax.toml ring_carries --corner C` on the extracted ring, after `signoff run signoff/ring.toml --only drc,lvs,pex` passed on the same layout. Attempt 2 widened bits 3 to 5 too, as the hand-run deck asked, but that left the carries into bit 3 up to 1 point above the bank before at the top bands, so attempt 3 keeps bits 3 to 5. The bench runs took 1.2 to 2.5 CPU-minutes each.

The switches of every bit and the MIMs of bits 0 to 2 have since been resized (design note "Ring bottom at the fast process and low supply"). With the hand-run deck of each bit at its attempt 3 size, the steps of bits 0 to 5 at tt were 2.11, 4.43, 9.16, 19.25, 38.53 and 77.62 fF, against 2.15, 4.49, 9.24, 20.11, 38.98 and 77.51 fF before the pull-ups. The shunt resistance of the six off branches of a tap was 124, 94, 76, 55, 50 and 45 kΩ at tt (32 to 96 kΩ at fast), about 11 kΩ in all, against the tap's own load resistor of a few hundred ohms.

## Operating point at the fast corner

With the 0.3 µm × 2 µm pull-ups, `ring_carries` at the fast corner stopped in bands 7, 8, 32, 39 and 40 with "Transient op failed, timestep too small" (trouble reported at the bench's bias transistor), after dynamic gmin, true gmin and source stepping had all failed. tt and slow ran.

The fault was cut to one point of the bench's own deck (band 7, v_mid, fast, the extracted ring), run by hand:

- `op` alone converged. The transient's operating point, which holds tap_p0 at 2.4 V through the deck's `.ic` kick, did not.
- Without the 48 pull-ups, or without the `.ic`, the transient's operating point converged.
- With the pull-ups at 0.3 µm × 1 µm, 0.3 µm × 3 µm, 0.3 µm × 4 µm or 0.5 µm × 2 µm it converged in band 7.
- In a copy of the kit's models with either impact ionization or GIDL switched off in sg13_hv_pmos alone (a diagnosis only), the 2 µm pull-ups converged. Both are drain currents that the off pull-ups of the bits that are 0 see with 2.6 V across them.

Over all 64 bands at v_mid and the fast corner, the transient's operating point failed in 23 bands with 2 µm pull-ups, in 9 with 3 µm and in none with 1 µm or without pull-ups. The failure is not a fault of the circuit, whose DC state is plain, but the kicked operating point is fragile against the pull-ups' drain currents. The design takes the 1 µm length, which also loads the plates least, and the ring bench then found an operating point in all 192 points at each corner. A later change of the pull-ups or the bank can tip the kicked operating point again. A ring bench that started from power-up instead of a kicked operating point would not depend on it.

## Results

The figures before the pull-ups are those of the README (ring bench and ring_carries bench on the extracted ring, run D), the curve tops are those of the ring runs of run C that the divider's sequence bench takes (the divider's top clock over 1.1), and the ring alone is run J. The figures after are from this version's extracted ring.

| figure | limit | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|---|
| range_low (fmin_ghz) | ≤ 2.4 GHz | 1.994 | 1.977 | 1.743 | 1.729 | 2.357 | 2.336 |
| range_high (fmax_ghz) | ≥ 3.2 GHz | 4.984 | 4.938 | 4.031 | 3.992 | 6.068 | 6.034 |
| band_overlap (overlap_pct) | ≥ 10% | 84.8 | 84.3 | 81.6 | 82.2 | 88.6 | 86.4 |
| band_step (max_step_pct) | ≤ 2.3% | 2.07 | 2.05 (bands 50 to 51) | 1.85 | 1.79 (bands 38 to 39) | 2.21 (bands 62 to 63) | 2.25 (bands 53 to 54) |
| band_carries (carry_step_pct) | ≤ 2.3% | 1.10 | 1.03 | 0.76 | 1.03 | 1.32 | 1.57 |
| curve top (curve_fmax_ghz) | ≤ 5.27, 4.27 and 6.36 GHz | 5.120 | 5.074 | 4.123 | 4.084 | 6.255 | 6.223 |
| lowest band frequency (curve_fmin_ghz) | | 1.906 | 1.890 | 1.677 | 1.663 | 2.236 | 2.216 |
| ring_top (ring alone, band 63) | ≥ 3.2 GHz | 6.429 | 6.374 | 5.195 | 5.148 | 7.890 | 7.856 |

Every row is met at every corner. The held range runs from band 0 to band 63 with no gap in 2.4 to 3.2 GHz at each corner. The ring runs 0.5 to 1% slower at its top, where every off plate carries a pull-up, and 0.8 to 0.9% slower at its bottom, where the wider bits 0 to 2 add their capacitance. band_step keeps 0.05 points of margin at the fast corner, where the carries into bit 1 are now the largest steps (bands 53 to 54, 2.25%), so bit 1 must not grow. The slow corner's band 63 tunes −3.49% and +3.75% over the window, against −3.51% and +3.80% before, just under the ring's own target of ±3.5% on its low side. The loop presets and the divider's lowest and top clocks were taken from the ring before the pull-ups and must be taken again.

`signoff run signoff/ring.toml` on this layout gave SIGNOFF PASS: no DRC violation (density and antenna rules not run), LVS matched with 220 devices and 19 ports in the ring, 1313.1 fF of the ring's wiring (ring.wiring_fF, 1197.1 fF before), ring_top met at every corner, and planted fault 4 caught by LVS (102 nets in the layout against 101 in the schematic). Planted fault 2 still applies to the schematic and the layout script, and on a patched copy of this version `ring_carries` at tt gave 22.52% (2.2 CPU-minutes).

## Start from an operating point and from power-up

The point deck of the ring bench was run by hand at tt with its bench bias, with vctrl at 1.2376 V, once from its kicked operating point and once with both supplies ramped from 0 in 5 ns and a 30 ps kick into ph_p0 at 20 ns. The frequency is taken over 20 to 30 whole cycles, from 2 ns on after the kicked operating point and from 28 ns on after power-up, and the plate levels are the means of bank0_0 and bank0_5 from 30 to 40 ns.

| band | ring | operating point | power-up | difference | plates, operating point | plates, power-up |
|---|---|---|---|---|---|---|
| 37 | before | 3.2260 GHz | 3.3861 GHz | +4.96% | | |
| 37 | after | 3.2155 GHz | 3.3402 GHz | +3.88% | | |
| 63 | before | 4.9346 GHz | 5.1701 GHz | +4.77% | −0.08 and −0.09 V | 1.77 and 2.13 V |
| 63 | after | 4.8881 GHz | 5.0009 GHz | +2.31% | 2.498 and 2.495 V | 2.498 and 2.494 V |

The plates now sit at the same level from either start. The difference that remains is not the bank's. After power-up vtoi's outputs are still settling at 40 ns (vb_cc 805.96 mV from 22 to 28 ns, 809.54 mV from 30 to 40 ns, against 814.37 mV from the operating point, and vb_in 3.4 mV high), and they are the same before and after the pull-ups. At band 63 the plates' share of the difference was thus about 2.5 points, and it is now nil.

## Runs

| figures | run | CPU time |
|---|---|---|
| before, range and steps | README, run D (ring and ring_carries benches, extracted ring) | |
| before, per-carry steps | `signoff sim signoff/nundax.toml ring_carries --corner C` on the layout before the pull-ups | 1.8 (tt), 1.2 (slow), 2.0 (fast) min |
| before, curve top and bottom | the ring runs of run C of the README, as the divider's sequence bench takes them | |
| before, ring alone | run J of the README | |
| attempts 1 and 2 | `signoff sim signoff/nundax.toml ring_carries --corner C` | 2.3 (1, tt), 1.9 (2, tt), 2.0 (2, slow), 2.5 (2, fast) min |
| after, carries (attempt 3) | `signoff sim signoff/nundax.toml ring_carries --corner C` | 2.4 (tt), 1.7 (slow), 2.4 (fast) min |
| after, range and steps | `signoff sim signoff/nundax.toml ring --corner C`, one corner after the other | 29.1 (tt), 27.0 (slow), 34.0 (fast) min |
| after, layout and ring alone | `signoff run signoff/ring.toml` | 2.5 min for the three corners side by side |
| pull-up size and operating point | hand-run decks, tt, slow and fast, described in the sections above | a few seconds a point |

The CPU times are user time over all of a bench's ngspice processes, on a machine shared with other runs.

The figures of the pull-up design in this note are run E of the README: the ring with its pull-ups and the ring bench still on its former stand-in bias sources. The ring on the bias cell gave band_step 2.04%, 1.77% and 2.25% at tt, slow and fast in run V.
