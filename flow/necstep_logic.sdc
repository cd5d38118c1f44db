current_design necstep_logic

# least margins of benches/capture.sp over the five corners, from the capture runs of the sign-off
# of 186828b on the extracted core (trim code 16, LSB code 8). Setup is from ss_hot and hold
# from ff_cold.
set setup_margin -0.904
set hold_margin 0.354

set period 10.0
create_clock -name clk -period $period -waveform [list 0 [expr $period / 2]] [get_ports clk]
set_input_transition 0.05 [get_ports clk]

set analog [get_ports {therm[*] over_pos over_neg}]
set registers_in [get_ports {rst_n trim_start trim_load trim_value[*]}]
set registers_out [all_outputs]

# thermometer and flags
# The flops settle after the rising edge and are cleared by the reset phase, which the falling
# edge starts. The hold side is written against the falling edge (5 ns + hold margin after the
# rising edge), because a delay on the rising edge would be held against the falling edge a
# cycle earlier.
set_input_delay -clock clk -max [expr $period / 2 - $setup_margin] $analog
set_input_delay -clock clk -clock_fall -min $hold_margin -add_delay $analog
set_input_transition 0.1 $analog

# chip registers
set_input_delay -clock clk -max 2.0 $registers_in
set_input_delay -clock clk -min 0.2 $registers_in
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $registers_in
set_output_delay -clock clk -max 2.0 $registers_out
set_output_delay -clock clk -min 0.0 $registers_out
set_load 0.010 $registers_out

set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
