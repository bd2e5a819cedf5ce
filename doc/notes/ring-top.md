# Ring top and bottom bands

The ring's 64 bands must reach 3.7 GHz at v_mid at the slow corner in the top band, with wire loads estimated from a floor plan that include 0.3 to 0.6 fF a bank unit for the MIM's bottom plate, its vias and the off switch, and must still hold 2.4 GHz at the fast corner in the ring bench's sense (some band within ±1.4% of the target at v_mid, with 1.7% of tuning beyond it on each side). Every band must tune at least ±3.5% over v_mid ± 0.44 V, adjacent bands may be at most 2.3% apart, band_overlap must stay at or above 10%, and the taps must swing at least 250 mV single-ended. The ring keeps its four differential HBT CML stages and its tuning by the tail share from vtoi.

## Design

Each tap carries a 6-bit bank. Bits 0 to 2 are built of unit MIMs, each with its own switch. Bits 3 to 5 are each one MIM and one multi-finger switch, so that each has one bottom plate and one via stack instead of 8 to 32.

| bit | MIM | switch (l = 0.45 µm) | bank-node load |
|---|---|---|---|
| 0 | 1 × 1.65 µm square | 0.9 µm | 1.45 fF |
| 1 | 2 × 1.6 µm square | 2 × 0.7 µm | 1.9 fF |
| 2 | 4 × 1.46 µm square | 4 × 0.5 µm | 2.8 fF |
| 3 | 1 × 4.542 µm square | 2.64 µm, 1 finger | 3.3 fF |
| 4 | 1 × 5.892 µm square | 5.28 µm, 2 fingers | 3.8 fF |
| 5 | 1 × 8.033 µm square | 10.56 µm, 4 fingers | 5 fF |

The switches of bits 3 to 5 are 0.33 µm for each unit of capacitance, against 0.6 µm in the earlier bank, because the off switch's drain sets most of what an off bit still loads the tap with. The low bits keep wide switches. A narrow switch's on-resistance takes more from its capacitor at the slow corner than at the fast one, and with every bit at 0.4 µm a unit bit 0 stepped 0.5% at the slow corner's top and 1.3% at the fast corner's. The sides of bits 3 and 4 are 1.1 and 1.03 times the unit scaling, and bits 0 and 1 are set so that the unit step near the top stays within 2.3% at the fast corner.

The tap wire is estimated at 24 fF on each tap (15 fF before), and the emitter nodes keep their 2 fF.

### Bank-node load from a floor plan

The kit's cap_cmim model has no bottom-plate parasitic, so it is added to each bank node's wire load. The switch model holds its own drain junction, so only the wiring is added for the switch. The figures use the kit's extraction values for Metal5 (7.1 aF/µm² to substrate and 27.5 aF/µm of fringe).

| piece of one unit (1.46 µm MIM) | estimate |
|---|---|
| Metal5 bottom plate, 0.6 µm beyond the MIM, 2.6 µm square, area | 0.05 fF |
| its fringe, with half the edge shielded by the next unit | 0.15 fF |
| via stack to Metal1 with landing pads on Metal2 to Metal4 | 0.2 fF |
| drain strap on Metal1 | 0.05 fF |
| total a unit | 0.45 fF |

Each unit bit keeps 1 fF of bank-node wire, and gets 0.45 fF a unit on top of it. A single MIM has one plate, whose area and fringe are 0.24 + 0.63 fF for bit 3, 0.36 + 0.78 fF for bit 4 and 0.61 + 1.02 fF for bit 5, one via stack of 0.2 fF and a strap along its switch's fingers. This gives 1.3, 1.8 and 3 fF, on 2 fF of wire.

### Tap wire

The four stages are placed in a 2 × 2 block, so that the wrap-around tap is no longer than the others. Each tap's bank is placed beside its stage, and the twelve phase buffers are placed in a row below the block. Each tap runs 25 µm to the next stage's input pair, 20 µm along its own bank and 65 µm to its three buffer inputs, 110 µm of Metal3 beside its complement. At about 0.13 fF/µm (area, fringe and coupling to the complementary tap) this gives 14 fF. The estimate is kept at 24 fF, because the floor plan does not yet place the crossings over the banks or the buffers' input stubs. Both estimates must be replaced by the extracted figures once the ring is drawn.

### Tuning

