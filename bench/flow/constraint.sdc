current_design zintap_logic

# CLOCKS
create_clock -name ckr -period 20 [get_ports clk]
# The band search's edge counter runs on fb, up to 145 MHz (ff, band 15, fine 63, N = 10).
create_clock -name fb -period 6.5 [get_ports fb]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RETIMED DETECTOR OUTPUTS
# Clock-to-output of the retiming flops in the TDC and the BB-PFD after ckr at the blocks' pins,
# each into a kit buffer and 3 fF of wire, from CORNER=ff and CORNER=ss bash bench/flow/clock_to_q.sh
# (schematic): least at ff, greatest at ss. They count from ckr at the port, not from the tree,
# so that the tree's latency shows as hold slack on these paths and is padded.
set tdc_min 0.119
set tdc_max 0.284
set tdc_slew_min 0.037
set tdc_slew_max 0.063
set pfd_min 0.167
set pfd_max 0.376
set pfd_slew_min 0.031
set pfd_slew_max 0.105

set tdc_outputs [get_ports {q[*]}]
set pfd_outputs [get_ports {up dn lead}]
set_input_delay -clock ckr -min $tdc_min $tdc_outputs
set_input_delay -clock ckr -max $tdc_max $tdc_outputs
set_input_transition -min $tdc_slew_min $tdc_outputs
set_input_transition -max $tdc_slew_max $tdc_outputs
set_input_delay -clock ckr -min $pfd_min $pfd_outputs
set_input_delay -clock ckr -max $pfd_max $pfd_outputs
set_input_transition -min $pfd_slew_min $pfd_outputs
set_input_transition -max $pfd_slew_max $pfd_outputs

# REGISTER BUS
# The host is a register on ckr beside the IP, so its clock-to-output and wire take about 3 ns
# at ss, and the read data must reach its flop about 3 ns before the next edge. That leaves
# 14 ns for the read multiplexer.
set bus_inputs [get_ports {bus_we bus_addr[*] bus_wdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $bus_inputs
set_input_delay -clock ckr -min 0 $bus_inputs
set_input_delay -clock ckr -max 3 $bus_inputs
set_output_delay -clock ckr -min 0 [get_ports {bus_rdata[*] lock state[*]}]
set_output_delay -clock ckr -max 3 [get_ports {bus_rdata[*] lock state[*]}]

# RESET
# rst_n asserts asynchronously and is released through the two-flop synchroniser.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_input_delay -clock ckr 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# BLOCK CONTROLS
# Codes, ratio and enables change on ckr, half a reference period before the next reference
# edge, and must settle within the first half of that.
set block_controls [get_ports {band[*] fine[*] trk[*] div_p[*] bias_en dco_en out_en}]
set_output_delay -clock ckr -min 0 $block_controls
set_output_delay -clock ckr -max 15 $block_controls
# The restart flop takes div_rst on the reference's rising edge, which is ckr's falling edge.
set_output_delay -clock ckr -clock_fall -min 0 [get_ports div_rst]
set_output_delay -clock ckr -clock_fall -max 0.5 [get_ports div_rst]
set_load 0.01 [all_outputs]

# EDGE COUNTER CROSSINGS
# The counter is cleared and read on ckr only while the divider is held in restart, so fb is
# quiet for at least one reference period around each crossing. One period bounds each path.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ckr] 20
set_false_path -hold -from [get_clocks fb] -to [get_clocks ckr]
set_max_delay -ignore_clock_latency -from [get_clocks ckr] -to [get_clocks fb] 6.5
set_false_path -hold -from [get_clocks ckr] -to [get_clocks fb]
