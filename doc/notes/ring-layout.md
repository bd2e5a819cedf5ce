# Ring layout

The ring is drawn by a KLayout script, `layout/ring.py`, from the kit's own PCells (npn13G2, rppd, cmim, nmos, pmos, nmosHV, pmosHV, ptap1, ntap1 and via_stack). `make layout` writes the layout to `build/gds/ring.gds` and the schematic netlist for LVS to `build/lvs/ring.spice`, which is the xschem netlist without its `cparasitic` wire estimates, because a drawn cell carries its own wiring. `make layout-plot` draws the picture `doc/plots/ring_layout.png`. The layout is a build output and is not committed.

## Floor plan

The cell is 206.4 µm × 168.7 µm (34,814 µm², ring.area_um2, with the plate pull-ups of the design note "Off bank plates of the ring"). It holds five rows of devices, each with a channel of Metal3 tracks below it and, where needed, above it. Every device terminal reaches its track on a Metal2 drop, and a net with tracks in more than one channel is joined by a Metal4 jumper. The port labels are placed on Metal3, on each port's first track.

| row, bottom to top | content |
|---|---|
| bank, lower | the banks of tap_p0 to tap_n1, with their plate pull-ups below them |
| bank, upper | the banks of tap_p2 to tap_n3, with their plate pull-ups below them |
| stage | the load resistors, input pairs and cross-coupled pairs of the four stages in a row, with a substrate tie after each stage |
| tail | the tail transistors and their degeneration resistors |
| level shifters | the six band-bit level shifters, each with its own well ties |

Every tap has one Metal3 track in the channel below the stage row and one above it, and each of these tracks runs the whole width of the stage row, so that the eight taps get wires of equal length. The tap tracks lie 1.6 µm apart and the other tracks 0.8 µm.

Each bank unit is a switch with its MIM above it. The drains rise on a via stack to the MIM's Metal5 bottom plate, the sources fall on Metal1 to a grounded rail below the switches, and the gates drop to the enable tracks below the rail. The two units of bit 1 share one bottom plate, and so do the four units of bit 2, because each bit's bank node is one net in the schematic. The top plates of a tap's ten MIMs are joined by one TopMetal1 strip, which falls on a via stack at the bank's end to a Metal4 line up to the tap's track below the stage row.

Every bottom plate also has a pull-up (pmosHV, 0.3 µm by 1 µm) that holds it at vdda while the bit's switch is off, so an off plate no longer floats. The pull-ups of a bank row stand in one n-well below the grounded rail, on a vdda rail of their own with an ntap1 every 12 µm, and the well, which carries thick oxide, is tied only to vdda. Each pull-up's gate is contacted below its channel, in line with the gate drop of the bit's first switch, and has a via of its own, so that the two gates reach the enable track on one Metal2 line. Its left strip is the drain, which rises on a via stack and a Metal5 line into the plate to the left of the first switch, and its right strip falls on Metal1 to the vdda rail. The rail is dropped to a vdda track in the channel below the row, which the vdda jumper joins to the other rows.

The kit's grid is 5 nm, so the MIM sides of bits 3 to 5 are drawn at 4.54, 5.89 and 8.035 µm against 4.542, 5.892 and 8.033 µm in the schematic. Each area is within 0.1% of the schematic's.

## Checks

The whole sign-off run of the ring on the present layout, `signoff run signoff/ring.toml` (run R, 131 s of CPU, its three corners side by side), gave these results.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules not run) |
| lvs | 172 devices and 19 ports match |
| pex | 1183.1 fF of wiring capacitance (ring.wiring_fF), capacitance only |
| spec, ring_top | met at every corner, but failed because the phase buffers that load the taps are simulated from their schematic |
| faults | planted fault 4 caught by lvs |

## Extracted capacitance

The schematic's wire estimates add up to 430 fF: 24 fF on each tap, 2 fF on each emitter and resistor node, 10 fF on each enable line and 18.25 fF on each tap's six bank nodes. The kit scales these estimates by its cap_cpara, 1.1 at the slow corner and 0.9 at the fast one, while the extracted capacitors are plain capacitors that do not change with the corner. The figures below are read from the extracted netlist of run R.

