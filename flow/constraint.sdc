# DWA encoder timing

current_design dwa_encoder

# CKE on the encoder's clk, 2.8224 MHz
set period 354.308
set half [expr {$period / 2}]
create_clock -name clk -period $period [get_ports clk]

# Derate 5% for on-chip variation, and for the 30 mV of supply that the fast library misses
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# THERM and the test pins change at CLK falling, half a period before CKE rises. CKE lags
# CLK by a few ns, which is small against the half period. RST_N is released while CLK is
# low, and the same delay times its recovery and removal.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -min $half $inputs
set_input_delay -clock clk -max $half $inputs

# The benches drive the encoder's inputs with 1 ns edges
set_input_transition 1.0 $inputs

# SEL must settle before the charge phase, half a period after CKE rises. The drivers
# ignore it until then, so it may change right after the edge.
set_output_delay -clock clk -max $half [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Gates of one element driver, about 12 fF, and a short wire
set_load 0.02 [all_outputs]
