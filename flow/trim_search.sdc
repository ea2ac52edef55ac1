# the tester's clock, 25 us
create_clock -name trim_clk -period 25000 [get_ports trim_clk]

# The strobe is the low phase of trim_clk gated by the search, so it rises on the falling edge of
# trim_clk. It is generated combinationally, so that its latency is not traced through the
# register that gates it.
create_generated_clock -name strobe -source [get_ports trim_clk] -combinational -invert \
  [get_ports strobe]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Each input enters through a 1x buffer at vdd_core, as in the column.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# The tester changes its pins only while trim_clk is low, within 10 us of the falling edge,
# so no rising edge meets a changing pin.
set tester_inputs [get_ports {trim_start reset_n code_select code_in[*]}]
set_input_delay -clock trim_clk -clock_fall -max 10000 $tester_inputs
set_input_delay -clock trim_clk -clock_fall -min 0 $tester_inputs

# The decision comes back through the strobe's level shifter (up to 100 ns) and the comparator
# (about 10 ns), and its latch holds it until the next strobe.
set_input_delay -clock strobe -max 110 [get_ports decision]
set_input_delay -clock strobe -min 0 [get_ports decision]

# Each output drives a level shifter's input (an hv NMOS gate 8 um by 0.6 um and an inverter)
# and its wire, rounded up.
set_load 0.05 [all_outputs]

# The DAC and trim path must let test_sense settle for eight time constants of 1.33 us after
# the level shifter (up to 100 ns) before the strobe, and hold until the comparator has
# resolved.
set analog_outputs [get_ports {code[*] trim_mode check_high}]
set_output_delay -clock strobe -max 10740 $analog_outputs
set_output_delay -clock strobe -min -110 $analog_outputs

# The tester reads trim_error through a level shifter at the next rising edge.
set_output_delay -clock trim_clk -max 100 [get_ports trim_error]
set_output_delay -clock trim_clk -min 0 [get_ports trim_error]

# With code_select high the strobe is held off, and the tester changes code_select only outside
# a search, so the stored code and the select never meet a strobe.
set_false_path -from [get_ports {code_select code_in[*]}] -to $analog_outputs
