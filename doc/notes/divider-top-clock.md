# Divider at the ring's top clock

Band search may select the ring's top band with the control voltage at its middle, so the divider must divide every modulus of 16 to 31 from the ring's lowest band frequency up to 1.1 times the ring's top, at every corner and at both crossings. The `divider_sequence` bench (`benches/divider_sequence.sp`) checks that, and the sign-off row `divider_sequence` holds its count of wrong divisions at 0 at every corner and at −40, 27 and 125 °C, which covers both crossings.

## Bench

The bench clocks the divider through the real div_in buffer from a ring tap stand-in, as the `divider` bench does, and writes the codes 0 15 2 13 4 11 6 9 8 7 10 5 12 3 14 1 from a counter on div_out. It runs the sequence at three clocks in turn:

| clock | slow | tt | fast |
|---|---|---|---|
| 2.4 GHz, the bottom of the lock range | 2.4 GHz | 2.4 GHz | 2.4 GHz |
| the ring's lowest band frequency (curve_fmin_ghz) | 1.585 GHz | 1.850 GHz | 2.207 GHz |
| 1.1 times the ring's top (curve_fmax_ghz) | 4.513 GHz | 5.762 GHz | 7.274 GHz |

The ring's figures come from the design note "Ring top and bottom bands" and stand in one table of parameters at the top of the deck, which picks the corner by its analog supply. When the ring changes, its new curve_fmin_ghz and curve_fmax_ghz must be written there.

At each clock the bench takes the first rise of div_out after 4 ns and checks the 16 divisions that follow the next rise, so that every code is used once. A division counts as right when its length is within 0.01 input cycles of 16 plus the code read 1 ns after the rise before it starts. A division that never ends within the run counts as wrong, so a divider that stops gives a count and not a void run. The bench prints sequence_errors (wrong divisions over the three clocks) and sequence_divisions (divisions measured, 48 when div_out keeps running).

Every clock runs at a 5 ps largest step, and each clock's run ends at the last rise of div_out that the check reads. Longer steps stop the run at the fast corner, and the design note "Divider sequence time step" gives the cause, the variants tried and the CPU time of each run (9 to 12 minutes a temperature on a loaded machine).

The `divider` bench no longer runs the top-clock sequence. It keeps its 3.2 GHz sequence for the levels of div_out and the spread of its delay.

## Output converter

div_out is set by the hold latch in the output converter (`cml_to_cmos`, instance Xoutput). A low pulse of the converter's out, one ring cycle long, arms the latch (armed rises, then armed_b falls and holds it), and the rise of out at the end of the pulse sets it. The latch must therefore be armed within one input cycle, 138 ps at fast and 7.27 GHz and 222 ps at slow and 4.51 GHz.

### Cause of the failure

The converter's CMOS input stage (Mp1, Mn1) was too slow for that pulse. The level-shifted input (level) only falls to 0.36 V at slow and 0.51 V at fast, so Mp1 pulls inner up with a small overdrive, against Mn1, which that level leaves half on. At slow and 125 °C inner rose only to 0.82 V of 1.14 V before the pulse ended, out fell only to 0.30 V, armed reached 0.48 V, and div_out never rose. At fast inner rose to 0.89 V, out was below 0.6 V for 58 ps, armed crossed 0.6 V only 25 ps before out rose again, and armed_b never fell. The latch was then set by a half-armed armed that the disarm path pulled down at the same time, so the delay to div_out grew with each weak arming and the divisions were off by 0.012 to 0.063 input cycles.

### Fix

| device | before | after | reason |
|---|---|---|---|
| Mp1, input stage pull-up | 3 µm | 6 µm | inner reaches its high level inside a 140 ps pulse at slow |
| Marm1p, arming pull-up | 2 µm | 3 µm | armed_b falls well before out rises at fast |

Both converters (Xclock3 and Xoutput) are the same cell, so clk3 also gets the stronger pull-up. Mn1, the level and the latch are unchanged. Arming from inner through an extra NMOS stack on armed_b was also tried, but the extra load on inner made the pulse on out weaker (its lowest level rose from 0.30 V to 0.56 V at slow), so it was dropped.

### Hand runs

Each line is a hand-run deck of the bench's divider and tap stand-in at one clock with code 0 (modulus 16), 24 ns, 3 ps steps, on the schematic netlists. The decks are not kept in the project. The times are to the rise of out through 0.6 V at the end of the pulse.

| corner, clock | converter | lowest out | out below 0.6 V | armed above 0.6 V | armed_b below 0.6 V | division lengths |
|---|---|---|---|---|---|---|
| slow, 125 °C, 4.51 GHz | before | 0.30 V | never | never | never | div_out held low |
| slow, 125 °C, 4.51 GHz | after | 0 V | 185 ps | 135 ps | 97 ps | 15.9992 to 15.9994 |
| slow, 125 °C, 5.0 GHz | after | 0.12 V | 140 ps | 84 ps | 44 ps | 15.9992 to 15.9994 |
| fast, −40 °C, 7.27 GHz | before | 0.22 V | 58 ps | 25 ps | never | 16.0071 to 16.0147 |
| fast, −40 °C, 7.27 GHz | after | 0 V | 94 ps | 72 ps | 50 ps | 15.9993 to 15.9995 |
| fast, −40 °C, 8.0 GHz | after | 0.14 V | 68 ps | 44 ps | 21 ps | 15.9993 to 15.9995 |

