# ----------------------------------------------------------------------------
# rf8x4.sdc: write, precharge and evaluate clocks of the register file
# ----------------------------------------------------------------------------

current_design rf8x4

# PCHB is low for 1.5 ns of precharge. At ss_n40C_1v60 the furrow Liberty
# needs 0.64 ns there, the min_pulse_width_low of rf_rmerge4_1 PCHB. It also
# needs 1.15 ns for rf_pchg_keep_2 to pull Y low after PCHB falls, 0.63 ns of
# cell_fall at the table point above the block's PCHB transition and Y load,
# and for N of rf_rmerge4_1 to restore before PCHB rises, its 0.52 ns setup.
set period    10
set pchb_high 8.5
create_clock -name pchb  -period $period -waveform [list 0 $pchb_high] [get_ports pchb]

# EVALB is low from 1 ns to 7 ns to evaluate, inside the high phase of PCHB
create_clock -name evalb -period 10 -waveform {7 11} [get_ports evalb]

# we is high from 0 ns to 5 ns. Each WL is we gated by the decoder and driven
# by its rf_wlbuf_4, so rf_bit_wl_1 closes on the falling edge of its WL.
create_clock -name we    -period 10 -waveform {0 5} [get_ports we]

# a clock buffer outside the block drives all three
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports {pchb evalb we}]

# waddr and wdata change from 1 ns to 3 ns after we falls. The 1 ns holds D
# past the later WL fall, which lags we through the decoder and rf_wlbuf_4,
# and the 3 ns leaves waddr settled before we rises to open the decoder.
set_input_delay -clock we -clock_fall -max 3 [get_ports {waddr[*] wdata[*]}]
set_input_delay -clock we -clock_fall -min 1 [get_ports {waddr[*] wdata[*]}]

# re and raddr change from 0.2 ns to 0.6 ns after pchb falls, inside the
# precharge window, as a register clocked on that edge would move them.
set_input_delay -clock pchb -clock_fall -max 0.6 [get_ports {re raddr[*]}]
set_input_delay -clock pchb -clock_fall -min 0.2 [get_ports {re raddr[*]}]

# rdec must stay still while pchb is high, since a bitline once discharged
# stays low until the next precharge. OpenSTA infers no clock gating check at
# u_rgate, whose output reaches no clock pin, so data checks stand in for one.
# OpenSTA takes a data check's setup against the last rise of pchb at or
# before the launch, and its hold against the next launch, one period later.
# The margins move that rise to the end of the precharge window for setup and
# to the fall of pchb for hold, so rdec moves only while pchb is low.
foreach word {0 1 2 3 4 5 6 7} {
    set_data_check -rise_from [get_pins u_rgate$word/A] -to [get_pins u_rgate$word/B] \
        -setup [expr {-$period}]
    set_data_check -rise_from [get_pins u_rgate$word/A] -to [get_pins u_rgate$word/B] \
        -hold [expr {$period + $pchb_high}]
}

# With rdec held so, RWL moves only on the edges of pchb, which stay timed.
# The paths from re and raddr on through u_rgate would only time a change that
# the checks above refuse.
set_false_path -from [get_ports {re raddr[*]}] -through [get_pins u_rgate*/X]

# rdata is valid while evalb is low and is taken as evalb rises, 0.5 ns
# before the end of the read.
set_output_delay 0.5 -clock evalb [all_outputs]

# The paths from we through Q, rf_rdpd_1, the bitline and rf_pchg_keep_2 to
# rf_rmerge4_1 and rdata are real only when a word is read in the cycle that
# writes it, which the block never does. They stay timed all the same, since
# they meet with margin and a cut would hide them from the checks at N and E.
