# ============================================================================
# constraint.sdc  munas_ctrl clocks and port budgets
# ============================================================================
current_design munas_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
set sar_period  40.0
set step_period 100.0

create_clock -name clk_sar  -period $sar_period  [get_ports clk_sar]
create_clock -name step_clk -period $step_period [get_ports step_clk]

# The two domains meet only through two-flop synchronisers and the
# asynchronous clear, so no path between them is timed.
set_clock_groups -asynchronous -group {clk_sar} -group {step_clk}

set_clock_uncertainty 0.25 [all_clocks]
set_clock_transition  0.15 [all_clocks]

# ----------------------------------------------------------------------------
# Inputs, each from a macro pin through a kit buffer
# ----------------------------------------------------------------------------
set sar_inputs [get_ports {rst_n start nsel[*] offset_mode offset_code[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay  [expr 0.2 * $sar_period] -clock clk_sar $sar_inputs

# The comparator is clocked in the low half of clk_sar and resolves within
# 10 ns, so its decision arrives 10 ns after the falling edge.
set_input_delay 10.0 -clock clk_sar -clock_fall [get_ports cmp]

# ----------------------------------------------------------------------------
# Outputs, each into a kit buffer or a switch driver
# ----------------------------------------------------------------------------
set_load 0.02 [all_outputs]

set sar_outputs [get_ports {code[*] done no_tone step_clr rst_int sample ci_en[*] cmp_clk}]
set_output_delay [expr 0.2 * $sar_period] -clock clk_sar $sar_outputs

# The CDAC needs 10 ns to settle before the comparator fires at mid-cycle,
# so the bits must reach its drivers within 10 ns of the rising edge.
set_output_delay 30.0 -clock clk_sar [get_ports {dac[*]}]

# The phase generator latches int_en on the same step_clk edge that
# changes it, so the minimum output delay is its hold time.
set_output_delay -max [expr 0.2 * $step_period] -clock step_clk [get_ports int_en]
set_output_delay -min 0.0 -clock step_clk [get_ports int_en]
