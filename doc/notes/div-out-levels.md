# Divider output levels

div_out now comes from a hold latch in the output converter (`cml_to_cmos`, instance Xoutput), not from the converter's output itself. The converter's out still carries the first cell's mod_out pulse, low for one ring cycle. A low pulse of out arms the latch, and the rising edge of out that ends the pulse sets it through two gates (set_b, then held). The timing edge is therefore still launched by the first cell's retiming latch, and every division takes the same path to div_out, so the delay does not depend on the modulus.

The latch is cleared while mod4 is high and out4 is low. The last part of every division, from the rise of mod4 to the end, runs the same way at every modulus, because the cells swallow their extra cycles at the start of a division. out4 falls about 6.9 ring cycles before the end and mod4 falls about 2.7 cycles before it, so div_out is low for about seven ring cycles and high for the rest of the division (at least nine cycles at modulus 16).

The clock converter (Xclock3) carries the same latch with its clear tied off, and its held output is left open.

## Figures at the typical corner

The `divider` bench clocks the divider through the div_in buffer, driven by a ring tap stand-in of 0.3 V behind 240 Ω. The sequence runs visit every code 0 to 15 in the order 0 15 2 13 4 11 6 9 8 7 10 5 12 3 14 1 and check every division against the code written at the rise before it starts.

| figure | 3.2 GHz | 4.47 GHz (1.1 times the ring's top) |
|---|---|---|
| wrong divisions, moduli visited | 0, 16 | 0, 16 |
| shortest high level of div_out | 3.04 ns | 2.34 ns |
| shortest low level of div_out | 1.96 ns | 1.24 ns |
| spread of the rising-edge delay over the sequence | 0.1 ps | |
| delay from the launching ring edge | 231 ps (was 149 ps) | |
| first p sample after div_out | 3.90 ns | |
| vdd_lv current | 0.19 mA (was 0.13 mA) | |

At 4.47 GHz the low pulse of out lasts about 170 ps, and the latch is armed and holding 75 ps into it. The clear ends about 420 ps before the set.

At the slow and fast corners (divider bench, schematic, 3.2 GHz and 1.1 times each corner's top of 3.54 and 5.6 GHz) every division of the sequence was right at both speeds. The shortest levels at 3.2 GHz were 3.29 ns high and 1.71 ns low (slow) and 2.89 ns high and 2.11 ns low (fast), and the rising-edge delay spread 0.65 ps (slow) and 0.10 ps (fast). At the top clock the shortest low level is 1.46 ns (slow) and 1.02 ns (fast), which the logic's div_clk constraint during band search must allow for.

The figures above were taken before the converter's Mp1 and Marm1p were widened (design note "Divider at the ring's top clock") and at the earlier ring's tops. The top-clock sequence now runs in the `divider_sequence` bench, which checks the counts only, so the levels of div_out at the present tops (4.51, 5.76 and 7.27 GHz at slow, tt and fast) have not been measured. They will be shorter than those above, because the low level lasts fewer input cycles as the clock rises (6.3 cycles at 3.2 GHz and 5.5 at 4.47 GHz at tt).

## Cause of the short pulse

div_out used to be the converter's out itself, low for about 350 ps of each division. The detector's old thick-oxide input shifter, 0.8 to 1.3 ns slow, swallowed that pulse, so the detector stopped firing after its first reset and vctrl ran away in the closed loop.

At 4.47 GHz the low level is shorter than 1.5 ns. That level is only needed with the ring in 2.4 to 3.2 GHz, but the logic's div_clk constraint must allow for it during band search.
