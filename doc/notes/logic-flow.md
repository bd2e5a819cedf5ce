# Logic through the OpenROAD flow

The start-up logic and the modulator (`rtl/*.sv`, top `nundax_logic`) are placed and routed by the stock OpenROAD flow scripts on ihp-sg13g2 with the sg13g2_stdcell cells. `flow/run.sh FOLDER` runs the flow's Makefile with `flow/config.mk` and writes every result under FOLDER (`build/flow` by default), never inside the flow's own tree. The `flow` bench (`benches/flow.py`) runs the script in its own run folder, reads the flow's reports, and then runs the logic testbenches on the synthesised netlist. You start it with `make flow`, which runs `signoff sim signoff/nundax.toml flow --corner tt --out build/flow-run`.

![Placed and routed logic](../plots/logic_layout.png)

The picture is drawn by `layout/logic_plot.py` from the flow's `6_final.gds` (Metal1 to TopMetal1), and `make logic-plot` runs the flow in `build/flow` and draws it again. The committed picture comes from a run of `flow/run.sh` on this version.

## Constraints

The constraints are in `flow/nundax_logic.sdc`.

| item | value | reason |
|---|---|---|
| ref_clk | 8.0 ns | 125 MHz reference |
| div_clk | 2.4 ns | band search keeps the modulator running with vctrl at v_mid, where band 63 runs at 5.983 GHz at fast (ring bench, fast, extracted ring, run C of the README), and 16 over 1.1 times that is 2.43 ns |
| clock groups | ref_clk and div_clk asynchronous | the N word and dither enable cross through the toggle handshake, and the Gray count and the reset through two-flop synchronisers |
| uncertainty | 0.1 ns setup, 0.05 ns hold | |
| derate | 5%, early and late, on cells and nets | |
| inputs on ref_clk | 2.0 ns max, 0.2 ns min, driven by sg13g2_buf_4 | rst_n and the register interface |
| outputs on ref_clk | 2.0 ns max, 0 ns min, 10 fF | cfg_rdata, band, pump, cp_en, preset, lock |
| p[3:0] on div_clk | 0.5 ns max, 0 ns min, 10 fF | the program bits to the divider |
| vctrl_low, vctrl_high | 4.0 ns max delay, no hold check | asynchronous comparator outputs into two-flop synchronisers |

The SDC is read again once the clock tree is built (`flow/post_cts.tcl`), with `::clock_tree_built` set so that the clocks are propagated, and timing is repaired there.

## Flow settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys reads the SystemVerilog through its built-in `read_slang` |
| SYNTH_KEEP_MODULES | registers, sequencer, lock_detect, edge_counter, word_handshake, mash | abc maps each block against its own critical path, so the modulator's and the edge counter's adders are not left as ripple chains under the reference domain's longer paths, and the gate-level check reads the blocks' ports |
| LIB_FILES, ABC_CLOCK_PERIOD_IN_PS | slow corner Liberty, 2400 | synthesis maps against the slow corner and the faster clock |
| CORNERS | slow fast | the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty files, repaired together |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns, 0.1 ns | |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.6 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the Liberty fanout limit of 8 binds the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | repair after the SDC is read with the built tree (the flow drops SDC_FILE by then, so the path is passed as LOGIC_SDC) |
| MAKE_TRACKS | `flow/make_tracks.tcl` | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells break rule M1.b |
| POST_FINAL_REPORT_TCL | `flow/corner_slacks.tcl` | writes the worst setup and hold slack at each corner after the final extraction (`6_corner_slacks.txt`) |
| NUM_CORES, OR_SEED | 4, 7 | detailed routing takes most of the flow's time, and four threads cut the bench from 27.5 to under 11 minutes of wall time |

The script unsets TMPDIR, so that the system's short default temporary folder is used, and sets TERM to xterm where it is unset or dumb, because Yosys's abc hangs on a long temporary folder or a dumb terminal.

## Results

The figures come from the `flow` bench on this version (`signoff sim signoff/nundax.toml flow --corner tt`, four threads, run F of the README), after the final extraction.

| figure | slow | fast |
|---|---|---|
| worst setup slack | +0.192 ns | +1.136 ns |
| worst hold slack | +0.291 ns | +0.082 ns |

