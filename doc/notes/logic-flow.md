# Logic through the OpenROAD flow

The start-up logic and the modulator (`rtl/*.sv`, top `nundax_logic`) are placed and routed by the stock OpenROAD flow scripts on ihp-sg13g2 with the sg13g2_stdcell cells. `flow/run.sh FOLDER` runs the flow's Makefile with `flow/config.mk` and writes every result under FOLDER (`build/flow` by default), never inside the flow's own tree. The `flow` bench (`benches/flow.py`) runs the script in its own run folder, reads the flow's reports, and then runs the logic testbenches on the synthesised netlist. You start it with `make flow`, which runs `signoff sim signoff/nundax.toml flow --corner tt --out build/flow-run`.

![Placed and routed logic](../plots/logic_layout.png)

The picture is drawn by `layout/logic_plot.py` from the flow's `6_final.gds` (Metal1 to TopMetal1), and `make logic-plot` runs the flow in `build/flow` and draws it again. The committed picture comes from a run of `flow/run.sh` on this version.

## Constraints

The constraints are in `flow/nundax_logic.sdc`.

| item | value | reason |
|---|---|---|
| ref_clk | 8.0 ns | 125 MHz reference |
| div_clk | 2.5 ns | band search keeps the modulator running, so the divided clock reaches 1.1 times the ring's top over 16 |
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
| LIB_FILES, ABC_CLOCK_PERIOD_IN_PS | slow corner Liberty, 2500 | synthesis maps against the slow corner and the faster clock |
| CORNERS | slow fast | the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty files, repaired together |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns, 0.1 ns | |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.6 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the Liberty fanout limit of 8 binds the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | repair after the SDC is read with the built tree (the flow drops SDC_FILE by then, so the path is passed as LOGIC_SDC) |
| MAKE_TRACKS | `flow/make_tracks.tcl` | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells break rule M1.b |
| POST_FINAL_REPORT_TCL | `flow/corner_slacks.tcl` | writes the worst setup and hold slack at each corner after the final extraction (`6_corner_slacks.txt`) |
| NUM_CORES, OR_SEED | 1, 7 | |

The script unsets TMPDIR, so that the system's short default temporary folder is used, and sets TERM to xterm where it is unset or dumb, because Yosys's abc hangs on a long temporary folder or a dumb terminal.

## Results

The figures come from the `flow` bench at this version (`signoff sim signoff/nundax.toml flow --corner tt`, one core), after the final extraction.

| figure | slow | fast |
|---|---|---|
| worst setup slack | +0.160 ns | +1.469 ns |
| worst hold slack | +0.260 ns | +0.094 ns |

| figure | value |
|---|---|
| violations after detailed routing | 0 (2702, 1089, 1011, 43 and 0 after the five router iterations) |
| cells without fill | 7706, 509 of them registers |
| cell area | 101,967 µm² of a 269,979 µm² die (43.9% of the core) |
| synthesised netlist | 7395 cells, 94,677 µm² |
| flow time, one core | 1596 s wall and CPU (flow_wall_seconds, flow_cpu_seconds), of which global routing takes about 3 minutes and detailed routing 21 |

The whole bench took 27.5 minutes on one core, which is long for a bench that CI runs. Detailed routing takes most of it, and its first three iterations leave about a thousand Metal2 spacing faults and shorts each although global routing fills Metal2 to 29% only, so the track and pin-access settings are the first place to look for a shorter run.

## Gate-level check

After the flow the bench compiles the logic testbench (`tests/logic/logic_tb.sv` with the block models of the `logic` bench) and the reset test (`tests/logic/reset_tb.sv`) against the flow's `1_2_yosys.v` and the kit's cell models in Icarus, with no delays, and runs the cases lock_22p4 and lock_25p6 and the reset test. It reuses the compile, run and parse functions of `benches/logic.py` and prints gate_failures and gate_cases. The row gate_level_failures holds the failures at 0.

The testbenches read some registers inside the logic (the state, N in use, the divided-domain word and a few more). The bench renames the netlist's top module and puts a `nundax_logic` around it that gives each of those signals from its block's port, or from its register's flops where the block has no such port. A register that resets to 1 is kept inverted in a flop that resets to 0, so those bits are inverted back. Three signals that only the testbench's trace prints are merged away by synthesis and are left unknown. The testbenches' internal names are checked against the bench's list, so a new one stops the bench with a message.

Both cases and the reset test pass on the netlist as they do on the RTL (71 checks, 0 failures, gate_cases = 3), with the same cycle counts, and the reset test finds no unknown output (gate_unknown_outputs = 0), so no register lacks the reset that it needs.

## Logic changes for timing

The first flow runs missed div_clk by 3.2 ns at the slow corner and ref_clk by 0.6 ns. The changes below, with the blocks kept apart in synthesis, met both.

The modulator's path from the last stage's carry through the cancellation network and the bound to p took about 5.5 ns. The cancellation network and the bound are now worked out for both values of the carry, which then selects one, and the terms that do not depend on the current carries are added a cycle ahead (`y_base`, `modulus_base`). The 16-bit accumulators alone still took about 4.5 ns, so each is split in two 8-bit halves with a registered carry between them. The upper halves work one cycle behind the lower ones on the upper half of the same input, which gives the carries, y, p and bound_hit of whole adders exactly, one div_clk cycle later. In the first cycle after reset the upper halves add zeros and p is n_int bounded. The Python model (`nundax/mash.py`) gives the same delay, and every test of `tests/test_mash.py` passes, the bit-for-bit comparison with the model among them. The seed must fit the lower half, which an elaboration check enforces.

The sequencer's 1% step comparisons of NDIV against N and against the band's N took most of the reference period. They are now written as one signed sum each side (100 NDIV ≤ 101 N + 100 and 99 N ≤ 100 NDIV + 100, the same test as 100 |NDIV − N| ≤ N + 100) and registered. A write in ACQUIRE, LOCKED or OPEN is acted on once NDIV, N and the band's N have not changed at the last edge, one or two reference cycles after it. Two writes in consecutive cycles act as the last one against the N before both, and a held write that arrives in the very cycle that the loop closes restarts band search. The `logic` bench's 17 cases and the reset test pass on the changed RTL (252 checks, 0 failures, `benches/logic.py --jobs 1`).

The modulator's program bits now come one div_clk cycle later than before. The loop, model, noise, refspur and presets benches, whose figures in the README were made with the earlier modulator, have not been run again on this version.
