# No operating point for the whole deck

ngspice found no DC operating point for the transistor loop. The transient fallback stopped on the bias cell's npn13G2 with "timestep too small", the TSPC cells hold dynamic nodes, and an `.ic` on a ring tap made the operating point fail too. With `uic` alone, the kit's `cap_cmim` starts from its own inner node at 0 V behind a 55 mΩ series resistor, so an `.ic` on the filter's outer nodes was overridden and vctrl read 0 V.

Fix: the loop bench ramps every supply from 0 to its corner value in 5 ns with `uic`, and sets the preset control voltage on both filter nodes and on the inner nodes of both MIM capacitors.

With the behavioural development blocks, ngspice 45 also stopped with a segmentation fault on most runs that held any `.ic` card and computed an operating point. Renaming a subcircuit parameter named `rest` and the filter node `zero` removed the fault in one run but not in later ones, and the cause was not found. The `uic` start avoids that path as well.
