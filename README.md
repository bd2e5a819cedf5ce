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
            div_clk ─►┌──────────────────────────────┐
                      │ MASH 1-1-1 with LSB dither   │
                      └──────────────────────────────┘
```

## Results

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| range_low, lowest frequency | ≤ 2.4 GHz | 1.919 GHz | 1.613 GHz | 2.314 GHz | ring bench, schematic |
| range_high, highest frequency | ≥ 3.2 GHz | 4.064 GHz | 3.221 GHz | 5.096 GHz | ring bench, schematic |
| band_overlap | ≥ 10% | 80.2% | 76.0% | 85.4% | ring bench, schematic |
| reference_spur | ≤ −35 dBc | −53.0 dBc | −53.2 dBc | −53.3 dBc | refspur bench, transistors, schematic |
| reference_spur_mismatch, 8 samples | ≤ −35 dBc | worst −52.3 dBc | | | refspur bench, transistors, schematic |
| power | ≤ 200 mW | 107.4 mW | | | power bench, transistors, schematic, N = 25.6 |
| lock_typical, lock | locked = 1 | not yet seen | not run | not run | loop bench, transistors, schematic |

The ring bench runs all 64 bands at both ends of the control window (v_mid ± 0.44 V) and at v_mid. Its largest step between adjacent bands is 1.77% (tt), 1.90% (slow) and 1.71% (fast). The refspur bench runs the bias, detector, pump and filter at pump code 27 with equal clocks and converts the ripple on vctrl with the ring's gain at that corner. The modulator's tests (`tests/test_mash.py`) run the RTL in Icarus at 13 and 16 bits and pass: the undithered first stage repeats with period M/GCD(X,M), the undithered MASH repeats within 2M from an odd seed, the dithered output shows no repeat within 2^20 samples, and the RTL agrees bit for bit with the Python model of its equations (`nundax/mash.py`).

The power bench runs the same deck at N = 25.6 and averages both supplies over the last 64 ns of a 120 ns closed-loop run, in which the ring ran at 3.233 GHz. In that run the reference did not start (see the open problem in `doc/notes/loop-bench.md`), so the pump pulled vctrl down and the loop was not locked. Of the 107.4 mW, 107.3 mW is drawn from vdda. The co-simulated modulator draws no power in the deck, so the logic's own share is not in the figure; the plan budgets 3.6 mW for the TSPC cells and the logic together.

The closed-loop bench (`make loop`) runs the whole transistor deck with the modulator co-simulated: it powers up, starts the ring, places the reference 1 ns ahead of a divided edge and closes the loop for 1 µs. At 14 to 20 ms of CPU a 5 ps step (its development runs at tt) a full run takes about an hour a corner. In every run so far the reference did not start after it was placed, because with the co-simulation in the deck ngspice restarts the transient on `resume` and drops the new source times. The loop has therefore not been closed, and both lock rows stand in `signoff/pending`. The notes `doc/notes/loop-bench.md` and `doc/notes/loop-start-up.md` describe the bench and what it took to make ngspice run it.

The rows for bandwidth, peaking, relock, fractional spur, deterministic and random jitter, model agreement and the logic wait for the loop model, the noise budget and the logic, and stand in `signoff/pending`.

Every figure names its run: the bench, the corner and whether it comes from the model, the schematic or an extracted layout. The closed loop is a transient of the whole transistor deck (all leaf cells at schematic level with kit junction areas and estimated wire loads) with the modulator co-simulated in Icarus through ngspice's `d_cosim`. ngspice devices are silent in transient, so no figure here is random jitter.

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints on every run.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with its XSPICE code models and Icarus co-simulation library, xschem, Icarus Verilog 13, Python 3 with `venv`, GNU make, and the sign-off command `signoff`. The project uses `signoff` as its sign-off: only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make loop` | netlists every cell, builds the co-simulated modulator and the Python environment, then runs the typical closed loop (`signoff sim signoff/nundax.toml loop --corner tt`); `CORNER=slow` or `CORNER=fast` picks another corner |
| `make check` | the tests (`pytest`) and then `signoff run signoff/nundax.toml` over every bench and corner |

CI runs `bash .ci/run`, which installs what the build needs, calls `make check` with the block benches (`make blocks`) beside it, prints each bench's time and `signoff/pending`, and ends with the count of test cases.

`make presets` runs the `presets` bench at every corner and writes the loop benches' start points to `tests/cases/loop_presets.toml`: the band that band search keeps for N = 22.4 (and 25.6 for the power run), the pump code that calibration computes for it, and the control voltage at which that band runs at N × 125 MHz. Run it again after any change to the ring, the bias, the pump's preset generator or the divider.

## Tree

| folder | content |
|---|---|
| `cells/` | xschem leaf cells and their symbols, kit devices only |
| `spice/` | hand-written SPICE levels above the leaf cells: `vco`, `divider`, `nundax_analog` |
| `rtl/` | synthesisable SystemVerilog: the modulator |
| `benches/` | ngspice decks and bench scripts, and the loop bench's co-simulated logic (`loop_cosim.sv`); `benches/dev/` holds the behavioural development deck |
| `nundax/` | Python: the modulator's reference model and the loop measurements |
| `tests/` | pytest; `tests/cases/` holds the loop's presets and the co-simulation test decks |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