With the capacitance alone changed, the slow corner's top band tuned only −3.05% and +3.28% over the window, below the ±3.5% that every band needs (the old ring was already at −3.15% in band 63). The steering tails in vtoi are raised from one unit to 1.25 units and the degeneration is shortened in the same ratio, so that the pair still steers fully over the same window. The gain of the oscillator rises by about a quarter with it (tt, band 32: 387 MHz/V), so calibration's pump code and the loop presets move. `tests/cases/loop_presets.toml` was not generated again with this ring, and must be remade with `make presets`.

## Bottom-plate load at the slow corner

With 0.45 fF a unit on every bank node and 24 fF of tap wire, the earlier bank's band 63 ran at 3.092 GHz at v_mid and 3.225 GHz at the window's top at the slow corner, with the weighted bias cell's currents (run i below). Before the change it ran at 3.944 GHz.

The cause is the off state of the bank. An off bit loads its tap with its MIM in series with everything on its bank node, which is the switch's drain junction, its wire and the new bottom-plate load. With 63 units on each tap, 0.45 fF a unit adds 28 fF to the bank nodes, which is about as much as the junctions of the 63 off switches. Without the new load the same bank ran at 3.582 GHz with 24 fF of tap wire (run j), and with no bank at all at 4.845 GHz (run k).

The fix is the bank described above. Merging bits 3 to 5 into one MIM each removes most of the per-unit plates and via stacks, and their narrow switches roughly halve the drain junction on their bank nodes.

### Attempts

The single points below were run with a short deck of the ring bench's set-up (`benches/ring_point.sp` with its band and side set by `alterparam`, 4.5 ns, frequency after 2 ns), one ngspice process per list of points, on the schematic netlists with the bank edited in the netlist. The tap wire is 24 fF in every run. At the slow corner the bias sources are set to the weighted bias cell's currents there (44.05 µA into vtoi, a 215.9 µA unit tail, from the bias bench at slow). At the fast corner they stay at the bench's 50 µA and 250 µA (see the open points). Steps are at v_mid.

| run | bank | slow band 63 at v_mid (GHz) | other points |
|---|---|---|---|
| i | earlier bank, 0.45 fF a unit | 3.0919 (high 3.2254) | |
| j | earlier bank, no bottom-plate load | 3.5818 | |
| k | no bank | 4.8447 | |
| l | bits 3 to 5 merged, 0.6 µm a unit, fingers of about 2.4 µm | 3.6034 | fast band 0: 2.3675, band 1: 2.3948, with the bias cell's 57.47 µA and 283.0 µA at fast |
| m | every bit merged, 0.4 µm a unit | 3.7284 (−3.96%, +4.17%) | slow steps +0.51% (62 to 63), +2.71% (15 to 16), +5.26% (31 to 32), +4.33% (47 to 48); fast band 0: 2.4304 |
| n | bits 0 to 2 as units with 0.9, 0.7 and 0.6 µm switches, bits 3 to 5 at 0.3 µm a unit | 3.7664 | slow step −3.28% (55 to 56); fast band 0: 2.4861 |
| o | n with bits 3 to 5 at 0.36 µm a unit and sides × 1.05 | 3.7070 | slow steps +2.86% (31 to 32), −1.46% (55 to 56) |
| p | n with bits 3 to 5 at 0.33 µm a unit and sides × 1.1 | 3.7311 | slow steps +3.36% (31 to 32), −2.56% (55 to 56) |
| q | bits 3 to 5 at 0.4 µm a unit, bit 5 side × 0.975, bit 2 switches 0.5 µm, bit 0 side 1.9 µm, bit 1 side 1.6 µm | 3.6828 | fast band 0: 2.4390; fast step +2.73% (62 to 63) |
| r | q with bits 3 to 5 at 0.33 µm a unit, bit 3 side × 1.05, bit 4 × 1.03, bit 0 side 1.78 µm | 3.7437 | fast band 0: 2.4083; fast step +2.45% (62 to 63) |
| s | r with bit 3 side × 1.1 and bit 0 side 1.65 µm (the design) | 3.7439 | slow steps −1.98% (55 to 56), +1.80% (31 to 32); fast band 0: 2.3956; fast steps +2.12% (62 to 63), +2.07% (7 to 8) |

Run s was then run from the schematic's own netlist at the slow corner with the bias cell's currents: band 63 at 3.7439 GHz at v_mid, 3.5960 GHz at the window's low end (−3.95%) and 3.8996 GHz at its high end (+4.16%), with 311 mV of tap swing at v_mid.

