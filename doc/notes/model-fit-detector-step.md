# Detector fit step control

The detector fit of `benches/model_fit.py` is the costliest deck of the `model` bench and of the fit inside the `loop` bench. It runs the detector and the pump at code 39 on the loop filter in one transient of 542 ns (25 warm-up cycles, then 14 phase errors of three cycles each) with a 5 ps largest step, so nearly every one of its 110,000 time points is set by that ceiling. At tt it took 592 s of the bench's 1404 s of CPU, and at fast 667 s of 1651 s (`model` bench, tt and fast, schematic).

A cheaper deck was sought that keeps every fitted charge within 1% or 0.3 fC, whichever is larger, of the 5 ps deck's. None met this at both tt and fast. The fit now uses a 100 ps ceiling with trtol at 1, which met it at tt and missed it at fast by 0.014 fC at +1 ns only, a point where the 5 ps deck's own figure is not settled to that level (see Open point), and which cut the detector's CPU by about four times. Every point from −3 to +0.5 ns, which holds the lock points of the loop, stays within 0.2 fC. The two reference rows below are the fit inside the `model` bench. The other runs are the detector deck of the fit alone, on the header and netlist of that bench run at the same corner, with the offset source's charge taken off as in the fit. The last column gives the largest deviation over its limit.

## Runs

| largest step | trtol | warm-up cycles | corner | CPU (s) | time points | largest deviation | over the limit |
|---|---|---|---|---|---|---|---|
| 5 ps | 7 (default) | 25 | tt | 592 | 109,994 | reference | |
| 50 ps | 7 | 25 | tt | 99 | 12,945 | −1.59 fC at +0.2 ns | 5.31 |
| 20 ps | 7 | 25 | tt | 210 | 28,699 | −0.59 fC at +0.5 ns | 1.96 |
| 50 ps | 1 | 25 | tt | 194 | 18,496 | −0.16 fC at −0.5 ns | 0.55 |
| 50 ps | 1 | 10 | tt | 140 | 14,312 | +0.25 fC at +0.05 ns | 0.83 |
| 100 ps | 1 | 25 | tt | 156 | 15,680 | +0.65 fC at +2 ns | 0.69 |
| 100 ps | 1 (and KLU) | 25 | tt | 167 | 15,700 | +1.31 fC at +3 ns | 0.92 |
| 5 ps | 7 (default) | 25 | fast | 667 | 109,994 | reference | |
| 5 ps | 1 | 25 | fast | 517 | 109,994 | none, every point equal | 0 |
| 100 ps | 1 | 25 | fast | 146 | 16,805 | +0.54 fC at +1 ns | 1.03 |
| 50 ps | 1 | 25 | fast | 159 | 20,068 | +0.59 fC at −0.5 ns | 1.86 |
| 100 ps | 0.5 | 25 | fast | 196 | 21,102 | +4.78 fC at +3 ns | 3.96 |

At the default trtol of 7, a larger ceiling moved the points near zero error by up to 1.6 fC. With trtol at 1 and a 100 ps ceiling the deck met the limit at tt with 3.8 times less CPU than the bench's 5 ps deck, but missed it at fast by 0.014 fC at +1 ns. The sources already give ngspice a breakpoint at every corner of the reference and divided ramps, so no breakpoints need to be added.

A shorter warm-up of 10 cycles shifted the points from −1 to +0.5 ns by +0.13 to +0.25 fC at tt. Fifteen fewer cycles at −2 ns (about −48 fC net a cycle on about 58 pF of filter) start the sweep about 12 mV higher on vctrl, which may account for it, but this was not checked, and the shift leaves little margin.

The two 5 ps decks at fast gave the same points to the last printed digit, as every step evidently sits at the 5 ps ceiling, so a tighter trtol alone shows nothing about the 5 ps deck's own error. The same deck took 667 s inside the bench and 517 s alone, so CPU figures on this machine vary by about a quarter with the load beside them, and the ratios above against the bench's 592 and 667 s overstate the saving by up to that much.

## Curves

| error (ns) | tt, 5 ps (fC) | tt, 100 ps and trtol 1 (fC) | fast, 5 ps (fC) | fast, 100 ps and trtol 1 (fC) | fast, 100 ps and trtol 0.5 (fC) |
|---|---|---|---|---|---|
| −3.00 | −144.53 | −144.43 | −166.33 | −166.24 | −166.29 |
| −2.00 | −98.19 | −98.09 | −111.93 | −112.05 | −111.90 |
| −1.00 | −53.88 | −53.81 | −61.54 | −61.48 | −61.55 |
| −0.50 | −27.93 | −27.87 | −31.81 | −31.81 | −31.77 |
| −0.20 | −11.58 | −11.51 | −13.59 | −13.58 | −13.58 |
| −0.05 | −2.59 | −2.54 | −3.80 | −3.87 | −3.86 |
| 0 | 1.16 | 1.24 | −0.03 | 0.11 | 0.03 |
| +0.05 | 4.48 | 4.48 | 3.50 | 3.55 | 3.59 |
| +0.20 | 12.49 | 12.49 | 12.16 | 12.29 | 12.22 |
| +0.50 | 27.01 | 26.83 | 27.72 | 27.81 | 27.78 |
| +1.00 | 49.93 | 49.98 | 52.62 | 53.16 | 50.54 |
| +2.00 | 94.76 | 95.41 | 102.78 | 102.76 | 102.64 |
| +3.00 | 141.94 | 141.98 | 157.86 | 157.08 | 162.63 |
| +4.00 | 188.52 | 189.08 | 215.21 | 215.04 | 216.20 |

## Open point

From −3 to +0.5 ns every variant with trtol at 1 or below stays within 0.2 fC of the 5 ps deck at both corners. Beyond +1 ns at fast the charge moves by up to 5 fC between step controls, and the tighter trtol of 0.5 moved it further than the looser 1, so the 5 ps deck's own points there are probably not settled to within the 1% limit either. No run with a ceiling below 5 ps was made to show it. That error is about 100 ps of pulse at 50 µA, which is more than any step of the runs, so the cause is more likely a step-dependent event in the detector or the pump's recovery at large positive errors than plain truncation error. Until it is found, you cannot judge a cheaper deck at those points against the 5 ps deck. The loop model reads the far slope from the +2 and +4 ns points. The lock points of the `model` bench lie between −2.29 and −2.05 ns at tt and fast, where the curves agree.
