# tx_logic constraints

current_design tx_logic

# logic clock from lvl_down
set clk_period 3.2
create_clock -name ck312 -period $clk_period [get_ports ck312]
set_clock_uncertainty 0.05 [get_clocks ck312]

# 5% on every cell and net delay, so that repair works to the sign-off figures
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load at every port
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Kit flip-flop figures (sg13g2_dfrbp_1, at slow 1.08 V 125 C and fast 1.32 V -40 C):
# clock to Q up to 0.45 ns and at least 0.12 ns, setup at most 0.2 ns, hold at most 0.1 ns.
set clock_to_q_max 0.45
set clock_to_q_min 0.12
set partner_setup 0.3
set partner_hold 0.1

# word phase
# ck156 toggles on the ck312 rise and passes its own lvl_down, which took 200 to 330 ps over
# the corners. The bound takes all of that, plus the divider's step, as ck156's delay after the
# ck312 rise at the port, and none as the least. The logic samples it on the falling edge.
set_input_delay -clock ck312 -max 0.4 [get_ports ck156]
set_input_delay -clock ck312 -min 0.0 [get_ports ck156]

# word, register writes and back-channel messages from ck312 flip-flops
set launched_inputs [get_ports {word[*] reg_write reg_address[*] reg_write_data[*] message_valid message[*]}]
set_input_delay -clock ck312 -max $clock_to_q_max $launched_inputs
set_input_delay -clock ck312 -min $clock_to_q_min $launched_inputs

# lane register and status readers on the ck312 rise
set captured_outputs [get_ports {lane[*] reg_read_data[*] training done cannot_open clamp_refused}]
set_output_delay -clock ck312 -max $partner_setup $captured_outputs
set_output_delay -clock ck312 -min [expr {-$partner_hold}] $captured_outputs

# The tap DACs take their codes as static levels and no clock samples them. A code changes
# only on a register write or a trainer step, and the DAC current settles in its own time.
set_false_path -to [get_ports {tap_codes[*] tap_signs[*]}]

# The dividers hold every clock low while rst is high and start only after its release, so no
# ck312 edge lies near the release.
set_false_path -from [get_ports rst]
