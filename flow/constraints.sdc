# pavdrive_logic, in ps and fF
current_design pavdrive_logic
source /opt/signoff/sdc.tcl

# clocks
# The period stays a literal number because the flow hands it to synthesis as text.
create_clock -name clk_ser -period 500 [get_ports clk_ser]

# The word clock is created on the gate after the divider flop, not on the flop, because the
# tree builder crashes on a clock that starts at a register output.
proc word_clock_gate {} {
  set divider [get_cells {divider.clk_word$_DFF_PN0_}]
  set divider_name [get_full_name $divider]
  set output [get_pins -of_objects $divider -filter "direction == output"]
  foreach pin [get_pins -of_objects [get_nets -of_objects $output] -filter "direction == input"] {
    set cell [get_cells -of_objects $pin]
    if {[get_full_name $cell] ne $divider_name} {
      return [get_pins -of_objects $cell -filter "direction == output"]
    }
  }
  error "no gate after the word clock divider"
}
create_generated_clock -name clk_word -source [get_ports clk_ser] -divide_by 2 [word_clock_gate]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set data_inputs [get_ports {reg_addr* reg_wdata* reg_we tx_word*}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# ports against the clock as it reaches the registers
set word_outside [at_mean_arrival clk_word]
set ser_outside [at_mean_arrival clk_ser]
set word_outputs [get_ports {reg_rdata* bias_code* mod_code* post_code* dcc_i* dcc_q* tx_idle det_clk
  det_swap ready fault_timeout}]
set_input_delay {*}$word_outside -max 400 $data_inputs
set_input_delay {*}$word_outside -min 100 $data_inputs
set_output_delay {*}$word_outside -max 400 $word_outputs
set_output_delay {*}$word_outside -min 0 $word_outputs

# The 8:4 retimer takes each byte on the falling edge of clk_ser, half a period after the launch.
set_output_delay {*}$ser_outside -clock_fall -max 50 [get_ports ser_data*]
set_output_delay {*}$ser_outside -clock_fall -min 0 [get_ports ser_data*]

# clk_ser duty
# The retimer's clock may be 45/55, which moves its falling edge 25 ps either way from half a
# period, so every path from a rising to a falling edge of clk_ser keeps 25 ps for setup and hold.
set_clock_uncertainty -rise_from [get_clocks clk_ser] -fall_to [get_clocks clk_ser] -setup 25
set_clock_uncertainty -rise_from [get_clocks clk_ser] -fall_to [get_clocks clk_ser] -hold 25

# word to serial crossing
# The 16:8 stage loads the word only on the clk_ser edge with word_high low, which is the edge
# that launches the next word, two clk_ser periods after the word register changed.
set_multicycle_path -setup 2 -end -from [get_clocks clk_word] -to [get_cells {stage.*}]
set_multicycle_path -hold 1 -end -from [get_clocks clk_word] -to [get_cells {stage.*}]

# word clock reset
# rst_ser_n also holds the divider, so the word clock is stopped whenever the word clock's reset
# synchroniser leaves reset, and it restarts one clk_ser period later.
set_false_path -from [get_clocks clk_ser] -to [get_cells {word_reset.*}]

# asynchronous inputs
# rst_n is released through the two-flop reset synchroniser on clk_ser, and det_i and det_q
# through the two-flop synchroniser on clk_word, so each keeps only a bound of one period.
set_max_delay 500 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_max_delay 1000 -ignore_clock_latency -from [get_ports {det_i det_q}]
set_false_path -hold -from [get_ports {det_i det_q}]
