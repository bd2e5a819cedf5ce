# Nundax logic constraints

current_design nundax_logic

# clocks
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]

# Band search keeps the modulator running with vctrl held at v_mid, so div_clk is constrained
# at 16 over 1.1 times the ring's fastest band there, not at the 150 MHz it has in lock. Band 63
# runs at 5.918 GHz at v_mid at the fast corner (ring bench, extracted ring), which gives 2.46 ns,
# and the clock keeps the 2.4 ns that the ring before its widened bank switches needed.
create_clock -name div_clk -period 2.4 [get_ports div_clk]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The N word and dither enable cross into div_clk through a toggle handshake whose data is
# held while the toggle passes two flops, and the Gray count of div_clk edges and the reset
# cross through two-flop synchronisers, so the two clocks are asynchronous.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load at the ports
set inputs [get_ports {rst_n cfg_addr* cfg_wdata* cfg_we vctrl_low vctrl_high}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# register interface and analog controls on ref_clk
set reference_inputs [get_ports {rst_n cfg_addr* cfg_wdata* cfg_we}]
set reference_outputs [get_ports {cfg_rdata* band* pump* cp_en preset* lock}]
set_input_delay -clock ref_clk -max 2.0 $reference_inputs
set_input_delay -clock ref_clk -min 0.2 $reference_inputs
set_output_delay -clock ref_clk -max 2.0 $reference_outputs
set_output_delay -clock ref_clk -min 0.0 $reference_outputs

# program bits to the divider on div_clk
set_output_delay -clock div_clk -max 0.5 [get_ports {p[*]}]
set_output_delay -clock div_clk -min 0.0 [get_ports {p[*]}]

# The window comparators switch at any time and enter through two-flop synchronisers, so
# only their setup is bounded, at half a reference period.
set comparators [get_ports {vctrl_low vctrl_high}]
set_max_delay 4.0 -from $comparators
set_false_path -hold -from $comparators