The converter still arms at about 1.2 times the ring's top at both corners (5.0 and 8.0 GHz lines above), with armed_b low 21 ps or more before the set.

The bench takes its clocks from the corner alone, while the ring's own figures move with temperature. At the slow-cold crossing the ring reaches 4.708 GHz and its lowest band 1.559 GHz, and at the fast-hot crossing 5.563 and 2.148 GHz (ring bench at the crossings, design note "Block benches at the crossed corners"). The fast-hot top is covered by the fast corner's 7.27 GHz, but the slow-cold top of 1.1 × 4.708 = 5.18 GHz lies above the bench's 4.51 GHz. Hand runs at slow, −40 °C and 5.18 GHz (codes 0 and 15) and at fast, 125 °C and 6.12 GHz (code 0) divided right, within 0.0017 and 0.0006 input cycles, with armed_b low 97 ps and 79 ps before the set. The lowest bands at the crossings are 1.6% (slow-cold) and 2.7% (fast-hot) below the corners' figures, and those two clocks were not run. The TSPC cells no longer share charge onto their dynamic nodes while the clock is high (design note "TSPC cells lose their program bit at fast and warm"), and the bench finds no wrong division at fast, 125 °C and 2.207 GHz or at slow, −40 °C and 1.585 GHz.

## Results

Every figure is from `signoff sim signoff/nundax.toml divider_sequence --corner CORNER --out build/sim/divseq-CORNER` on the schematic netlists, with the temperatures of the row's `at` run within it. The table gives the wrong divisions of 16 at each clock.

| corner, temperature | 2.4 GHz | lowest band | 1.1 times the top | run |
|---|---|---|---|---|
| tt, −40 °C | 0 | 0 (1.850 GHz) | 0 (5.762 GHz) | divider_sequence bench, tt, schematic |
| tt, 27 °C | 0 | 0 | 0 | divider_sequence bench, tt, schematic |
| tt, 125 °C | 0 | 0 | 0 | divider_sequence bench, tt, schematic |
| slow, −40 °C (slow-cold crossing) | 0 | 0 (1.585 GHz) | 0 (4.513 GHz) | divider_sequence bench, slow, schematic |
| slow, 27 °C | 0 | 0 | 0 | divider_sequence bench, slow, schematic |
| slow, 125 °C | 0 | 0 | 0 | divider_sequence bench, slow, schematic |
| fast, −40 °C | 0 | 0 (2.207 GHz) | 0 (7.274 GHz) | divider_sequence bench, fast, schematic |
| fast, 27 °C | 0 | 0 | 0 | divider_sequence bench, fast, schematic |
| fast, 125 °C (fast-hot crossing) | 0 | 0 | 0 | divider_sequence bench, fast, schematic |

Every run measured all 48 divisions (sequence_divisions = 48).

Before this change, at the fast corner and −40 °C, the same bench on the cells as they were gave 32 wrong divisions of 48: 8 at 2.4 GHz and 8 at 2.207 GHz from the TSPC cells (design note "TSPC cells lose their program bit at fast and warm") and all 16 at 7.274 GHz from the output converter, every one of those with the right count but 0.012 to 0.063 input cycles off (divider_sequence bench, fast, −40 °C, schematic, cells before this change).

The divider bench was run once at the fast corner before and after the change, on the same loaded machine (`signoff sim signoff/nundax.toml divider --corner fast`):

| divider bench, fast | CPU | wall time |
|---|---|---|
| before, with the top-clock sequence at 5.6 GHz | 1,089 s | 25.4 min |
| after, without it | 669 s | 11.2 min |

The machine's load differed between the two runs, so the CPU times compare better than the wall times. The figures of the run after the change that moved:

| figure (divider bench, fast, schematic) | before | after |
|---|---|---|
| delay_ps, delay_variation_ps | 168.3, 0.14 | 188.7, 0.16 |
| delay_spread_ps (3.2 GHz sequence) | 0.10 | 0.11 |
| p_last_sample_to_div_ns | 0.324 | 0.345 |
| supply_vdd_lv_ma | 0.2129 | 0.2174 |

Every other figure stayed within 0.001 of its value, and sequence_errors stayed 0 of 16 at 3.2 GHz. The delay from the launching ring edge grows by 20 ps, because inner now rises higher during the pulse and Mn1 takes longer to pull it down again at the pulse's end. A 1 µm Mn1 brought the delay back (117 ps from the fall of mod1 to the rise of div_out at fast and 7.27 GHz, against 151 ps), but it shortened the low pulse of out so much that the latch was no longer armed at 5.0 GHz (slow) and 8.0 GHz (fast), and armed_b fell only 6 ps before the set at 7.27 GHz, so Mn1 stays at 0.5 µm. No requirement bounds the delay itself. Its spread over the moduli stays within the 2 ps limit.
