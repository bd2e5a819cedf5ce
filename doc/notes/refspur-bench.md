# Reference spur bench

The reference spur comes from the ripple that the detector and pump leave on vctrl once per reference cycle. The bench `benches/refspur.py` simulates the bias, pfd, cp and filter cells as transistors at the corner, with the reference and the divided clock at the same 125 MHz and the same phase, and converts the ripple's f_ref component into the first FM sideband of the ring.

## Bench

Both detector inputs are driven by 1.2 V pulse sources with 100 ps edges, through 50 Ω and a kit `sg13g2_buf_1` each, so that they arrive with equal delay. The pump runs at code 27 (35 µA), with cp_en high and the preset released, and every code pin is held by a kit tie cell on the 1.2 V logic supply. The bias cell supplies ib_cp, its ib_vtoi output feeds a copy of the vtoi input diode, and vbn carries 160 unit tails. No ideal source, switch or delay sits between the blocks.

ngspice finds no operating point for this deck, so it starts with `uic` and ramps every supply from 0 V in 5 ns. The filter nodes, the inner nodes of both MIM capacitors and the pump's dump node start at v_mid (0.48 vdda). The clocks start at 50 ns, after the bias has settled, and the run lasts 400 ns with trap and a 10 ps maximum step. The loop is open, so vctrl moves by the net charge of each cycle.

## Measurement

The window is the last 16 reference cycles, taken between the rising edges of ref_in. A straight line and the first 16 harmonics of f_ref are fitted together to vctrl, so that the drift does not leak into the fundamental. The ripple V1 is the peak amplitude of the fundamental. It is taken separately in each half of the window, and the larger half is reported, because the ripple is still changing slowly at the end of the run. The sideband is

spur_dbc = 20 log10(K_vco × V1 / (2 f_ref)),

with K_vco from `tests/cases/refspur_kvco.toml`. The bench fails when ngspice stops, when the detector does not give exactly one up and one down pulse in every cycle of the window, or when the corner has no K_vco.

| figure | meaning |
|---|---|
| spur_dbc | first reference sideband relative to the carrier (dBc) |
| ripple_uv | V1, peak amplitude of the ripple at f_ref (µV) |
| drift_uv_per_cycle | slope of vctrl over the window, per reference cycle (µV) |
| cpu_minutes | ngspice CPU time of the run |

K_vco is 280 MHz/V at tt. At slow and fast it was measured with `benches/ring.sp` at band 35 and vc = v_mid ± 0.1 V (schematic), which gives 193.2 and 401.5 MHz/V. The same measurement at tt gives 281 MHz/V.

## Running it

The bench is a command bench. It reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `$SIGNOFF_DIR` and `$SIGNOFF_CORNER`, cuts the kit buffer and tie cells out of the kit's standard-cell netlist into the run folder, and writes its deck and `refspur.txt` (vctrl, ref_in, up, dn, vdda, the inner C1 node and the dump node) there. Under a mismatch run the header carries the seed, and the deck holds no other random source. You can rerun the measurement tests with

    build/venv/bin/python -m pytest tests/test_spur.py

## Results

Schematic netlists, 400 ns each.

| corner | spur_dbc | ripple_uv | drift_uv_per_cycle | cpu_minutes |
|---|---|---|---|---|
| tt | -52.95 | 2011 | 588 | 4.9 |
| slow | -53.16 | 2844 | 741 | 4.6 |
| fast | -53.33 | 1342 | 411 | 4.0 |

The mismatch samples have not been run.

## Limitations

The ripple is not yet periodic at the end of the run. The two halves of the window give 2011 and 1546 µV at tt, 2844 and 2285 µV at slow and 1342 and 1008 µV at fast, because vctrl and the pump's dump node are still settling after the supply ramp dragged vctrl down to 0.89 V (tt). The reported figure is the larger half, so it errs on the high side.

With equal clocks each cycle removes about 10 fC from vctrl, while C1 feeds C2 back through R1. That net charge is far above the 3% up and down mismatch that the budget assumed, and it makes most of the ripple. A closed loop would cancel that charge with a static phase offset, which this bench does not reproduce, so the locked spur can differ from the figure.
