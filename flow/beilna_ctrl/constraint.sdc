# ---------------------------------------------------------------------------
# constraint.sdc  Timing constraints of beilna_ctrl
# ---------------------------------------------------------------------------

current_design beilna_ctrl

# ===========================================================================
# Clock
# ===========================================================================

set clk_period 16.276
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# ===========================================================================
# Ports
# ===========================================================================

set async_inputs [get_ports {GAIN_HI EN RST_N}]
set analog_outputs [get_ports {GAIN_Q EN_Q}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK GAIN_HI EN RST_N}]
set_load 0.01 $analog_outputs

# GAIN_HI, EN and RST_N are asynchronous to CLK and each reaches only the
# first stage of a synchroniser, so no setup or hold relation to CLK exists.
# A delay bound without hold keeps their wires short and their reset arc
# timed.
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# gain_drv and the power-down switch are unclocked analog loads, so GAIN_Q
# and EN_Q get the same kind of bound from their registers instead of an
# output delay.
set_max_delay 2.0 -ignore_clock_latency -to $analog_outputs
set_false_path -hold -to $analog_outputs

# ===========================================================================
# Derate
# ===========================================================================

set_timing_derate -early 0.95
set_timing_derate -late 1.05
