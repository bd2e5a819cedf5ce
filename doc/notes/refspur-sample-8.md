# Reference spur bench stop at mismatch sample 8

In the sign-off run, mismatch sample 8 of the refspur bench gave no figure. Its first two trials (offsets −2000 and −2200 ps) ran, and its third trial at −2005.024 ps stopped at 3.99998 ns with "timestep too small" on the bias cell's replica HBT (xbias.xqrep). The cause lay in the bench, whose stand-in tails on vbn had their collectors on vdda. There their base current reverses, and it drives the replica into deep saturation. The bias cell itself was not changed.

## Cause

The bench loads vbn with 160 unit tails, drawn as 16 npn13G2 of Nx = 10 with their emitter resistors. Their collectors sat on vdda, so each tail had about 2.06 V across collector and emitter, above the model's vce_max of 1.6 V. There the base current of each tail reverses, because the model's avalanche current outgrows it, and the tails push vbn up. The bias cell's follower QF then turns off, and the replica QREP saturates with its collector 0.97 V below its base. The table gives the operating point of a small deck with the bias cell, the vtoi input diode and the bench's tails (tt, schematic).

| quantity | tails on vdda | tails on 1.4 V |
|---|---|---|
| vbn | 1.289 V | 0.962 V |
| rep_c | 0.320 V | 1.743 V |
| QF collector current | 2 pA | 151 µA |
| QREP collector and base current | 269 µA and 290 µA | 248 µA and 0.16 µA |
| current of one unit tail | 747 µA | 246 µA |
| base current of one Nx = 10 tail | −24.5 µA | +3.1 µA |

Every run of that sign-off run started in the same state, with vbn between 1.159 and 1.398 V and rep_c between 0.279 and 0.377 V over tt, slow, fast and the eight samples (refspur bench, schematic, start-up state). ib_cp comes from the bias cell's sum mirror and not from vbn, so the pump and the spur figures were not affected.

The stop itself comes from a short step. Each trial runs at a 10 ps largest step, and the divided clock's breakpoints shift that grid by the offset's remainder. At −2005.024 ps the last point before the reference's first edge at 4 ns falls 24 fs short of it, and ngspice must take a 24 fs step. A VBIC device in deep saturation does not converge on such a step, while the same device in its active region does. The offsets −2000 and −2200 ps are whole multiples of the step and leave no such sliver. The table gives the trial deck of sample 8 stopped at 4.5 ns (refspur bench deck, tt sample 8, schematic). With the tails on vdda it starts from the sign-off run's start values, and with the tails on 1.4 V from the mended bench's own start-up.

| offset (ps) | step left before 4 ns | tails on vdda | tails on 1.4 V |
|---|---|---|---|
| −2005.002 | 2 fs | stops | runs |
| −2005.010 | 10 fs | stops | runs |
| −2005.024 | 24 fs | stops | runs |
| −2005.050 | 50 fs | stops | runs |
| −2005.200 | 200 fs | runs | not run |
| −2015.024 | 24 fs | stops | not run |
| −2000.024 | 5.024 ps | runs | not run |

The same deck at tt without mismatch also stops at −2005.024 and −2005.050 ps, so any sample or corner could meet it when a trial offset falls close to a multiple of 10 ps. The smallest deck that shows the stop holds one npn13G2 (Nx = 1) with its base at 1.28 V, its collector at 0.32 V and the replica's 1 by 2 µm rppd in its emitter, and two pulse sources that place breakpoints at 1.994976 and 4 ns (tt). It stops at 3.99998 ns on that device. With its collector at 2.5 V or its base at 0.9 V it runs.

## Fix

The tails' collectors now sit on their own source at vdd − 1.1 V (1.4 V at 2.5 V), ramped with the other supplies. This is about one Vbe below a CML pair's inputs, which is where the divider's and converters' tails sit, and it is the value that the bias testbench uses. vbn and the replica then sit at their working point, and the trial decks above run through every sliver that stopped them.

With the fix and the search as it was then, sample 8 gave −40.62 dBc at −2005.1 ps with a net charge of −0.064 fC a cycle in 4.82 CPU minutes (refspur bench, tt sample 8, schematic). Its first trial netted 0.120 fC a cycle against 0.119 fC in the sign-off run, which shows that the pump did not see the change.

The bench has since been made cheaper (two trials at a 20 ps step, a start-up at 500 ps), and sample 8 now gives −40.62 dBc at −2006.0 ps with −0.088 fC a cycle in 2.37 CPU minutes (refspur bench, tt sample 8, schematic).
