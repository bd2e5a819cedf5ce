# Nundax

Nundax is a fractional-N clock IP for IHP SG13G2. It multiplies a 125 MHz reference by N = 19.2 to 25.6 and delivers eight phases at 45° spacing from 2.4 to 3.2 GHz, for four 3.2 Gb/s receiver lanes that oversample each bit on those phases. A four-stage differential HBT CML ring makes the phases, and a 16-bit MASH 1-1-1 sets the fractional ratio. The modulator's 8-bit LFSR dither enters the least significant bit of its second and third stages, as described in "Design of a digital sigma-delta modulator free of spurious tones with effective random dither" (section 4), rather than its input.

```
ref_in 125 MHz ─►┌─────┐ up,dn ┌────┐     ┌────────┐ vctrl ┌──────┐ tails ┌────────────┐ taps ┌──────────────┐
 (1.2 V CMOS)    │ pfd │──────►│ cp │────►│ filter │──────►│ vtoi │──────►│ ring ×4 CML │─────►│ phase_buffer │─► ph_p/ph_n[7:0]
            ┌───►└─────┘       └────┘     └────────┘       └──────┘       └────────────┘  ×8  └──────────────┘
            │div_out   pump, cp_en, preset ▲  │ vctrl_low, vctrl_high        ▲ band[5:0]  │ tap 0
            │            ┌─────────────────────────────────────────────────┐              ▼
            └────────────┤ divider: div_cml ×2, cml_to_cmos, div_tspc ×2 │◄──── div_in buffer
                         └─────────────────────────────────────────────────┘
                               ▲ p[3:0]                                      bias: beta multiplier, vbn
            div_clk ─►┌─────────────────────────────────────────┐
            ref_clk ─►│ logic: MASH 1-1-1 with LSB dither,      │─► band, pump, preset, cp_en, lock, status
                      │ sequencer, band search, calibration,    │
                      │ lock detector, registers                │
                      └─────────────────────────────────────────┘
```

## Results

