# ----------------------------------------------------------------------------
# nand2_bulk: MNA bulk on the n-well
# ----------------------------------------------------------------------------

family = "nand2_bulk"
drives = [1]
behaviour = "Y low while A and B are high"

[ports]
input = ["A", "B"]
inout = []
output = ["Y"]

[scale]
logic = "fingers"

[devices]
columns = ["name", "model", "d", "g", "s", "b", "w", "l", "nf", "role"]
rows = [
  ["MNA", "nfet_01v8",     "Y",   "A", "mid",  "VPB", 0.42, 0.15, 1, "logic"],
  ["MNB", "nfet_01v8",     "mid", "B", "VGND", "VNB", 0.42, 0.15, 1, "logic"],
  ["MPA", "pfet_01v8_hvt", "Y",   "A", "VPWR", "VPB", 0.42, 0.15, 1, "logic"],
  ["MPB", "pfet_01v8_hvt", "Y",   "B", "VPWR", "VPB", 0.42, 0.15, 1, "logic"],
]
