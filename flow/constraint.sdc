# nco constraints, read by the flow and by the corner timing

set clk_period 1.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# code7 (the sign) goes to the decode inputs of all eight drivers, and each magnitude line to
# one driver's decode; each also has its route along the row. We take 20 fF on every code line
# as an estimate until the top level is drawn; code7's load, larger than the others', has not
# been measured here.
set_load 0.02 [get_ports {code[*]}]

# Input budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# fcw and rst_n come from registers on the same clock. The delays are the clock-to-output
# of sg13g2_dfrbp_1 at slow and at fast with a little wire. rst_n is released like a
# synchronous input and fcw changes only between runs, so both are timed as plain data.
set inputs [get_ports {fcw[*] rst_n}]
set_input_delay {*}$outside -max 0.35 $inputs
set_input_delay {*}$outside -min 0.12 $inputs

# Output budgets
# The drivers retime code on the next rising edge of clk_nco, the net that also reaches our
# clock pin, so their flops see the edge with none of our tree's latency. The outputs are
# therefore timed against the clock at the port, with no reference pin, while the launch
# keeps our propagated tree. At the slow corner this budget is not met, because the launch
# waits for our tree, about 0.55 ns, and the flop's 0.3 ns clock-to-output.
set outputs [get_ports {code[*]}]

# 60 ps setup and 20 ps hold are our estimates for the drivers' retiming flop, a transistor
# level flop in cells/driver.sp and not a library cell.
set_output_delay -clock clk -max 0.06 $outputs
set_output_delay -clock clk -min -0.02 $outputs
