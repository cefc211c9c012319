# ----------------------------------------------------------------------------
# rf8x4.sdc: the precharge and evaluate clocks and a virtual io clock
# ----------------------------------------------------------------------------

current_design rf8x4

# PCHB is low for 1.5 ns of precharge. At ss_n40C_1v60 the furrow Liberty
# needs 0.64 ns there, the min_pulse_width_low of rf_rmerge4_1 PCHB. It also
# needs 1.15 ns for rf_pchg_keep_2 to pull Y low after PCHB falls, 0.63 ns of
# cell_fall at the table point above the block's PCHB transition and Y load,
# and for N of rf_rmerge4_1 to restore before PCHB rises, its 0.52 ns setup.
create_clock -name pchb  -period 10 -waveform {0 8.5} [get_ports pchb]

# EVALB is low from 1 ns to 7 ns to evaluate, inside the high phase of PCHB
create_clock -name evalb -period 10 -waveform {7 11} [get_ports evalb]

# a clock buffer outside the block drives both
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports {pchb evalb}]

create_clock -name io -period 10
set_input_delay  2 -clock io [delete_from_list [all_inputs] [get_ports {pchb evalb}]]
set_output_delay 2 -clock io [all_outputs]
