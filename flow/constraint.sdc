# march_c: one 50 MHz clock shared with the ashen-duet macro

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5% on-chip variation, read back by run_flow.sh
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# start and rst_n come from other logic on clk
set_input_delay -clock clk -max 10.0 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0.2 [get_ports {start rst_n}]

# DOUT is valid 5.0 ns after the macro's clock edge and holds until about 1.0 ns after the next one
set_input_delay -clock clk -max 5.0 [get_ports {mem_dout[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {mem_dout[*]}]

# The macro captures RE, RA, WE, WA and WD in its own flip-flops behind a two-inverter clock buffer.
# We allow 1.5 ns of setup and ask for 0.5 ns of hold at its pins, which covers the flops' own
# window plus that buffer's delay with room for the wiring between the two blocks.
set memory_inputs [get_ports {mem_re mem_ra[*] mem_we mem_wa[*] mem_wd[*]}]
set_output_delay -clock clk -max 1.5 $memory_inputs
set_output_delay -clock clk -min -0.5 $memory_inputs

# status outputs go to other logic on clk
set status_outputs [get_ports {busy done fail}]
set_output_delay -clock clk -max 10.0 $status_outputs
set_output_delay -clock clk -min 0.0 $status_outputs

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
