# ----------------------------------------------------------------------------
# rf8x4.sdc: a virtual clock for the decoders and ports
# ----------------------------------------------------------------------------

# The furrow cells have no Liberty yet, so no path through them is timed.
current_design rf8x4

create_clock -name io -period 10
set_input_delay  2 -clock io [all_inputs]
set_output_delay 2 -clock io [all_outputs]
