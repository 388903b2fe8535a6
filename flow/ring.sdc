# Pad ring example constraints

current_design haclamp_ring

# Define the core clock at the clock pad
create_clock -name core_clock -period 20.0 [get_ports clk_pad]
