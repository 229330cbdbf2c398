current_design chasp_ctrl

# reference clock
create_clock -name ref -period 2.0 [get_ports ref_clk]
set_clock_uncertainty 0.05 [get_clocks ref]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins driven by a gate of the receiver
set_drive 0.25 [all_inputs]
set_input_transition 0.03 [all_inputs]

# EN and RANGE change at any time and each enters through a synchroniser, so they carry no hold check,
# only a bound of one REF period on their delay to the flops. The input delay gives them a start
# point, and the bound replaces both setup and recovery.
set_input_delay 0 -clock ref [get_ports {en range_sel}]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {en range_sel}]
set_false_path -hold -from [get_ports {en range_sel}]

# analog loads, about 2 fF per um of gate width and 15 fF of wire
set_load 0.075 [get_ports bias_en]
set_load 0.040 [get_ports range_out]
set_load 0.020 [get_ports pfd_en]

# The outputs drive the analog blocks directly, which see REF at its pin and capture nothing. RANGE_OUT
# leaves at the falling REF edge and must reach the range switches before the next rising edge starts a
# pump pulse, which an output delay of 0 against REF at the pin gives, clock tree included. PFD_EN and
# BIAS_EN change once after EN rises, and are held to the same edge as a bound.
set_output_delay 0 -clock ref [all_outputs]
