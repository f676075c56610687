# ==========================================================================================
# constraint.sdc    Timing constraints of the test-mode counter
# ==========================================================================================
current_design tm_counter

# ---- clocks ------------------------------------------------------------------------------
# CKDIV at 700 MHz, above the fastest code at the fastest corner; the tester's 50 MHz reference
create_clock -name CKDIV   -period 1.4286 [get_ports CKDIV]
create_clock -name REF_CLK -period 20.0   [get_ports REF_CLK]
set_clock_uncertainty 0.05 [all_clocks]
# CKDIV's edge from the macro's driver into its 15 fF pin, slowest corner
set_input_transition 0.30 [get_ports CKDIV]
set_input_transition 0.20 [get_ports {REF_CLK TM RST_N}]

# ---- derates -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- asynchronous inputs -----------------------------------------------------------------
# TM and RST_N come from the tester at any time and reset both domains through their own
# synchronisers: bounded, no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {TM RST_N}]
set_false_path -hold -from [get_ports {TM RST_N}]

# ---- crossings ---------------------------------------------------------------------------
# The window (REF to CKDIV) and RDY and ACK (CKDIV to REF) enter two-flop synchronisers: each
# path within one CKDIV period, no hold check.
set_max_delay 1.4 -ignore_clock_latency -from [get_clocks REF_CLK] -to [get_clocks CKDIV]
set_false_path -hold -from [get_clocks REF_CLK] -to [get_clocks CKDIV]
set_max_delay 1.4 -ignore_clock_latency -from [get_clocks CKDIV] -to [get_clocks REF_CLK]
set_false_path -hold -from [get_clocks CKDIV] -to [get_clocks REF_CLK]
# The count is quasi-static: frozen by ACK at least two REF cycles before COUNT loads it, so
# one REF period bounds its path.
set_max_delay 20.0 -ignore_clock_latency -from [get_cells {ck_count_* ck_over*}] -to [get_cells {COUNT*}]

# ---- outputs -----------------------------------------------------------------------------
# COUNT and DONE are read by the tester in REF_CLK's domain
set_load 0.010 [all_outputs]
set_output_delay 4.0 -clock REF_CLK [all_outputs]
