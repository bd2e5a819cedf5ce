# Detector pulse width and gain

The detector's flip-flops and reset gate are now 1.2 V core logic. ref_in and div_in go straight into the flip-flops, and only up and down are shifted to 2.5 V. The reset is taken from the shifted up and dn that drive the pump, so neither pulse can end before both have passed the shifters in full.

## Figures

The `pfd` bench runs the detector into the pump at code 39 with vctrl held at 0.48 vdda, and the divided clock low for 1.5 ns before each rising edge. The pump's offset source adds 6.25 µA (50 fC a cycle) to every charge, so the charge crosses zero where the loop locks, about 1 ns before zero error at this code.

| figure | tt | slow | fast |
|---|---|---|---|
| minimum up and dn pulse at zero error (ps) | 684, 694 | 1061, 1073 | 461, 470 |
| both outputs high together at zero error (ps) | 683 | 1057 | 461 |
| ref_in to up, div_in to dn (ps) | 931, 921 | 1402, 1387 | 655, 647 |
| net charge at −2 ns, zero, +2 ns (fC) | −48.8, +51.4, +154.0 | −45.5, +54.6, +157.7 | −50.3, +49.4, +151.1 |
| lock point, where the charge crosses zero (ps) | −1019 | −1082 | −983 |
| gain within 100 ps, against beyond 200 ps (µA) | 54.3 against 50.3 (1.08) | 53.6 against 50.5 (1.06) | 55.0 against 49.9 (1.10) |
| 20 ps steps within 200 ps, slope against beyond 200 ps | 1.01 to 1.15 | 1.02 to 1.11 | 0.99 to 1.18 |
| shift of the zero-error charge with the old 350 ps divider pulse (fC) | +0.09 | +2.48 | −0.05 |
| up and dn while cp_en is low | below 10 µV | below 10 µV | below 10 µV |

The charge has no step at any corner. The pulses at zero error are 1.06 ns long at the slow corner. Its slope rises smoothly by up to 11% (slow) to 18% (fast) between 0 and +300 ps and is within 3% of the far gain between −2 ns and −300 ps, where the lock point and the modulator's swing of about ±0.7 ns around it lie. The cause of the rise has not been traced to the detector or the pump.

Every node of the bench carries 1 TΩ to ground (`rshunt`). Without it ngspice found no operating point for the detector and pump at ff and −40 °C, because the nodes between off switches leak only attoamperes there, and the bench stopped at the fast corner. An earlier version that started from 0 V with ramped supplies instead left the pump sinking about 241 fC a cycle at every phase error, most likely because the old dump amplifier had not brought its node up by the measured cycle (Pump offset source and dump amplifier).

## Cause of the long pulse

The pulse is set by the reset loop. The core logic takes about 230 ps from the later output to the flip-flop's clear, and the thick-oxide shifter and its three driver stages take about 490 ps more to bring up and dn down. Each thick-oxide stage is loaded by gates several times its own size, because the outputs drive the pump's switch gates of about 55 fF with wiring. The two driver branches are matched through an always-on transmission gate, so that up and upb (and dn and dnb) cross within about 80 ps of each other. A driver with one stage fewer cut the pulse by about 100 ps but let the pump's down switches both turn off for about 350 ps at each edge, so it was not used.

To shorten the pulse, you can narrow the pump's switches so that the drivers carry less load, or build a shifter whose rising edge is as fast as its falling one, so that the drivers need one stage fewer. Either needs the pump's turn-on to be checked again, because the pulses must stay high for longer than the pump takes to turn on (48 to 82 ps in the cp bench).

## What it replaced

The earlier detector was built of thick-oxide logic behind thick-oxide input shifters. Its minimum pulse was 444 ps at the typical corner, 679 ps at the slow and 309 ps at the fast corner, and its gain was 1.42 times nominal within 100 ps of zero error. The reset reached the late flip-flop before that flip-flop's output chain had settled, which gave the gain step, and the input shifters swallowed the divider's 350 ps low pulse.
