# Model fit and the pump's offset source

After the pump gained its constant 6.25 µA offset source (the design note "Pump offset source and dump amplifier"), the `model` bench stopped at tt in its first deck with "the pump's down current at code 0 is not positive" (−5.03 µA). The pump deck reads the current into vctrl with one switch on, and that current now carries the offset source as well. At code 0 the down side sinks 1.26 µA against the 6.29 µA that the source pushes, so the net down current changes sign. The detector deck has the same cause, because its net charge a cycle carries the source's 50.3 fC on top of the switched charge, and the loop model adds `offset_a` over every cycle on its own, so the offset would have been counted twice.

Fix: `benches/model_fit.py` takes the current with both switches off (measured at code 0 at every control voltage) off the up and down tables, and takes that current at v_mid times the 8 ns cycle off every point of the detector curve. The tables and the curve then hold the switched pump alone, the model adds the source through `offset_a` while the pump is enabled, and the detector curve's scaling by code no longer scales the offset. At tt the fitted offset is 6.291 µA and the curve crosses zero at about +0.07 ns with −4.7 fC at zero error (`signoff sim signoff/nundax.toml model --corner tt`, schematic).
