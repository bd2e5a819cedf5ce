# Band search across a downward carry

On the extracted ring the carry into band bit 5 steps downward, so band 32 runs below band 31 at v_mid (by 1.00% at tt, 0.76% at slow and 1.20% at fast, ring_carries bench, extracted ring, run P of the README). The bands are then not in order around that carry.

Band search still brackets the target. The successive approximation ends on a band b that was itself a kept trial, so b counted at most 512 edges. Band b + 1 sets the lowest clear bit of b and clears the bits below it, which is exactly the trial made at that bit, and that trial was refused because it counted above 512. The two bands that the selection counts therefore always lie on either side of the target, whatever the order of the other bands, and the kept band is off by at most half the step between b and b + 1. A downward carry only means that b and b + 1 need not be the two bands nearest the target in frequency. A target above band 32 is never given band 31, because band search first tries band 32 and then stays in the upper half.

## Ring option of the logic testbench

The logic testbench can reshape the ring model so that band 32 runs 1% below band 31 at every control-voltage point of the model's table, with bands 33 to 63 keeping their ratios to band 32. The carry cases set it before their reset is released, and the testbench prints both bands at v_mid. With the block models' typical figures (about 0.96% a band near band 31) band 32 then lies 0.05% below band 30, and band 33 lies 0.05% below band 31. The analog stand-in (1.8% a band) takes the same option, and `tests/test_logic.py` runs the carry cases on it against a search worked out in Python.

Each search case sets N for a target near the carry, checks that the kept band lies within ±1.4% of the target at v_mid, that the search ran once without band_fail, lost or drift, and that calibration and lock follow as in the other start cases. You can run one case alone with `build/venv/bin/python benches/logic.py --case carry_between --jobs 1 --out build/NAME`.

| case | target at v_mid | bands counted | kept band | kept band against the target |
|---|---|---|---|---|
| carry_above_31 | 2.7078 GHz, 0.3% above band 31 | 33, 34 | 33 | −0.35% |
| carry_between | 2.6862 GHz, 0.5% below band 31 | 32, 33 | 32 | −0.50% |
| carry_below_32 | 2.6646 GHz, 0.3% below band 32 | 29, 30 | 30 | +0.35% |
| carry_move_down | 2.6753 GHz, 0.1% above band 32 | 32, 33 | 32 | −0.10% |

The figures come from the `logic` bench at tt, with the RTL around the block models' typical figures. Every case calibrated to code 28 within one code of round(4681 / Δcount) − 1, locked and held four windows. In carry_between the two counted bands lay 2.6 and 2.3 counts from the target, closer together than the one-edge resolution of a count, so either could be kept.

## Band move across the carry

A write within 1% of the present N but more than 1% from the N that the band was chosen for moves the loop to the adjacent band with the loop closed, and the sequencer takes the band below to be the slower one. Across this carry band 31 runs 1% faster than band 32, so two 1% steps down from band 32 ask for about 3% of tuning instead of about 1%. In carry_move_down vctrl settled at 0.918 V after the move to band 31, 0.28 V below v_mid and 0.12 V above the low comparator's 0.80 V trip in the block models' typical figures. In consecutive_steps, where two 1% steps up move the loop one band up inside ordered bands, vctrl held at 1.268 V, 0.07 V from v_mid. Lock held and drift was not set, so the case passes and the logic is unchanged.

Note that the control window's budget (Nundax architecture, section "Budgets") counts 1% of tuning for the relock step, beside 1.4% of band residue and 0.7% of drift. A move down across this carry takes about 2% more, so on the drawn ring such a move with drift added can trip the low comparator, set drift and restart band search. A move up from band 31 to band 32 is the same hazard on the high side. Band search never keeps band 31 with the option's figures, so only a loop that has already moved up from band 30 can reach that move.

These cases are run N of the README.