| row | limit | tt | slow | fast | netlist | run |
|---|---|---|---|---|---|---|
| range_low, lowest frequency that band search can select and the loop hold | ≤ 2.4 GHz | 1.924 GHz | 1.594 GHz | 2.319 GHz | extracted ring | ring bench, run Y |
| range_low_supply_low (own row, fast process at 2.375 V and 1.14 V), at −40, 27 and 125 °C | ≤ 2.4 GHz | | | 2.336, 2.341 and 2.309 GHz | extracted ring | ring_bottom bench, run Y |
| range_high, highest such frequency | ≥ 3.2 GHz | 4.812 GHz | 3.727 GHz | 6.002 GHz | extracted ring | ring bench, run Y |
| band_overlap | ≥ 10% | 84.2% | 80.7% | 85.9% | extracted ring | ring bench, run Y |
| band_step (own row), largest step between adjacent bands at v_mid | ≤ 2.3% | 2.00% | 1.76% | 2.11% | extracted ring | ring bench, run Y |
| band_carries (own row), largest step across a carry into band bits 3 to 5 | ≤ 2.3% | 1.48% | 1.33% | 1.79% | extracted ring | ring_carries bench, run Y |
| start_diff (own row), largest difference at v_mid between a start from the operating point and from power-up | ≤ 0.2% | 0.046% | 0.082% | 0.062% | extracted ring | ring bench's power-up runs, run Y |
| ring_top, the ring alone at its top band | ≥ 3.2 GHz | 6.266 GHz | 5.065 GHz | 7.715 GHz | extracted ring and phase buffers | ring_alone bench, run Y |
| reference_spur | ≤ −35 dBc | −41.41 dBc | −44.36 dBc | −38.88 dBc | schematic (no ring in the bench) | refspur bench at the offset that nulls the net charge, transistors, run Y |
| reference_spur_mismatch, 8 samples | ≤ −35 dBc | −41.18 to −41.59 dBc over samples 1 to 8 | | | schematic (no ring in the bench) | refspur bench, transistors, run Y |
| bandwidth | 1 to 2 MHz | 1.257 MHz | 1.249 MHz | 1.320 MHz | fits to the extracted ring | model bench, run Y |
| bandwidth_typical (own row, tt only) | 1 to 2 MHz | 1.257 MHz | | | fits to the extracted ring | model_gain bench, run Y |
| peaking | ≤ 2 dB | 1.32 dB | 1.14 dB | 1.49 dB | fits to the extracted ring | model bench, run Y |
| relock | ≤ 8 µs | 2.82 µs | 3.33 µs | 2.30 µs | fits to the extracted ring | model bench, run Y, C4 steps judged and relocked at every corner |
| fractional_spur (stretch ≤ −40 dBc) | ≤ −35 dBc | −48.8 dBc | −57.3 dBc | −43.1 dBc | fits to the extracted ring | model bench, run Y |
| deterministic_jitter | ≤ 30 ps | 8.66 ps | 6.20 ps | 12.85 ps | fits to the extracted ring | model bench, run Y |
| random_jitter | ≤ 20 ps | 9.38 ps | 12.49 ps | 7.67 ps | extracted ring | noise bench, estimate from .noise and the ring's impulse sensitivity, run Y |
| logic_failures, logic_cases, reset_unknowns | 0, ≥ 8, 0 | 0, 21, 0 | | | RTL | logic bench, RTL around the block models in Icarus, run Y |
| power | ≤ 200 mW | 109.06 mW | | | extracted ring | power bench, transistors, N = 25.6, loop closed, run Y |
| lock_typical, lock | locked = 1 | 1 | 1 | 1 | extracted ring | loop bench, two-run form, run Y (lock run's ring −0.058%, −0.091% and −0.036% at worst, correction pulse ratio 1.023, 1.019 and 1.011 at tt, slow and fast) |
| model_agreement | ≤ 20% | 6.35% | 7.11% | 4.85% | extracted ring | loop bench, settling run against the loop model's run of the same step, run Y |
| deterministic_jitter_transistors (stretch) | ≤ 30 ps | 5.11 ps (model 5.93 ps) | 16.24 ps (model 3.89 ps) | 6.10 ps (model 7.53 ps) | extracted ring | loop bench, 16 settled transistor cycles, noiseless, run Y |
| divider_sequence (own row), at −40, 27 and 125 °C | 0 wrong | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | schematic (no ring in the bench) | divider_sequence bench, run Y |
| phase_spacing (stretch) | ≤ 3° | 6.49° worst of 10 samples (sample 8), 4.23° best (missed) | | | extracted ring | phases bench, transistors, run Y |
| logic_setup_slack, worst of the slow and fast corners, 5% derate | ≥ 0 ns | +0.192 ns (slow +0.192, fast +1.136) | | | routed logic | flow bench, stock OpenROAD flow, runs F and Y |
| logic_hold_slack | ≥ 0 ns | +0.082 ns (slow +0.291, fast +0.082) | | | routed logic | flow bench, runs F and Y |
| logic_route_violations | 0 | 0 | | | routed logic | flow bench, runs F and Y |
| gate_level_failures (own row) | 0 | 0 in 3 runs (lock_22p4, lock_25p6, reset test) | | | synthesised netlist | flow bench, the logic testbenches in Icarus with the kit's cell models, runs F and Y |

The ring is simulated from its extracted layout (capacitance only) in every bench that holds it, and its phase buffer is drawn and checked with it but still simulated from its schematic (pending `phase-buffer-layout`). Every bank plate of the ring has a pull-up to vdda while its bit is off, so the ring runs alike from an operating point and from power-up (row start_diff, design note "Off bank plates of the ring"). The ring bench and the model's ring fit take vtoi's current and vbn from the bias cell, as the product does, and the loop presets were made again on this ring (run W). The runs are these:

| run | what was run |
|---|---|
| AA | `bash .ci/run` in a fresh clone of the version with the cap on simulators at once, before the point store's digest left out the tree's path, which changes no deck (HOME empty, eight cores, the machine otherwise idle): passed in 95 minutes, within the 100-minute bound (design note "Continuous-integration time"); `signoff run signoff/nundax.toml` SIGNOFF PASS in 94 minutes with every row's value equal to run Z's (28 of 28 row items, planted faults 3 of 3 caught, the stretch row phase_spacing missed, which gates nothing); `signoff run signoff/ring.toml` PASS; 445 tests passed; the pfd, bias, cp and divider block benches gave figures at every corner |
| Z | `bash .ci/run` in a fresh clone of the version before the cap on simulators at once and the point store shared with the planted faults, which change no deck (HOME empty, eight cores, the machine otherwise idle): passed in 104 minutes, over the 100-minute bound (design note "Continuous-integration time"); `signoff run signoff/nundax.toml` SIGNOFF PASS in 99 minutes with every row's value equal to run Y's (28 of 28 row items, planted faults 3 of 3 caught, the stretch row phase_spacing missed, which gates nothing); `signoff run signoff/ring.toml` PASS; 441 tests passed; the pfd, bias, cp and divider block benches gave figures at every corner |
| Y | `bash .ci/run` in a fresh clone of the version before the pump bench's longer time-out, which differs from run Z's version in that alone (HOME empty, eight cores, the machine otherwise idle): 151 minutes in all, over the 100-minute bound, and it failed (design note "Continuous-integration time"); `signoff run signoff/nundax.toml` SIGNOFF PASS in 143 minutes (28 of 28 row items, planted faults 3 of 3 caught, the stretch row phase_spacing missed, which gates nothing); `signoff run signoff/ring.toml` PASS (DRC clean, LVS matched, 1317.4 fF of the ring's wiring, ring_top met at every corner, planted fault 4 caught); 441 tests passed; the pfd, bias and divider block benches gave figures at every corner, and the cp block bench, niced beside the sign-off, hit its 90-minute time-out at every corner, which failed the run. The cp bench now has the 60-minute time-out (tripled) of the pfd and divider benches, and `signoff sim signoff/nundax.toml cp` alone at tt, slow and fast then gave figures at every corner in about two minutes; run Z is the whole CI run with that change |
| X | `bash .ci/run` in a fresh clone of the version before the ring point store and the start legs in the ring bench, stopped at 86 minutes, when it could no longer end within the bound (design note "Continuous-integration time") |
| W | on the version before the point store, with the widened bank switches: `signoff run signoff/ring.toml` (PASS: DRC clean, LVS matched, ring_top at every corner, planted fault 4 caught), `signoff sim signoff/nundax.toml BENCH --corner C` for the ring, ring_carries and ring_start benches at tt, slow and fast, the ring_bottom bench at fast, and `make presets` (design note "Ring bottom at the fast process and low supply") |
| V | `bash .ci/run` in a fresh clone of the version before the widened bank switches (HOME empty, eight cores, the machine otherwise idle); its figures were read from the run folders while it ran, and the rows that it had not reached when they were written name other runs |
| M | on the version before the widened bank switches: `signoff sim signoff/nundax.toml ring --corner fast` and `ring_start --corner C` at tt, slow and fast, one bench and one corner a run, on the extracted ring with its plate pull-ups and the ring bench on the bias cell |
| Q2 | `make presets` on the version before the widened bank switches (design note "Ring on the extracted layout") |
| E | the ring with its plate pull-ups and widened low bits: `signoff run signoff/ring.toml` (PASS: DRC clean, LVS matched, ring_top at every corner, planted fault 4 caught) and the ring and ring_carries benches at tt, slow and fast, with the ring bench still on its former stand-in bias sources (50 µA into vtoi and a 250 µA replica for vbn) (design note "Off bank plates of the ring") |
| G | the model bench at tt, slow and fast and the model_gain bench at tt with the ring fitted on the bias cell, on the ring before its plate pull-ups (design note "Model bench at three corners") |
| H | `signoff sim signoff/nundax.toml loop --corner tt` with the settled transistor starts and the ring and correction checks, on the ring before its plate pull-ups and the presets of run Q (design note "Closed-loop bench") |
| K | the noise bench at tt, slow and fast with each corner's fitted filter, the divider's vbn current and the pump weighted at the lock point, on the ring before its plate pull-ups (design note "Noise budget") |
| N | `signoff sim signoff/nundax.toml logic --corner tt` with the four cases across the ring's downward carry (design note "Band search across a downward carry") |
| D | `bash .ci/run` in a fresh clone of the version before the repairs of runs E to Q2 (HOME empty, eight cores): 94 minutes in all; `signoff run signoff/nundax.toml` SIGNOFF PASS in 85 minutes (every row met, planted faults 3 of 3 caught, the stretch rows deterministic_jitter_transistors and phase_spacing missed, which gates nothing); `signoff run signoff/ring.toml` SIGNOFF PASS; 344 tests passed and 1 listed miss; every block bench gave figures at every corner |
| J | `signoff run signoff/ring.toml` on the ring before its plate pull-ups (verdict PASS: DRC clean, LVS matched for the ring and the phase buffer, 1186.6 fF of the ring's wiring, ring_top met at every corner, planted fault 4 caught); `signoff run signoff/ring.toml --release` on this version also gave PASS |
| C | `bash .ci/run` in a fresh clone of the version before the noise bench's trace fix (HOME empty, eight cores): `signoff run signoff/nundax.toml` in 91 minutes with every row met or pending except random_jitter at fast, where the noise bench gave no figure (design note "Noise bench kick run ends on repeated times"), so its verdict was FAIL; the drawn ring's sign-off PASS; 344 tests passed and 1 listed miss. Its logic and modulator were those before the flow's changes |
| R | `signoff sim signoff/nundax.toml noise --corner fast` on the version before the flow's logic changes; the noise bench holds no logic |
| P | `signoff sim signoff/nundax.toml ring --corner C` and `ring_carries --corner C` on the extracted ring, one bench and one corner a run, before the ring bench's kick fix, which leaves tt and fast unchanged and moves no band at slow by more than 0.0002 GHz (design note "Block benches at the crossed corners") |
| Q | `make presets` on the version before the flow's logic changes (design note "Ring on the extracted layout") |
| F | `signoff sim signoff/nundax.toml flow --corner tt` on the present logic: the flow in 586 s of wall time on four threads, then the gate-level check (design note "Logic through the OpenROAD flow") |
| L | `signoff sim signoff/nundax.toml loop --corner tt` on the split modulator, before its output multiplexer moved behind the flops (same outputs cycle for cycle): locked, model_agreement 6.51%, deterministic_jitter_transistors 101.07 ps, 50.6 CPU-minutes |

The ring bench runs all 64 bands at both ends of the control window (v_mid ± 0.44 V) and at v_mid. A target frequency counts as covered where the band that band search keeps for it lies within ±1.4% at v_mid and still tunes 1.7% beyond it on each side; fmin and fmax are the ends of the covered range. The bank's bits 3 to 5 are each one MIM with one multi-finger switch, sized on the extracted ring so that the carries into them stay within 1.4% at every corner. The `ring_carries` bench runs the ring at v_mid on each side of every carry into band bits 3 to 5 only (14 points, about two minutes a corner), and planted fault 2, which swaps bits 3 and 4 in the schematic and the layout script alike, is aimed at its row (23.75% at tt with the fault, `signoff sim` on a patched copy of the version with the bank before this one). The largest step between adjacent bands lies in the top bands, where the least capacitance hangs on the taps, and bit 1 is drawn at the smallest MIM that the kit's rules allow to keep it within the plan's 2.3% (design note "Ring on the extracted layout"). Every band switch is 1.25 times the width that first matched the bits' RC, so that the bottom band, whose switches' gate drive is vdda, holds 2.4 GHz at the fast process, 2.375 V and 125 °C. The `ring_bottom` bench runs the lowest eight bands there, at −40, 27 and 125 °C, for the own row range_low_supply_low (design note "Ring bottom at the fast process and low supply"). Beside its sweep the ring bench runs the ring from power-up in two runs that step through 16 of the bands, for the own row start_diff (design note "Ring band sweep"). The ring, ring_carries and model benches run many of the same points at a corner, so each point's waveform from the operating point is kept in `build/ring_points` under a digest of the corner, the subcircuits that the ring deck reaches, the deck and the point, and a bench copies a point that another run has made or is making instead of simulating it again (design note "Continuous-integration time").

The pump carries a constant 6.25 µA offset current, so the loop locks with the divided edge ahead of the reference by 8 ns × 5 / (code + 1), about 1.9 ns, clear of the modulator's ±0.7 ns swing and of the detector's gain step near zero. The refspur bench finds that lock point and measures the ripple there (−41.41 dBc at tt in run Y). The modulator's tests (`tests/test_mash.py`) run the RTL in Icarus at 13 and 16 bits and pass: the undithered first stage repeats with period M/GCD(X,M), the undithered MASH repeats within 2M from an odd seed, the dithered output shows no repeat within 2^20 samples, and the RTL agrees bit for bit with the Python model of its equations (`nundax/mash.py`).

The `loop` bench judges lock in the specification's two-run form, because the whole transistor loop costs about 3.3 s of CPU a nanosecond. A settling run holds the bias, detector, pump, filter and vtoi as transistors around a behavioural ring and divider on the lock band's tuning line, with the modulator co-simulated, for 3.5 µs closed. Two runs of every block as transistors then start from its lock point, one there and one 0.3 ns late, with the preset off and vctrl, C1 and C2 held at the settling run's mean control voltage until cp_en. They keep the loop closed for 19 reference cycles and check each division's count, that the lock run's ring stays within 0.1% of N × 125 MHz in each of the 16 settled cycles after the third, and that the correction of the late run against the lock run lies within 20% of the loop model's runs of the same two starts (the design note "Closed-loop bench"). Beside the settling run the bench fits the block models at the corner and runs the loop model through the same step, which gives `step_error_pct`. The pump keeps its DAC gate lines on their references while it is off, so it no longer pulls the loop the wrong way after cp_en (the design note "Pump enable transient"). The reference, the pump enable and the preset release are PULSE and PWL sources that each run moves to the co-simulated logic's placement once the logic has printed it, and every run counts the co-simulated logic's output edges against those that arrive at the analog side and fails when they differ (the design note "Lost reference edge in the settling run").

The `model` bench measures the filter, pump, detector, replica presets, bias cell, phase buffers and every band of the ring at the corner (every band at v_mid, nine at the window's ends, the rest of the ends interpolated, see the design note "Loop model"), fits the block models in `model/` and runs the loop model with the real start-up logic in Icarus: lock at N = 19.2, 22.4 and 25.6 after band search and calibration, the 1% step both ways at both ends, 2,000 cycles for deterministic jitter and a fraction sweep for the fractional spur. Bandwidth and peaking come from the loop equations with the calibrated code. The `model_gain` bench runs the same fits and equations without the long model runs, at tt only, for the own row bandwidth_typical, at which the planted pump fault is aimed so that it costs one short run. The `noise` bench's estimate at tt is led by vtoi and the ring. It shapes each corner with that corner's fitted filter, runs the ring with the divider's vbn current, and weights the pump by its duty at the lock point (design note "Noise budget"). At the fast corner the stopped divider is given one input cycle before it is held, because it powers up with its third cell's output floating between the rails (the design note "Noise bench operating point at the slow and fast corners"). The `logic` bench runs 21 cases of the start-up logic around the block models, four of them on a ring whose band 32 runs 1% below band 31 (design note "Band search across a downward carry"), and the reset test reads every register field. The `flow` bench takes the logic through the stock OpenROAD flow at the slow and fast corners with a 5% derate, ref_clk at 8.0 ns and div_clk at 2.4 ns (a little inside 16 over 1.1 times the ring's fastest band at v_mid, where band search holds vctrl), and then runs the logic testbenches on the synthesised netlist with the kit's cell models (the design note "Logic through the OpenROAD flow"). To meet div_clk the modulator's accumulators are split in halves with a registered carry, so its program bits come one cycle later than in runs C, Q and R, and run D holds every bench on this form.

Every figure names its run: the bench, the corner and whether it comes from the model, the schematic or an extracted layout. Runs V, M and Q2 were made on the ring before its bank switches were widened, and runs D, J, C, R, P, Q, F and L on the version before the bank plates' pull-ups, the ring bench on the bias cell, the settled transistor starts and the noise bench's corner filter, and each row gives the newest run that holds its figure. The closed loop is a transient of the transistor deck (the ring from its extracted layout, every other leaf cell at schematic level with kit junction areas and estimated wire loads) with the modulator co-simulated in Icarus through ngspice's `d_cosim`. ngspice devices are silent in transient, so the only random-jitter figure is the noise bench's estimate.

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints on every run.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts with its flow folder in `$FLOW_HOME` (with `openroad` and `yosys` on the path), ngspice 45 with its XSPICE code models and Icarus co-simulation library, xschem, Icarus Verilog 13, Python 3 with `venv`, a Python with the `klayout` module for the layout scripts (`PYTHON_EXE`, or set `LAYOUT_PYTHON`), GNU make, and the sign-off command `signoff`. The project uses `signoff` as its sign-off: only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make loop` | netlists every cell, builds the co-simulated modulator and the Python environment, then runs the typical closed loop in the two-run form that CI judges (`signoff sim signoff/nundax.toml loop --corner tt`, 86 minutes of CPU on up to three cores at once in run Y, on a loaded machine); `CORNER=slow` or `CORNER=fast` picks another corner |
| `make check` | `signoff run signoff/nundax.toml` over every bench and corner, twelve bench runs at once with at most one simulator a core among them (`benches/slots.py`), and `signoff run signoff/ring.toml` on the drawn ring in the background, the tests (`pytest`) beside them, then the two sign-off logs |

`make loop-whole` runs the whole closed loop on transistors in one run (`loop_whole`), which takes hours. CI runs `bash .ci/run`, which installs what the build needs, calls `make check` with the block benches (`make blocks`) beside it, prints each bench's time and `signoff/pending`, and ends with the count of test cases.

`make presets` runs the `presets` bench at every corner and writes the loop benches' start points to `tests/cases/loop_presets.toml`: the band that band search keeps for N = 22.4 (and 25.6 for the power run), the pump code that calibration computes for it, and the control voltage at which that band runs at N × 125 MHz. Run it again after any change to the ring, the bias, the pump's preset generator or the divider.

`make flow` runs the `flow` bench alone into `build/flow-run`, and `make logic-plot` draws the routed logic's picture.

`make sweeps` runs the loop model over the whole tuning range at `CORNER` (tt unless set): the fractional spur at every 1/64 of the range of N and the relock time at 20 values of N, after the same block fits as the `model` bench. No row reads it and CI does not run it, and its results are recorded in the design note "Loop model sweeps".

`make plots` draws the datasheet's tuning curves and lock transient from a sign-off run's folders (`RUNS`, by default this tree's `build/signoff/nundax/spec`), and `make datasheet` builds `doc/datasheet.rst` into HTML under `build/doc/`.

`make crossings` runs the block benches bias, pfd, cp, divider and ring and the model bench at the two crossed corners that the standard corners leave out: slow process and supply at −40 °C, and fast process and supply at 125 °C. It also runs the ring bench at the fast process, 125 °C and the low supply, and with the passives crossed against the transistors (slow MOS and HBT with fast resistors and capacitors, and the reverse, at 125 °C and at 2.375 V and 2.625 V), whose corners `benches/crossings.toml` adds to the sign-off configuration's. Each run gets its own folder under `build/crossings/`, and its figures are printed as it ends. The runs go one at a time, and `JOBS=2` runs two at once. The target fails when any run fails or runs at another temperature. CI does not run it, and its results are recorded in the design note "Block benches at the crossed corners".

## Tree

| folder | content |
|---|---|
| `cells/` | xschem leaf cells and their symbols, kit devices only |
| `spice/` | hand-written SPICE levels above the leaf cells: `vco`, `divider`, `nundax_analog` |
| `rtl/` | synthesisable SystemVerilog: the modulator and the start-up logic (`nundax_logic` at the top) |
| `model/` | real-number SystemVerilog models of the analog blocks and the loop model's testbenches |
| `benches/` | ngspice decks and bench scripts, and the loop bench's co-simulated logic (`loop_cosim.sv`); `benches/dev/` holds the behavioural development deck |
| `nundax/` | Python: the modulator's reference model, the loop, spur and noise measurements, and the loop model's equations |
| `tests/` | pytest; `tests/cases/` holds the loop's presets and the co-simulation test decks, `tests/logic/` the logic bench and reset test, `tests/faults/` the planted faults as patches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet (`datasheet.rst`), the design review, design notes and the plots with their scripts |
