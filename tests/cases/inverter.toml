# ----------------------------------------------------------------------------
# inverter: one shared gate, widths set by the layout tests
# ----------------------------------------------------------------------------

family = "inverter"
drives = [1]
behaviour = "Y = !A"

[ports]
input = ["A", "B"]
inout = []
output = ["Y"]

[scale]
logic = "fingers"
stack = "copies"

[devices]
columns = ["name", "model", "d", "g", "s", "b", "w", "l", "nf", "role"]
rows = [
  ["MNA", "nfet_01v8",     "Y",     "A", "VGND",  "VNB", 0.42, 0.15, 1, "logic"],
  ["MPB", "pfet_01v8_hvt", "Y",     "B", "inner", "VPB", 0.42, 0.15, 2, "stack"],
  ["MPA", "pfet_01v8_hvt", "inner", "A", "VPWR",  "VPB", 0.42, 0.15, 2, "stack"],
]
