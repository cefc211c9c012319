# ----------------------------------------------------------------------------
# garbled: a table that is not TOML
# ----------------------------------------------------------------------------

family = "garbled
[devices
rows = [["MNA", "nfet_01v8",
