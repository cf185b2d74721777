# Encoder constraints

current_design encoder

# Latch delays in ns
# The window from lat's rising edge to a t bit's change. The converter's rows
# latch_delay_min and latch_delay_max hold every corner inside it.
set latch_delay_min 0.15
set latch_delay_max 1.25

# Clock
create_clock -name enc_clk -period 5.0 [get_ports clk]

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {t[*] rst_n}]
set_load 0.01 [get_ports {d[*]}]

# Comparator bits
# The latches fire on CLK's rising edge, which is enc_clk's falling edge at
# the clk port, so t[15:1] is launched from that edge.
set_input_delay -clock enc_clk -clock_fall -min $latch_delay_min [get_ports {t[*]}]
set_input_delay -clock enc_clk -clock_fall -max $latch_delay_max [get_ports {t[*]}]

# Asynchronous reset
# rst_n has no relation to enc_clk and reaches only the reset synchronizer,
# whose second stage absorbs a release at any time. Its path is bounded to
# one period and has no removal check. The synchronizer's output is timed
# against enc_clk, with recovery and removal at every other register.
set_input_delay -clock enc_clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 5.0
set_false_path -hold -from [get_ports rst_n]

# Output code
# The converter reads D 2.5 ns after enc_clk's rising edge.
set_output_delay -clock enc_clk 2.5 [get_ports {d[*]}]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
