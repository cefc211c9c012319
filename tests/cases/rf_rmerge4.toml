# ----------------------------------------------------------------------------
# rf_rmerge4: the read merge with a keeper pfet too wide to fit
# ----------------------------------------------------------------------------

family = "rf_rmerge4"
drives = [1, 2]
behaviour = "x precharged while PCHB is low, Y = !EVALB & U & (x discharged)"

[ports]
input = ["N", "E", "W", "S", "M", "U", "PCHB", "EVALB"]
inout = []
output = ["Y"]

# drive multiplies
[scale]
pulldown = "fingers"
keeper = "width"
precharge = "width"
output = "copies"
gate = "none"

# x is the paper's precharged node. keep is the keeper's gate (!x), evaluate
# is !EVALB, and block = !(U & evaluate) holds Y low outside a merge.
# The Y stack is pfet_01v8 because three hvt copies gave 0.299 ns from an
# input to Y on the extracted cell at ss_n40C_1v60, where 0.20 ns is allowed.
# Its three copies are 0.64 um, so that they stand low in the p row and the
# hvtp hole over them closes 0.38 um below the row edge (design review,
# finding 28). One x-gated nfet holds Y low while x is high: Y never falls
# through it, since x rises only while PCHB is low and EVALB is then high.
[devices]
columns = ["name", "model", "d", "g", "s", "b", "w", "l", "nf", "role"]
rows = [
  ["MPPRE",  "pfet_01v8_hvt", "x",           "PCHB",     "VPWR",        "VPB", 0.46, 0.15, 1, "precharge"],
  ["MNN",    "nfet_01v8",     "x",           "N",        "VGND",        "VNB", 0.65, 0.15, 1, "pulldown"],
  ["MNE",    "nfet_01v8",     "x",           "E",        "VGND",        "VNB", 0.65, 0.15, 1, "pulldown"],
  ["MNW",    "nfet_01v8",     "x",           "W",        "VGND",        "VNB", 0.65, 0.15, 1, "pulldown"],
  ["MNS",    "nfet_01v8",     "x",           "S",        "VGND",        "VNB", 0.65, 0.15, 1, "pulldown"],
  ["MNM",    "nfet_01v8",     "x",           "M",        "VGND",        "VNB", 0.65, 0.15, 1, "pulldown"],
  ["MPKEEP", "pfet_01v8_hvt", "x",           "keep",     "VPWR",        "VPB", 0.47, 0.15, 1, "keeper"],
  ["MPKINV", "pfet_01v8_hvt", "keep",        "x",        "VPWR",        "VPB", 0.42, 0.15, 1, "keeper"],
  ["MNKINV", "nfet_01v8",     "keep",        "x",        "VGND",        "VNB", 0.42, 0.15, 1, "keeper"],
  ["MPEV",   "pfet_01v8_hvt", "evaluate",    "EVALB",    "VPWR",        "VPB", 0.42, 0.15, 1, "gate"],
  ["MNEV",   "nfet_01v8",     "evaluate",    "EVALB",    "VGND",        "VNB", 0.42, 0.15, 1, "gate"],
  ["MPBU",   "pfet_01v8_hvt", "block",       "U",        "VPWR",        "VPB", 0.42, 0.15, 1, "gate"],
  ["MPBE",   "pfet_01v8_hvt", "block",       "evaluate", "VPWR",        "VPB", 0.42, 0.15, 1, "gate"],
  ["MNBU",   "nfet_01v8",     "block",       "U",        "block_stack", "VNB", 0.42, 0.15, 1, "gate"],
  ["MNBE",   "nfet_01v8",     "block_stack", "evaluate", "VGND",        "VNB", 0.42, 0.15, 1, "gate"],
  ["MPYX",   "pfet_01v8",     "Y",           "x",        "y_stack",     "VPB", 0.64, 0.15, 3, "output"],
  ["MPYB",   "pfet_01v8",     "y_stack",     "block",    "VPWR",        "VPB", 0.64, 0.15, 3, "output"],
  ["MNYX",   "nfet_01v8",     "Y",           "x",        "VGND",        "VNB", 0.42, 0.15, 1, "output"],
  ["MNYB",   "nfet_01v8",     "Y",           "block",    "VGND",        "VNB", 0.42, 0.15, 1, "output"],
]
