# Nundax logic in the stock OpenROAD flow

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_FOLDER)/..)

export DESIGN_NAME = nundax_logic
export DESIGN_NICKNAME = nundax_logic
export PLATFORM = ihp-sg13g2

# design
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_FOLDER)/nundax_logic.sdc

# corners, repaired together
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

# synthesis maps against the slow corner and the divided clock, the faster of the two
export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 2400

# Keep the logic's blocks apart in synthesis. abc then maps the modulator and the edge
# counter against their own short paths, not the reference domain's long ones, which
# would leave their adders as slow ripple chains. The gate-level check reads the blocks'
# ports.
export SYNTH_KEEP_MODULES = nundax_registers$$nundax_logic.registers \
    nundax_sequencer$$nundax_logic.sequencer \
    nundax_lock_detect$$nundax_logic.lock_detect \
    nundax_edge_counter$$nundax_logic.edge_counter \
    nundax_handshake$$nundax_logic.word_handshake \
    nundax_mash$$nundax_logic.mash

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree in our own step, which sources the SDC again once the
# tree is built. The flow has dropped SDC_FILE by then, so the path goes under another name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)

# tracks on the cells' grid, and a global routing layer adjustment of 0.3
export MAKE_TRACKS = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# worst slacks at each corner for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_FOLDER)/corner_slacks.tcl

# Detailed routing takes most of the flow's time, and four threads shorten the bench's place in
# the sign-off run.
export NUM_CORES = 4
export OR_SEED = 7
