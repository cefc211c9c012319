# ----------------------------------------------------------------------------
# pre_floorplan.tcl: supplies and dont_touch of the named instances
# ----------------------------------------------------------------------------

# global_connect skips an instance once it is dont_touch, so the supplies of
# the named instances are joined first. Patterns are matched whole.
add_global_connection -net VDD -inst_pattern {u_.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {u_.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {u_.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {u_.*} -pin_pattern {^VNB$}
global_connect

# floorplan repair would otherwise remove or resize them
set_dont_touch [get_cells u_*]
