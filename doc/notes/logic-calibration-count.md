# Calibration code one low

The first cut of the sequencer registered the divider's start, so the divider took its inputs one reference cycle after the second calibration count had ended. By then the free-running edge count had moved on by one divided edge, and the count difference reached the divider one higher than it was measured. At N = 22.4 with the analog stand-in of the logic bench (tt figures), a difference of 164 counts gave code 27 instead of round(4681 / 164) − 1 = 28, and the lock case's pump check failed.

Fix: the divider now starts in the same cycle as the end of the v_hi count, while the difference is still the measured one. The `logic` bench compares every calibrated code with round(4681 / Δcount) − 1 computed from the model's own ring frequencies at v_lo and v_hi, within one code.
