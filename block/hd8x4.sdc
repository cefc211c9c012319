# ----------------------------------------------------------------------------
# hd8x4.sdc: a virtual clock for the decoders and ports
# ----------------------------------------------------------------------------

# The storage latches are not clocked here: only the decoders and ports are timed.
current_design hd8x4

create_clock -name io -period 10
set_input_delay  2 -clock io [all_inputs]
set_output_delay 2 -clock io [all_outputs]