## Ring bench results

The ring bench (`signoff sim signoff/nundax.toml ring --corner C`) was run on the schematic netlists of run s, one corner at a time. It feeds vtoi 50 µA and vbn a 250 µA replica at every corner.

| corner | fmin_ghz | fmax_ghz | curve_fmin_ghz | curve_fmax_ghz | overlap_pct | max_step_pct | min_span_pct | CPU time |
|---|---|---|---|---|---|---|---|---|
| slow | 1.775 | 3.857 | 1.698 | 3.957 | 84.0 | 2.17 (bands 55 to 56, downward) | 7.76 | 22.4 min |
| fast | 2.363 | 6.171 | 2.233 | 6.403 | 85.5 | 2.21 (bands 54 to 55) | 10.50 | 23.3 min |

At both corners the held range runs from band 0 to band 63 with no gap in 2.4 to 3.2 GHz, so rows range_low, range_high and band_overlap are met on the schematic. At tt the bench ran all 192 points (17.3 min of CPU) but failed, because its log holds "singular matrix" warnings at a base node of the divider buffer's input pair (`xbufdiv.xqp`), which the script counts as a simulator fault, so tt gave no figures. The warnings come from the operating point's dynamic gmin stepping, after which true gmin stepping converged, so the sweep now counts a singular matrix as a fault only when neither true gmin nor source stepping then converges. The sign-off run of this version in a fresh clone then gave at tt fmin_ghz 1.999, fmax_ghz 4.892, curve_fmin_ghz 1.902, curve_fmax_ghz 5.049, overlap_pct 86.5, max_step_pct 1.99 and min_span_pct 9.18 (ring bench, tt, schematic).

At the slow corner band 63 runs at 3.803 GHz at v_mid, 3.662 GHz at the window's low end (−3.70%) and 3.957 GHz at its high end (+4.06%). With the bias cell's currents at slow it runs at 3.744 GHz at v_mid (run s), which is 1.2% above the 3.7 GHz target. Band 0 runs at 1.799 GHz at v_mid and reaches down to 1.698 GHz.

