# Test-mode sequencer of the hinread macro, 50 MHz test clock
current_design hinread_screen

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set system_inputs [get_ports {start code[*] col[*]}]
set macro_inputs [get_ports {m_q[*]}]
set macro_outputs [get_ports {m_en m_we m_a[*] m_d[*] m_ref[*]}]
set system_outputs [get_ports {busy done lo[*] hi[*] none gap}]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Port budgets count from the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The macro's read data is valid 6 ns after CLK rises and is sampled a whole period later
set_input_delay {*}$outside -max 6.0 $macro_inputs
set_input_delay {*}$outside -min 0.0 $macro_inputs

# Inputs from the system
set_input_delay {*}$outside -max 5.0 $system_inputs
set_input_delay {*}$outside -min 0.0 $system_inputs

# Commands leave on the falling edge and the macro captures on the next rising one. The budget
# gives the macro 5 ns of setup and 5 ns of hold around that edge, half a period in all.
set_output_delay {*}$outside -max 5.0 $macro_outputs
set_output_delay {*}$outside -min -5.0 $macro_outputs

# Results to the system
set_output_delay {*}$outside -max 5.0 $system_outputs
set_output_delay {*}$outside -min 0.0 $system_outputs

# rst_n is asynchronous, so its release keeps a bound of half a period
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
# Removal and hold of the asynchronous reset are not timed
set_false_path -hold -from [get_ports rst_n]
