# Timing constraints of the logic

set clk_period 8.0

# reference clock
create_clock -name clk -period $clk_period [get_ports clk_i]

# divider clock
# In lock div follows refd, which the DTC delays 0.9 to 2.5 ns behind the reference, so div is
# timed at both ends of that window: its edge at 0.9 ns and a 1.6 ns uncertainty against the
# reference where the later edge is the worse. Two clocks on the port would stop the tree builder.
set div_early 0.9
set div_late 2.5
create_clock -name div -period $clk_period -waveform [list $div_early [expr {$div_early + $clk_period / 2}]] [get_ports div_i]
set_clock_uncertainty -hold [expr {$div_late - $div_early}] -from [get_clocks clk] -to [get_clocks div]
set_clock_uncertainty -setup [expr {$div_late - $div_early}] -from [get_clocks div] -to [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# register port and reset
set sync_inputs [get_ports {rst_ni reg_we_i reg_addr_i* reg_wdata_i*}]
set_input_delay -max 2.0 -clock clk $sync_inputs
set_input_delay -min 0.3 -clock clk $sync_inputs

# detector flags
# early is launched on div through two flip-flops and a buffer of the detector, inwin through
# its four delay gates, a flip-flop and a NOR; the delays are the kit's slow maximum and fast
# minimum at the detector's own loads.
set_input_delay -max 0.8 -clock div [get_ports early_i]
set_input_delay -min 0.3 -clock div [get_ports early_i]
set_input_delay -max 2.5 -clock div [get_ports inwin_i]
set_input_delay -min 1.0 -clock div [get_ports inwin_i]

# outputs
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# The divider's cells read p late in the count, so p must settle within a quarter period of div.
set_output_delay -max [expr {$clk_period - 2.0}] -clock div [get_ports p_o*] -add_delay
set_output_delay -min 0.0 -clock div [get_ports p_o*] -add_delay

# divider restart
# restart stops the divider and falls while it is stopped, so first_q's asynchronous set is not
# timed against div, nor is p while first_q holds it on start_modulus_q, which moves only then.
set first_set [get_pins {u_sdm.first_q*/RESET_B}]
set_false_path -to $first_set
set_false_path -through $first_set -to [get_clocks div]
set_false_path -from [get_cells {u_sdm.start_modulus_q*}] -to [get_clocks div]

# div runs free of the reference when reset is released, and a modulus before lock is harmless
set_false_path -from [get_ports rst_ni] -to [get_clocks div]
