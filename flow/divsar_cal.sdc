# divsar_cal at 40 MHz

current_design divsar_cal

create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# core decisions: latches open when CLK falls and settle 1 ns before it rises again
set core_outputs [get_ports {d[*] dref done refdone}]
set_input_delay -clock clk -max 24.0 $core_outputs
set_input_delay -clock clk -min 6.25 $core_outputs

# system inputs, reset included
set system_inputs [get_ports {rst_n cal_en zero_req}]
set_input_delay -clock clk -max 5.0 $system_inputs
set_input_delay -clock clk -min 0.0 $system_inputs

# every output must settle inside the track phase
set_output_delay -clock clk -max 18.75 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
