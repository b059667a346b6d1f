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

# port groups
# Every port outside these lists is a register or status port on the ck312 rise, so a new
# status output or register input is timed without an edit here.
set clock_ports {ck312 ck156}
set reset_ports {rst}
set lane_ports {lane[*]}
set static_ports {tap_codes[*] tap_signs[*]}

proc ports_except {ports patterns} {
  set listed {}
  foreach port [get_ports $patterns] {
    dict set listed [get_full_name $port] 1
  }
  set kept {}
  foreach port $ports {
    if {![dict exists $listed [get_full_name $port]]} {
      lappend kept $port
    }
  }
  return $kept
}

set launched_inputs [ports_except [all_inputs] [concat $clock_ports $reset_ports]]
set status_outputs [ports_except [all_outputs] [concat $lane_ports $static_ports]]

# Kit flip-flop figures (sg13g2_dfrbp_1, at slow 1.08 V 125 C and fast 1.32 V -40 C):
# clock to Q up to 0.45 ns and at least 0.12 ns.
set clock_to_q_max 0.45
set clock_to_q_min 0.12

# The first rank's latch-muxes and the register port's reader get the same window of 0.3 ns
# setup and 0.1 ns hold. The latch-mux has no Liberty view, and the kit flip-flop's setup
# stays under 0.3 ns at the slews met here.
set capture_setup 0.3
set capture_hold 0.1

# word phase
# ck156 toggles on the ck312 rise and passes its own lvl_down, which took 200 to 330 ps over
# the corners. The bound takes all of that, plus the divider's step, as ck156's delay after the
# ck312 rise at the port, and none as the least. The logic samples it on the falling edge.
set_input_delay -clock ck312 -max 0.4 [get_ports ck156]
set_input_delay -clock ck312 -min 0.0 [get_ports ck156]

# word, register writes and back-channel messages from ck312 flip-flops
set_input_delay -clock ck312 -max $clock_to_q_max $launched_inputs
set_input_delay -clock ck312 -min $clock_to_q_min $launched_inputs

# lane register to the first rank
# Both first-rank latch-muxes of each CMOS branch capture on the falling ck312 edge, 1.6 ns
# after the rise that loads the lane register.
set_output_delay -clock ck312 -clock_fall -max $capture_setup [get_ports $lane_ports]
set_output_delay -clock ck312 -clock_fall -min [expr {-$capture_hold}] [get_ports $lane_ports]

# status and read data
# Their reader is made of ck312 flip-flops on the rising edge, the same ones that launch the
# register writes, so they keep a whole period.
set_output_delay -clock ck312 -max $capture_setup $status_outputs
set_output_delay -clock ck312 -min [expr {-$capture_hold}] $status_outputs

# The tap DACs take their codes as static levels and no clock samples them. A code changes
# only on a register write or a trainer step, and the DAC current settles in its own time.
set_false_path -to [get_ports $static_ports]

# reset
# rst is asynchronous to ck312 and reaches only the set pins of the two synchroniser
# flip-flops, so that path is the one timing exception. Every other reset pin takes the
# synchroniser's output, and its recovery and removal are timed against ck312.
set_false_path -from [get_ports $reset_ports] -to [get_cells reset_sync*]
