# Noise bench kick run ends on repeated times

The noise bench reads the ring's response to its charge kicks from a `wrdata` file of the kick run. In the CI run of the version with the bank of attempt 3 (design note "Ring on the extracted layout", section "Band step") the bench gave no figures at the fast corner, with "waveform time does not increase". The last five rows of `ring_kicks.txt` all read 1.09748e-07 s, the run's stop time, with values that differ only in their ninth digit.

Printing twelve digits (`set numdgt=12`, which `wrdata` follows) did not part them: the same bench at fast with it wrote five rows at 1.097480000000e-07 s again (noise bench, fast, schematic apart from the extracted ring). The times are therefore equal and not a printing artefact. ngspice stored several points at the stop time, which is not a whole number of the run's 1.75 ps steps (1.09748e-07 s); whether that is the cause was not tested. The trace reader now keeps the first of any run of equal times, and still fails on a time that goes backwards. The controls keep twelve digits, so that equal times in a trace are equal steps.
