# PRBS7 checker at 400 MHz

source /opt/signoff/sdc.tcl

create_clock -name clk -period 2.5 [get_ports clk]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]

# On-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Port budgets, from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# data is the receiver's output and drives only data_in, the checker's first
# flip-flop. OUT moves 0.95 to 1.39 ns after each input bit starts over the
# corners, with up to 87 ps of duty-cycle distortion, so clk can be placed for
# every edge to fall inside this 0.65 ns window.
set_input_delay {*}$outside -max 0.8 [get_ports data]
set_input_delay {*}$outside -min 0.15 [get_ports data]

# hold is launched by a clk register next to the checker, whose clock to Q is
# up to 0.66 ns at ss_n40C_1v60 and 0.17 ns at ff_n40C_1v95, plus a short
# wire. It drives only take, the checker's own flip-flop for it.
set_input_delay {*}$outside -max 0.8 [get_ports hold]
set_input_delay {*}$outside -min 0.15 [get_ports hold]

# rst_n has no phase relation to clk, so it gets a nominal zero arrival and
# the bound below instead of a budget.
set_input_delay {*}$outside 0.0 [get_ports rst_n]

# rst_n only clears the reset synchroniser, which releases the rest of the
# checker on clk. Its recovery is bounded to one period and its removal is not
# checked.
set_max_delay 2.5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# locked and errors are captured by clk registers next to the checker, which
# need about 0.35 ns of setup at ss_n40C_1v60 and no hold time, plus a short
# wire.
set_output_delay {*}$outside -max 0.5 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
