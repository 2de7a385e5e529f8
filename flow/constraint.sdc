# Sinpa logic constraints

# clk drives the analog front end only, so it is a virtual clock here
create_clock -name clk -period 100 -waveform {0 50}
create_clock -name clkq -period 100 -waveform {25 75} [get_ports clkq]

# 5% derate, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Stage 1 comparators latch as ph2e falls, just after clk rises, and stage 2 comparators as ph1e falls,
# just after clk falls. The back-end code changes early in ph1. The 10 ns and 15 ns bounds cover the
# clock generator, comparator and back-end delays at the slow corner.
set_input_delay -clock clk -max 10 [get_ports {hi1 lo1}]
set_input_delay -clock clk -min 0 [get_ports {hi1 lo1}]
set_input_delay -clock clk -clock_fall -max 10 [get_ports {hi2 lo2}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {hi2 lo2}]
set_input_delay -clock clk -max 15 [get_ports {dbe[*]}]
set_input_delay -clock clk -min 0 [get_ports {dbe[*]}]

# The reset is asynchronous and its release passes two synchronising registers, so it keeps only a bound
# on its assertion and no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The sub-ADC encoders take force1 as lat1 rises, after clk rises, and force2 as lat2 rises, after clk
# falls. Their latch clock comes 0 to 10 ns after the edge, and 1 ns covers the encoder's setup.
set_output_delay -clock clk -max 1 [get_ports {force1 f1p f1m}]
set_output_delay -clock clk -min -10 [get_ports {force1 f1p f1m}]
set_output_delay -clock clk -clock_fall -max 1 [get_ports {force2 f2p f2m}]
set_output_delay -clock clk -clock_fall -min -10 [get_ports {force2 f2p f2m}]

# cal_level moves the bench input, which must settle 10 ns before stage 1 samples as clk rises
set_output_delay -clock clk -max 10 [get_ports cal_level]
set_output_delay -clock clk -min 0 [get_ports cal_level]

# the words are read on the next rising edge of clkq
set_output_delay -clock clkq -max 10 [get_ports {cal_done dout[*] w1[*] w2[*]}]
set_output_delay -clock clkq -min 0 [get_ports {cal_done dout[*] w1[*] w2[*]}]