| tap | to ground (fF) | coupling (fF) | total (fF) |
|---|---|---|---|
| tap_p0 | 16.4 | 30.5 | 46.9 |
| tap_n0 | 23.1 | 21.1 | 44.2 |
| tap_p1 | 16.4 | 28.8 | 45.2 |
| tap_n1 | 19.1 | 29.2 | 48.3 |
| tap_p2 | 14.4 | 30.2 | 44.7 |
| tap_n2 | 15.1 | 28.3 | 43.4 |
| tap_p3 | 18.7 | 23.6 | 42.3 |
| tap_n3 | 17.2 | 29.1 | 46.3 |

Most of each tap's coupling is about 9.4 fF to each neighbouring tap track. The two taps at the ends of the tap tracks (tap_n0 and tap_p3) have one such neighbour, so they couple less and carry more to ground. The bank nodes of tap_p0 carry 1.19, 2.02, 3.20, 2.41, 3.16 and 4.13 fF (bits 0 to 5) against the estimates of 1.45, 1.9, 2.8, 3.3, 3.8 and 5 fF.

With the tap tracks at 0.8 µm, as first drawn, the taps carried 57.1 to 75.6 fF, of which about 25 fF went to each neighbouring tap track.

## Ring alone at its top band

The `ring_alone` bench (`benches/ring_alone.sp`) runs the ring in band 63 with every bank bit off. The input-pair tails are fed from a diode like vtoi's with 305 µA, which is what vtoi's mirrors deliver at 50 µA in, and vb_cc is held at 0 V, so the whole tail current flows in the input pairs. Each tap is loaded as in the oscillator: two phase buffers on every tap, the divider input buffer on tap 0 and a dummy buffer on each other tap, with 100 fF on every phase output and 15 fF on the divider and dummy outputs. The buffers' vbn comes from a 250 µA unit replica, as in the ring bench. The ring is kicked by an `.ic` on tap_p0, and the frequency is taken over five whole cycles of tap_p0 − tap_n0 after 2 ns, with trap and a 1 ps maximum step.

| corner | extracted ring (GHz) | schematic with its wire estimates (GHz) | schematic without wire estimates (GHz) | tap 0 swing, extracted (mV) |
|---|---|---|---|---|
| slow | 5.099 | 4.873 | 7.235 | 291 |
| tt | 6.323 | 6.215 | 9.419 | 284 |
| fast | 7.786 | 7.939 | 12.195 | 265 |

The extracted ring runs 4.6% faster than the schematic with its estimates at the slow corner, 1.7% faster at tt and 1.9% slower at the fast corner, and at 0.64 to 0.71 of the bare schematic. Row ring_top (at least 3.2 GHz) is met at every corner. The runs were these.

| figure | run | CPU time |
|---|---|---|
| extracted ring | `signoff sim signoff/ring.toml ring_alone --corner C`, and again within run R | 30.3 s (slow), 30.5 s (tt), 27.6 s (fast) |
| schematic without wire estimates | `signoff sim signoff/ring.toml ring_alone --corner C --schematic`, which takes the LVS netlist | 17.9 s, 21.6 s, 19.9 s |
| schematic with its wire estimates | the deck of the `--schematic` run with the ring's subcircuit replaced by the xschem netlist, run by hand in ngspice | 13.7 s, 17.2 s, 17.6 s |

The layout with tap tracks at 0.8 µm gave 4.854, 5.956 and 7.260 GHz (slow, tt, fast) with the same command and deck.

## Planted fault 4

The patch `tests/faults/band_switch_gate_open.patch` leaves the gate of bit 5's switch on tap_p0 without its via and drop, so the gate is contacted but connects to nothing. The `[[fault]]` entry in the ring's sign-off configuration expects lvs to fail. In run R, lvs on the patched layout found 102 nets against the schematic's 101. The open gate stood as a net of its own, and the enable5 net held seven switch gates instead of eight.

## Phase buffer

The phase buffer is drawn by `layout/phase_buffer.py` from the same PCells, through the drawing helpers that both scripts share (`layout/sheet.py`). `make layout` writes `build/gds/phase_buffer.gds` beside the ring's layout, and `build/lvs/phase_buffer.spice`, which is the xschem netlist without its four 2 fF wire estimates. The cell is 20.85 µm × 23.48 µm (489.6 µm², phase_buffer.area_um2), and the sign-off configuration of the ring now gives it this layout and schematic.

