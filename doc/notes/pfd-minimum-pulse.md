# Detector pulse width and gain

The detector's flip-flops and reset gate are now 1.2 V core logic. ref_in and div_in go straight into the flip-flops, and only up and down are shifted to 2.5 V. The reset is taken from the shifted up and dn that drive the pump, so neither pulse can end before both have passed the shifters in full.

## Figures at the typical corner

The `pfd` bench runs the detector into the pump at code 39 with vctrl held at 0.48 vdda, and the divided clock low for 1.5 ns before each rising edge.

| figure | value |
|---|---|
| minimum up and dn pulse at zero error | 684 ps (up), 694 ps (dn) |
| both outputs high together at zero error | 683 ps |
| ref_in to up, div_in to dn | 931 ps, 921 ps |
| gain within 100 ps, against beyond 200 ps | 54.0 µA against 49.9 µA (1.08) |
| 20 ps steps within 200 ps, slope against beyond 200 ps | 1.02 to 1.15 |
| net charge at zero error | +1.7 fC |
| net charge at zero error with the old 350 ps divider pulse | +1.8 fC |
| up and dn while cp_en is low | below 10 µV |

The charge runs from −97.6 fC at −2 ns to +103.5 fC at +2 ns without a step. Its slope rises smoothly by up to 15% between 0 and +300 ps and is within 3% of the far gain below zero. The cause of that rise has not been traced to the detector or the pump.

At the slow corner the charge runs from −93.7 fC at −2 ns to +5.1 fC at zero error (pfd bench, schematic). At the fast corner the bench stops, because ngspice finds no operating point for the detector and pump at ff and −40 °C. A version of the bench that started every run from 0 V with the supplies ramped in 1 ns ran, but the pump then sank about 241 fC a cycle at every phase error from −2 to +2 ns, and the cause has not been found. The fast corner is listed as a miss in `signoff/pending` until it is.

## Cause of the long pulse

The pulse is set by the reset loop. The core logic takes about 230 ps from the later output to the flip-flop's clear, and the thick-oxide shifter and its three driver stages take about 490 ps more to bring up and dn down. Each thick-oxide stage is loaded by gates several times its own size, because the outputs drive the pump's switch gates of about 55 fF with wiring. The two driver branches are matched through an always-on transmission gate, so that up and upb (and dn and dnb) cross within about 80 ps of each other. A driver with one stage fewer cut the pulse by about 100 ps but let the pump's down switches both turn off for about 350 ps at each edge, so it was not used.

To shorten the pulse, you can narrow the pump's switches so that the drivers carry less load, or build a shifter whose rising edge is as fast as its falling one, so that the drivers need one stage fewer. Either needs the pump's turn-on to be checked again, because the pulses must stay high for longer than the pump takes to turn on (48 to 82 ps in the cp bench).

## What it replaced

The earlier detector was built of thick-oxide logic behind thick-oxide input shifters. Its minimum pulse was 444 ps at the typical corner, 679 ps at the slow and 309 ps at the fast corner, and its gain was 1.42 times nominal within 100 ps of zero error. The reset reached the late flip-flop before that flip-flop's output chain had settled, which gave the gain step, and the input shifters swallowed the divider's 350 ps low pulse.
