# Ring kick run at the fast corner

The noise bench measures the ring's impulse sensitivity with a transient of 40 slots, each a 1 fC kick into tap_p0 or, in every fifth slot, none. At the fast corner (ff, 2.625 V and 1.26 V, −40 °C, band 16, vctrl 1.1916 V) the ring runs at 2.7974 GHz and the kick run stops at 135.049 ns with "Timestep too small" on vlv#branch, the current of the 1.26 V supply (noise bench, fast, schematic). The bench then fails with no figures, so the fast corner has no random jitter figure.

The run stops at the first breakpoint of slot 34, which carries no charge, 1.75 ps after the last point written. The ring's differential swing stays at ±0.34 V up to that point. The earlier slots passed, among them the empty slots 4, 9, 14, 19, 24 and 29.

Cause: not found. The deck is the same one that passes at tt and slow, and no hand run of it has been made at fast.

Fix: the empty slots now have no breakpoints in the kick's PWL, because they carry no current. With the presets generated for the present ring (band 15, vctrl 1.2212 V) the kick run at fast went through all 40 slots (noise bench, fast, schematic), with a sensitivity of 7.19 rad/pC rms and a floor of 0.21 rad/pC from the empty slots. The bench then stopped at the divider, whose held state carried 26.5 µA on `xdivider.xcell4.mm_x`, in the last TSPC cell, against the 1 µA that the bench accepts, so the fast corner still has no random jitter figure. The tt and slow figures have not been run again with this change.
