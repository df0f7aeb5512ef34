# lemclk_ctrl constraints for the ORFS flow on asap7 (ps, fF)
current_design lemclk_ctrl

# clocks
create_clock -name REF -period 4000 [get_ports clk_ref]
create_clock -name DIV_OUT -period 4000 [get_ports div_out]

# DIV_OUT clocks only the two Gray counters, one on each edge, and their counts reach REF
# through two-flop synchronisers, as JS does, so the two clocks are never timed against each other.
set_clock_groups -name ref_div_async -asynchronous -group REF -group DIV_OUT

# After the tree is built the flow sources this file again, and the clocks must stay propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# register bus
# The bus master launches from a REF flop and takes REG_RDATA, which is combinational from
# REG_ADDR, on the next edge, so each side keeps a quarter of the period for its own wiring.
set_input_delay 1000 -clock REF [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_output_delay 1000 -clock REF [get_ports {reg_rdata[*]}]

# reset
# rst_n is released by a reset synchroniser on REF next to the block.
set_input_delay 500 -clock REF [get_ports rst_n]

# analog inputs
# JS and SAMP_Q change without regard to REF and land on synchronisers, so their delay only
# keeps the wire to the first stage short.
set_input_delay 200 -clock REF [get_ports {js[*] samp_q}]

# analog outputs
# Every code leaves through its own flop and drives level inputs of the ring, pump and sampler
# that settle within the next cycle, so a short budget covers the wire to the analog edge.
set_output_delay 500 -clock REF [get_ports {band[*] trim[*] ofs[*] icp[*] mode[*]}]
set_output_delay 500 -clock REF [get_ports {start track_en inj_en rstb lock}]

# derate
# Both library corners are used as they are, so 5 % on every cell and net covers on-chip variation.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
