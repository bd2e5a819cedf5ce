# One co-simulation per ngspice run

The development deck first modelled the divider as a second co-simulated Verilog module beside the modulator. ngspice 45 stopped with a segmentation fault whenever one run held two `d_cosim` instances, whether both were Icarus, both Verilator or one of each (two Verilator libraries share the `Vlng` symbol prefix). The divider was then moved into the modulator's Icarus module, where its count came out two ring cycles short of the program word, because ring edges that fell on the same simulator step as another input event were lost.

Fix: the loop runs with exactly one co-simulation, the modulator, and the development deck keeps the transistor divider instead of a behavioural one.
