# Symbol pins against schematic pins

xschem exits with status 10 when a symbol's pin direction differs from the schematic's pin (an `inout` box in the symbol for an `ipin` in the schematic), although it still writes the netlist. `make netlists` stopped on five cells.

Fix: every symbol pin now carries the direction of its schematic pin, so netlisting exits 0.
