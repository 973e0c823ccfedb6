# Timing constraints for trim_reg
set period 40.0
set half_period [expr {$period / 2.0}]
set sdo_setup 10.0

# Serial clock, 25 MHz
create_clock -name sclk -period $period [get_ports SCLK]

# CSN clocks the armed flop on its falling edge, half a period before the first rising
# SCLK edge. The clock is created on the flop's pin rather than on the CSN port, because
# from the port it would also reach the frame reset, which the tree builder would then
# buffer as a clock. The input buffer's delay is left out of its latency.
create_clock -name csn -period $period -waveform [list 0.0 $half_period] [get_pins armed*/CLK_N]

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load at the pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CSN and SDI change at the falling SCLK edge, half a period from the rising edges on
# either side of them. The same delay on CSN times the recovery and removal of the frame flops.
set_input_delay -max $half_period -clock sclk [get_ports {CSN SDI}]
set_input_delay -min $half_period -clock sclk [get_ports {CSN SDI}]

# SCLK is low when CSN falls (SPI mode 0), so the first falling edge that the SDO flops
# see comes a full period after CSN. Their recovery is timed to that edge and their
# removal to the falling edge before CSN.
set_multicycle_path -setup 2 -from [get_ports CSN] -fall_to [get_clocks sclk]
set_multicycle_path -hold 1 -from [get_ports CSN] -fall_to [get_clocks sclk]

# The host samples SDO on the next rising edge
set_output_delay -max $sdo_setup -clock sclk [get_ports SDO]
set_output_delay -min 0.0 -clock sclk [get_ports SDO]

# CC settles within the period after its committing edge
set_output_delay -max 0.0 -clock sclk [get_ports {CC[*]}]
set_output_delay -min 0.0 -clock sclk [get_ports {CC[*]}]

# RSTN is asynchronous. Its release is bounded to one period rather than timed against
# SCLK, because the port ignores SCLK until the armed flop has seen CSN fall.
set_max_delay $period -from [get_ports RSTN]
set_false_path -hold -from [get_ports RSTN]
