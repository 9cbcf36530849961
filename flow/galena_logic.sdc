# times in ps, loads in fF

source /opt/signoff/sdc.tcl

# clocks
create_clock -name clk_ctl -period 1600 [get_ports clk_ctl]
for {set bit 0} {$bit < 16} {incr bit} {
    create_clock -name div4_$bit -period 800 [get_ports "div4\[$bit\]"]
}

# the strobe domains of different bits never exchange data
set strobe_clocks [get_clocks div4_*]
set_clock_groups -asynchronous \
    -group div4_0 -group div4_1 -group div4_2 -group div4_3 \
    -group div4_4 -group div4_5 -group div4_6 -group div4_7 \
    -group div4_8 -group div4_9 -group div4_10 -group div4_11 \
    -group div4_12 -group div4_13 -group div4_14 -group div4_15

# The flow's repairs see the same 5% derate that sign-off's timing applies. Without it the hold
# repair kept its 20 ps margin on a tree timed without it, and the derate on the unshared clock branches
# of a port path took about 13 ps of it back.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set_clock_uncertainty -setup 20 [get_clocks clk_ctl]
set_clock_uncertainty -hold 10 [get_clocks clk_ctl]
set_clock_uncertainty -setup 20 $strobe_clocks
set_clock_uncertainty -hold 10 $strobe_clocks

# Every path from a strobe domain to clk_ctl is a read FIFO's Gray write pointer into its
# synchroniser or a FIFO word into read_data and the PRBS checker. The pointer is held to one
# div4 period, so that its bits reach the synchroniser within one write of each other. A word is
# first taken on the third clk_ctl edge after its pointer arrives, so one clk_ctl period for the
# word keeps one period in hand.
set_max_delay 1600 -ignore_clock_latency -from $strobe_clocks -to [get_clocks clk_ctl]
# The pointer's bound needs the data pins of the synchroniser's first stage by name, three bits
# in each of the sixteen FIFOs (the flow also names their tie cells after them). A pattern that
# matched fewer would leave those pointers under the word's 1600 ps bound unseen, so the SDC
# stops the flow and the timing session instead.
set pointer_stages [get_pins -quiet *wgray_r1*/D]
if {[llength $pointer_stages] != 48} {
    error "[llength $pointer_stages] pins match *wgray_r1*/D, 48 expected: the pointer bound would not apply"
}
set_max_delay 800 -ignore_clock_latency -from $strobe_clocks -to $pointer_stages
set_false_path -hold -from $strobe_clocks -to [get_clocks clk_ctl]

# Every path from clk_ctl into a strobe domain is slip_code, rearm or the reset. They change only
# while the gate is closed and div4 stands still, so they are not timed. The logic bench checks
# the slip against the gate, and rearm and the reset's end against the first div4 edge of the
# next gate period, in every case. No case resets the logic during a burst, so a reset must be
# asserted and released with no read in flight.
set_false_path -from [get_clocks clk_ctl] -to $strobe_clocks

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# controller side
set ctl_inputs [get_ports {host_read host_calibrate reg_address[*] reg_write_data[*] reg_write}]
set ctl_outputs [get_ports {reg_read_data[*] gate_en[*] read_command read_calibrate vref_code[*]
    deskew_code[*] dqs_vref_code[*] quarter_code[*] read_data[*] read_valid[*] prbs_word[*]
    train_busy train_done train_pass}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $ctl_inputs
set_load 2 [all_outputs]

# the controller's flops sit beside the block on the same clock and take 20% of the period on
# either side, counted from the block's mean clock arrival; the register bus's combinational read
# gets the other 60%
set outside [at_mean_arrival clk_ctl]
set_input_delay {*}$outside -max 320 $ctl_inputs
set_input_delay {*}$outside -min 0 $ctl_inputs
set_output_delay {*}$outside -max 320 $ctl_outputs
set_output_delay {*}$outside -min 0 $ctl_outputs

# rst is asserted asynchronously and released through the two-flop reset synchroniser
set_false_path -from [get_ports rst]

# demux outputs against their own div4, from transistor runs of the demux and divider
source flow/demux_io.sdc