| row, bottom to top | content |
|---|---|
| substrate tie | a ptap1 strip under the vss strap |
| tail resistor | RT (8/2 µm), its lower end on the vss strap |
| tail | QT (Nx=8), its emitter dropped to RT on three Metal2 lines and its base run out on Metal1 to vbn |
| input pair | QP and QN (Nx=2) side by side and symmetric about the tail's centre, their emitters joined on Metal2 and dropped to QT's collector at the centre |
| loads | RLN above QP and RLP above QN, each tied on Metal1 to the collector below it, their upper ends under the vdda strap |

The vdda and vss straps run the whole width on Metal1 and Metal3. Every port is labelled on Metal3 in the top cell, the supplies on their straps and the other ports on stubs at the cell's sides. The left side holds in_p, out_n and vbn and the right side in_n and out_p, so the ports of the two halves are wired as mirror images except for the vbn stub. Both input devices are placed in the same orientation. The npn13G2 outlines touch, because their pSD merges, while every rppd stands 0.4 µm from the nearest pSD, since rule EXTB.c asks 0.31 µm.

### Checks

The sign-off run of the ring with both cells drawn, `signoff run signoff/ring.toml` (run P, 92 s of CPU with the three corners side by side, 33 s of wall time), gave these results.

| check | result |
|---|---|
| drc | no violation in either cell (density and antenna rules not run) |
| lvs | 6 devices and 7 ports match in the phase buffer, and 172 devices and 19 ports in the ring |
| pex | 23.85 fF of wiring in the phase buffer (phase_buffer.wiring_fF) and 1183.1 fF in the ring |
| spec, ring_top | met at every corner on both extracted cells, at worst 5.256 GHz at slow |
| faults | planted fault 4 caught by lvs |

The verdict was SIGNOFF PASS, with lock, lef, rebuilt and goals not applicable.

### Extracted capacitance

The figures below are read from the phase buffer's extracted netlist of run P and are compared with the schematic's wire estimates, which the kit scales by 1.1 at slow and 0.9 at fast.

| net | to vss (fF) | coupling (fF) | total (fF) | schematic estimate (fF) |
|---|---|---|---|---|
| in_p | 0.612 | 0.393 | 1.005 | 2 |
| in_n | 0.638 | 0.374 | 1.012 | 2 |
| emit | 2.397 | 2.905 | 5.302 | 2 |
| tail | 2.830 | 3.089 | 5.919 | 2 |
| out_p | 1.286 | 0.701 | 1.987 | none |
| out_n | 1.286 | 0.701 | 1.987 | none |

Each input couples 0.325 fF to emit and 0.047 fF to the output above it. in_p also couples 0.019 fF to vbn, whose stub runs on the same side. In the bench every tap drives three buffer inputs (two phase buffers and the divider buffer or a dummy), so a tap carries about 3.0 fF of buffer wiring against the 6 fF of estimates. Of the 23.85 fF, 5.1 fF sit on the three resistor bodies, which the extraction keeps as floating nets.

### Ring alone with drawn buffers

The `ring_alone` bench ran within run P on the extracted ring and the extracted phase buffers. The figures of run R, where the buffers were simulated from their schematic with the wire estimates, are given beside them.

| corner | ring and buffers extracted, run P (GHz) | buffers from the schematic, run R (GHz) | change | tap 0 swing, run P (mV) | ngspice analysis time, run P |
|---|---|---|---|---|---|
| slow | 5.256 | 5.099 | +3.1% | 290 | 26.3 s |
| tt | 6.507 | 6.323 | +2.9% | 283 | 22.3 s |
| fast | 7.990 | 7.786 | +2.6% | 264 | 26.6 s |

The tap 0 swing is within 1 mV of run R's. Row ring_top (at least 3.2 GHz) is met at every corner and is now judged, because every cell of the bench is extracted. A first drawing of the buffer with 0.6 µm between all device outlines and 1.0 µm margins at its sides (534.3 µm², 24.13 fF of wiring) gave 5.258, 6.509 and 7.993 GHz in the same sign-off command.

## Open points

- The phase buffer has no sign-off configuration of its own with a row on the buffer alone, and the project's main configuration still simulates it from its schematic. Its place beside the ring's taps is not drawn.
- The wire resistance is not extracted (capacitance only), and the extracted wiring does not follow the capacitance corner.
- The ring bench (the band sweep) and the phases bench have not been run on the extracted ring, and the extracted ring is not in the loop benches yet.
- The lock check was not applicable in runs R and P, which ran in a checkout without the locked files beside it. In the CI run of the version that added the phase buffer, the ring's sign-off passed its lock check with the rest (SIGNOFF PASS, six checks passed).
