current_design khor_seq

set period 5.0
create_clock -name clk -period $period [get_ports clk]

# en clears every flop asynchronously, and its release lands anywhere in the clock cycle, so it gets no hold
# check. Its release must still reach every flop within one period, or the first flops could start a cycle
# ahead of the rest, so it keeps a bound that ignores the clock tree.
set_input_delay 0 -clock clk [get_ports en]
set_max_delay -ignore_clock_latency $period -from [get_ports en]
set_false_path -hold -from [get_ports en]

# outputs drive static analog controls, with no clocked receiver
set_output_delay 0 -clock clk [all_outputs]