| figure | value |
|---|---|
| violations after detailed routing | 0 (2470, 1065, 1043, 29, 3, 3 and 0 after the router's iterations) |
| cells without fill | 7526 |
| cell area | 99,761 µm² |
| flow time | 586 s of wall time and 1683 s of CPU (flow_wall_seconds, flow_cpu_seconds), of which detailed routing takes about 6 minutes of wall time |
| gate-level check | 0 failures in 3 runs (gate_failures, gate_cases), no unknown output after reset |

Detailed routing still takes the largest share. Its first iterations leave about a thousand Metal2 spacing faults and shorts each although global routing fills Metal2 to about 29% only, so the track and pin-access settings are the first place to look for a shorter run. At div_clk's earlier 2.5 ns the first form of the logic met timing with +0.160 ns of setup slack at slow on one core (27.5 minutes). At 2.4 ns that form missed by 0.074 ns at slow, on the path from the last stage's registered lower carry through the upper adder and the carry's multiplexer into p, and the change below met it.

## Gate-level check

After the flow the bench compiles the logic testbench (`tests/logic/logic_tb.sv` with the block models of the `logic` bench) and the reset test (`tests/logic/reset_tb.sv`) against the flow's `1_2_yosys.v` and the kit's cell models in Icarus, with no delays, and runs the cases lock_22p4 and lock_25p6 and the reset test. It reuses the compile, run and parse functions of `benches/logic.py` and prints gate_failures and gate_cases. The row gate_level_failures holds the failures at 0.

The testbenches read some registers inside the logic (the state, N in use, the divided-domain word and a few more). The bench renames the netlist's top module and puts a `nundax_logic` around it that gives each of those signals from its block's port, or from its register's flops where the block has no such port. A register that resets to 1 is kept inverted in a flop that resets to 0, so those bits are inverted back. Three signals that only the testbench's trace prints are merged away by synthesis and are left unknown. The testbenches' internal names are checked against the bench's list, so a new one stops the bench with a message.

Both cases and the reset test pass on the netlist as they do on the RTL (71 checks, 0 failures, gate_cases = 3), with the same cycle counts, and the reset test finds no unknown output (gate_unknown_outputs = 0), so no register lacks the reset that it needs.

## Logic changes for timing

The first flow runs missed div_clk by 3.2 ns at the slow corner and ref_clk by 0.6 ns. The changes below, with the blocks kept apart in synthesis, met both.

The modulator's path from the last stage's carry through the cancellation network and the bound to p took about 5.5 ns. The cancellation network and the bound are now worked out for both values of the carry, which then selects one, and the terms that do not depend on the current carries are added a cycle ahead (`y_base`, `modulus_base`). The 16-bit accumulators alone still took about 4.5 ns, so each is split in two 8-bit halves with a registered carry between them. The upper halves work one cycle behind the lower ones on the upper half of the same input, which gives the carries, y, p and bound_hit of whole adders exactly, one div_clk cycle later. In the first cycle after reset the upper halves add zeros and p is n_int bounded. The Python model (`nundax/mash.py`) gives the same delay, and every test of `tests/test_mash.py` passes, the bit-for-bit comparison with the model among them. The seed must fit the lower half, which an elaboration check enforces.

The sequencer's 1% step comparisons of NDIV against N and against the band's N took most of the reference period. They are now written as one signed sum each side (100 NDIV ≤ 101 N + 100 and 99 N ≤ 100 NDIV + 100, the same test as 100 |NDIV − N| ≤ N + 100) and registered. A write in ACQUIRE, LOCKED or OPEN is acted on once NDIV, N and the band's N have not changed at the last edge, one or two reference cycles after it. Two writes in consecutive cycles act as the last one against the N before both, and a held write that arrives in the very cycle that the loop closes restarts band search. The `logic` bench's 17 cases and the reset test pass on the changed RTL (252 checks, 0 failures, `benches/logic.py --jobs 1`).

The two outcomes of the last stage's carry, the bounded program bits and y for a carry of 0 and of 1, are registered beside the carry itself, and the registered carry picks one after the flops. The upper adder's carry chain then ends at a flop. p, y and bound_hit keep their values cycle for cycle (`tests/test_mash.py` passes), and they now change through a multiplexer behind flops of the same edge, which the divider samples nanoseconds later.

The reset enters the reference domain through its own two-flop synchroniser, as it already did the divided domain, so rst_n can be released at any time. The `logic` bench's 17 cases and the reset test pass on this version (252 checks, 0 failures), and so does the gate-level check above.

The modulator's program bits now come one div_clk cycle later than before. The co-simulation test of a lost edge (`tests/test_cosim.py`) gates p0 over one whole pulse, and its gate moved by one division, from 135 to 146 ns to 143 to 154 ns, to hold a whole pulse again. The loop bench at tt ran again on the split modulator, before its multiplexer moved behind the flops (run L of the README): it locked, with a settling run 6.51% from the loop model (model_agreement) and its lock point 1.1 ps from that of run C. The CI run of this version (run D of the README) ran every row's bench on it: the loop locked at tt, slow and fast (model_agreement 6.51, 7.38 and 4.48%), and the model, noise and refspur figures are those of run C to the digits that the README gives. The presets bench was not run again.
