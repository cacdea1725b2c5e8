# Lane logic constraints

current_design lane_logic

# W clock, 312.5 MHz
create_clock -name wclk -period 3.2 [get_ports wclk]
set_clock_uncertainty 0.05 [get_clocks wclk]

# Propagate the clock once the tree exists (the flow reads this file again after the tree is built)
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks wclk]
}

# Derate cells and nets by 5% either way. The platform has no derate script, so the derate is
# set here and the flow carries it into the SDC of every step.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [get_ports {rst_n word[*] dc_sense bias_ready psel penable pwrite paddr[*] pwdata[*]}]
set code_outputs [get_ports {dac_code[*] sense_sign sense_mag[*] trim_sign[*] trim_mag[*]}]
set logic_outputs [get_ports {word64[*] word_valid prbs_lock cal_done cal_fail prdata[*] pready pslverr}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports wclk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $logic_outputs

# The code lines run across the lane to the DACs, so they carry more wire
set_load 0.040 $code_outputs

# Deserialiser word, 161 to 377 ps after W at this port with 3 fF on each bit, plus 20 ps of wire
set_input_delay -clock wclk -min 0.15 [get_ports {word[*]}]
set_input_delay -clock wclk -max 0.40 [get_ports {word[*]}]

# dc_sense leaves a comparator clocked by W through a set-reset latch
set_input_delay -clock wclk -min 0.15 [get_ports dc_sense]
set_input_delay -clock wclk -max 1.0 [get_ports dc_sense]

# APB host on W
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock wclk -min 0.10 $apb_inputs
set_input_delay -clock wclk -max 0.96 $apb_inputs

# bias_ready is asynchronous to W and enters through a two-flop synchroniser, so it has no
# timing relation to the clock
set_false_path -from [get_ports bias_ready]

# rst_n asserts asynchronously and reaches only the clears of reset_sync, whose release is
# retimed on W. The synchronised reset is timed (recovery and removal) on every other register.
set_false_path -from [get_ports rst_n]

# Code pins are static levels that the analog side never samples. A 0.5 ns output delay keeps
# their drivers sized for the longer wire and holds them to one cycle.
set_output_delay -clock wclk -min 0.0 $code_outputs
set_output_delay -clock wclk -max 0.5 $code_outputs

# Word, strobes, status and APB read data into logic on W
set_output_delay -clock wclk -min 0.0 $logic_outputs
set_output_delay -clock wclk -max 1.0 $logic_outputs
