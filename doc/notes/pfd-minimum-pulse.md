# Detector pulse width

The detector's minimum up and down pulse is 444 ps at the typical corner, 679 ps at the slow and 309 ps at the fast corner (pfd bench, schematic), against the 300 to 400 ps that the plan assumed. Its thick-oxide logic takes about 200 ps for a fanout-of-four inverter, so the reset path cannot be made shorter at the slow corner. Its gain is also 1.42 times nominal within 100 ps of zero error and 1.07 beyond 200 ps, because the reset reaches the late flip-flop before that flip-flop's output chain has settled.

The pump turns on in 48 to 82 ps (cp bench), so the reset delay is long enough. The longer pulses raise the reference spur's budget from the mismatch term. The reference spur bench, when built, measures the effect.
