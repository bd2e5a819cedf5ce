# Loop lock point 2 ns late

## Failure

Every closed run of the loop bench reported the lock point about 2 ns late (phase_offset_ps 1982.7 at tt, 1923.8 at slow and 2051.7 at fast, loop bench, two-run form, schematic, before the pump's offset source). The three transistor runs were then started from that point and showed 122 to 182 ps of deterministic jitter over their ten cycles with about 14 ns of net up pulse each.

## Cause

The figure was wrong, not the loop. The lock point is the mean of the corrected detector error, which is the raw error less the modulator's accumulated phase, Σ(M − N) × T_ring. That sum has no fixed origin. It was taken from the first divided edge of the run, so the dozen start-up divisions before the modulator's release (modulus 22 against N = 22.4) and the divisions before the first reference edge added a constant of about −4.8 ring periods (1.7 ns at slow) to every corrected error. Measured again from the same waveforms, the raw detector error over the settling run's last 64 cycles has a mean of −78.9 ps at slow and +50.1 ps at fast, where the corrected errors gave +1922 and +2051 ps. The transistor runs, placed from the wrong figure, started about 1.9 ns away from lock, and their jitter and long pulses were the pull-in.

The dump-node amplifier of the pump was suspected first. A copy of the settling deck at tt with 0 V sources in series with the pump output showed the net charge following 36 µA × (t_up − t_dn) less a term that tracked the dump node's error, about 60 fC a cycle while vctrl was falling after the loop closed. A small deck of the pump alone, with its dump node held 30 mV off vctrl, moved only 0.28 fC per millivolt, about a seventh of that term, which is what led to the measurement.

## Fix

The modulator's accumulated phase is now taken about its own mean over the paired edges (`corrected_errors` in the loop figures), so the corrected errors keep the mean that the detector really sees, whatever divisions came before. A test builds an edge train with twelve start-up divisions ahead of the modulated ones and checks that the level is the raw mean. The loop model bench reads only moves and jitter, so its figures do not change.

The faster dump amplifier (tails from 10 to 30 units, static error from 1.3 mV to below 0.1 mV at tt, the design note "Pump offset source and dump amplifier") was kept, because it still removes the pump's charge error while vctrl moves.
