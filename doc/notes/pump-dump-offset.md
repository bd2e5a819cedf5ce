# Pump dump-node offset

## Failure

In every closed run the loop settled with the divided edge about 2 ns late (phase_offset_ps 1982.7 at tt, loop bench, two-run form, schematic). The earlier whole runs also showed the divided edge drifting up to 1.3 ns behind the reference in the first 30 cycles after the loop closed, although the filter's large capacitor started at the lock point.

## Diagnosis

A copy of the settling deck (tt, the loop bench's settling run from 360 to 500 ns) carried 0 V sources in series with the pump's output and with the vtoi input, so that the charge into the filter could be integrated cycle by cycle. The pump's net charge a cycle followed 36 µA·(t_up − t_dn) − X, where X tracked the difference between the dump node and vctrl:

| time | dump − vctrl |
|---|---|
| 60 ns | −766 mV |
| 100 ns | −556 mV |
| 150 ns | +5.6 mV |
| just after the loop closed | +16 to +28 mV |
| cycles 4 to 14, vctrl falling | about −30 mV, X about 60 fC a cycle |
| cycle 20 | −13 mV |

In this run X came to about 2 fC for each millivolt of difference. The current into the vtoi input stayed below 0.3 fC a cycle. A small deck of the pump alone, with the dump node pulled off vctrl, moves only 0.28 fC for each millivolt, so the dump node's error accounts for about a seventh of X, and the rest of the cause is not found yet.

## Suspected cause

The amplifier that holds the dump node at vctrl is too slow to follow vctrl after power-up and while vctrl moves. Each cycle the switched nodes `psum` and `nsum` (128 cascode drains and the 20 µm and 10 µm switches) swing between the dump node and vctrl and share the difference with vctrl. In the loop the modulator moves the divided edge by about ±0.7 ns every cycle, so vctrl never rests, and the charge does not fall away in lock. It is cancelled by about 2 ns of static phase offset, which lengthens every up pulse and folds the modulator's swing into vctrl.

The refspur bench, which holds the phase offset fixed so that vctrl barely moves, finds the pump balanced within a few picoseconds once its bias has settled (−6 ps at tt, the design note "Reference spur bench"). Its dump node then stays within about 3 mV of vctrl. The 34 to 42 fC a cycle that the design review's R14 found with equal clocks came from the pump's p-side reference, which needs about 450 ns after power-up to settle, not from the dump node.

## Fix

The amplifier's tails were raised from 10 to 30 units (37.5 µA each), so its output stage idles at 300 µA a side. At tt its static error fell from 1.3 mV to below 0.1 mV (0.96 mV at fast, −1.52 mV at slow), and 3 ns after a 30 mV step of vctrl it is 7.6 mV instead of 22.4 mV. With the filter on vctrl, the error 16 ns after a single 5 ns up pulse fell from 13.6 to 2.1 mV. The dump capacitor was kept at 6 pF, because a smaller one made the amplifier ring.

The switched nodes were not made smaller. With dump held 30 mV off vctrl by a source, the pump alone moved 8.3 fC a cycle into a held vctrl at equal pulses, which is 0.28 fC for each millivolt, about a seventh of the 2 fC per millivolt that the loop's cycle-by-cycle charge suggested. At the new amplifier's error that is well under 1 fC a cycle.

So the dump node alone cannot account for the 70 fC a cycle in the loop, and the loop's 2 ns offset may have another cause as well. The pump now also carries a constant offset source that places the lock point on purpose (Pump offset source and dump amplifier), and the loop bench has not been rerun with either change.