At the fast corner band 0 runs at 2.396 GHz at v_mid (2.233 GHz at the window's low end), so 2.4 GHz is held by band 0. Band 63 runs at 6.085 GHz at v_mid and reaches 6.403 GHz at the window's top. The narrowest band is band 63 at both corners, and it tunes −5.27% and +5.23% at fast.

The divider's top clock follows curve_fmax_ghz and its lowest clock the lowest band frequency, curve_fmin_ghz. The top falls from 4.103 to 3.957 GHz at slow and from 6.613 to 6.403 GHz at fast, and the lowest band frequency rises from 1.585 to 1.698 GHz at slow and from 2.207 to 2.233 GHz at fast.

At the slow corner four carries step downward: −0.28% (bands 23 to 24), −1.34% (39 to 40), −2.17% (55 to 56) and −0.03% (59 to 60). At the fast corner one does, −0.42% (31 to 32). The largest upward steps near the top of the fast corner are the unit steps of bit 0 and bit 1, 2.03% to 2.13%.

## Open points

The bank is no longer monotonic in code at the slow corner. Bits 3 and 5 carry with −1.34% (bands 39 to 40) and −2.17% (bands 55 to 56), because the narrow switches of bits 3 to 5 weaken those bits at the slow corner's higher on-resistance. The steps are within 2.3% and the overlap is large there, but band search is a successive approximation on the code, so the logic and model benches must show that it still finds the nearer bracketing band with a reversal of this size.

The ring bench still takes its bias from stand-in sources. With the weighted bias cell, ib_vtoi is 44.05 µA at the slow corner, and band 63 runs 1.6% slower there than in the bench (3.744 against 3.803 GHz at v_mid). The bench should take the bias cell, or the bias cell's currents at each corner. At the fast corner the point deck's operating point failed (NaN node voltages, "timestep too small") with 55 to 60 µA into vtoi at v_mid − 0.44 V in band 0, while 52 µA and 65 µA converged, so the deck's start needs a more robust operating point before its bias is changed.

## Earlier bank

The bank before this change was binary-weighted of unit MIMs (sides 1.73, 1.545, 1.46, 1.46, 1.43 and 1.42 µm for bits 0 to 5), every unit with its own 0.6 µm switch, on 15 fF of tap wire and without the bottom-plate load. It replaced a fixed 35 fF MIM on each tap, which had held the slow corner's top band to 3.11 GHz. Its runs with the same short deck (50 µA and 250 µA bias) were these.

| run | change | points (GHz at v_mid unless said) |
|---|---|---|
| base | schematic before the change | slow band 63: 3.1137, lo 3.0157; slow band 0: 1.6751 |
| CF removed | CF0 to CF7 deleted, nothing else | slow band 63: 4.2002, band 62: 4.1593, band 0: 1.9711; fast band 0: 2.8383, band 63: 6.7468 |
| a | bank sides × 1.131, switches 0.75 µm, tap wire 15 fF | fast band 0: 2.3150; slow band 63: 3.7882 (−3.08%, +3.32%) |
| b | bank sides × 1.10, switches 0.6 µm | fast band 0: 2.4370 (not held at 2.4 GHz); slow band 63: 3.9652 |
| c | bank sides × 1.12 | fast band 0: 2.3847 (lo 2.2606, hi 2.5133); slow band 63: 3.9593 (−3.05%, +3.28%, fails ±3.5%) |
| d | c with the vtoi tails at 1.25 units, RS 64 µm | slow band 63: 3.9453 (−3.69%, +4.04%); tt steps 2.16% (31 to 32), 2.45% (47 to 48), 2.36% (55 to 56), over 2.3% |
| e | d with bit 0 at 1.67 µm, bit 1 at 1.535 µm | tt largest step 2.15% (59 to 60), carries still 1.1 to 1.25 unit steps |
| f | e with bit 0 at 1.73 µm, bit 1 at 1.545 µm | fast band 0: 2.3542, band 1: 2.3839; fast largest step 2.19%; slow band 63: 3.9424 (−3.68%, +4.04%) |
| g | f with the vtoi filter caps, as built from the schematics | slow band 63: 3.9435 (lo 3.7982, hi 4.1030); fast band 0: 2.3540 (lo 2.2065), band 63: 6.2852 |
| h | g with the switches of bits 0 and 1 at 0.9 µm and 0.7 µm per unit | slow steps 1.78% (31 to 32), 1.62% (47 to 48); fast step 2.57% (56 to 57), over 2.3%; not put into the schematic |

Its ring bench results on the schematic were these.

| corner | fmin_ghz | fmax_ghz | curve_fmin_ghz | curve_fmax_ghz | overlap_pct | max_step_pct | min_span_pct | sweep time |
|---|---|---|---|---|---|---|---|---|
| tt | 1.930 | 5.076 | 1.850 | 5.238 | 85.2 | 2.06 (bands 59 to 60) | 9.13 | 12.9 min |
| slow | 1.641 | 3.999 | 1.585 | 4.103 | 76.7 | 2.39 (bands 47 to 48) | 7.73 | 14.4 min |
| fast | 2.322 | 6.374 | 2.207 | 6.613 | 87.2 | 2.19 (bands 56 to 57) | 10.48 | 20.0 min |

## Planted fault 2

The patch `tests/faults/band_bits.patch` swaps the gate labels of the level shifters of band bits 3 and 4 in `cells/ring.sch`, so that bit 3's switch drives bit 4's MIM and the other way round. The level shifters were not changed, and the patch still applies to the new ring (`git apply --check`). The fault's run was not repeated on the new ring. On the earlier bank it was simulated by hand at tt in bands 14 to 17 and 22 to 25, at the window's ends and middle.

| bands | overlap with the fault | overlap without it |
|---|---|---|
| 15 to 16 | 238.5% (band 16 falls to 2.134 GHz) | 88.4% |
| 23 to 24 | 3.4% | 87.5% |

The whole ring bench script was then run by hand at tt on the patched earlier ring's netlist (12.8 min). It printed overlap_pct = −38.439 (bands 39 and 40, a gap from 3.452 to 3.595 GHz) and max_step_pct = 23.35, so band_overlap fails. fmin_ghz (1.930) and fmax_ghz (5.076) did not move and the bench still found no gap in 2.4 to 3.2 GHz, because band search picks bands by their frequency and not by their code. Only band_overlap catches this fault, and the fault entry is aimed at that row.

The bank described here was sized on the schematic with estimated wire loads. Its bits 3 to 5 were resized on the extracted ring, as the design note "Ring on the extracted layout" records.
