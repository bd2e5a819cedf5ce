# Lock kept across a band move

When a second 1% step moved the loop to the adjacent band, the sequencer cleared the lock detector and went back to acquisition. The detector's lock output is registered, so it was still high in the cycle after the move, and the sequencer took it as a new lock and returned to the locked state at once. The detector then dropped lock on the next cycle while the sequencer stayed locked, so the consecutive-step case of the `logic` bench read no lock with the state at LOCKED.

Fix: acquisition accepts lock only in a cycle in which the detector is not being cleared. In the same cut the detector's enable was a register behind the state, so lock stayed high for one cycle after the pump had been disabled at a restart, which the sequencer's assertion that lock implies cp_en reported. The enable is now decoded from the state, and lock falls in the same cycle as cp_en.
