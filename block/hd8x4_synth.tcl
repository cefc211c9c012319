# ----------------------------------------------------------------------------
# hd8x4_synth.tcl: Yosys netlist of the sky130_fd_sc_hd comparison file
# ----------------------------------------------------------------------------

# The eight ebufn_2 of a column drive one rdata net, which the flow's own
# synthesis refuses in its check, so this netlist goes to it ready made.

yosys -import

set lib $::env(LIB)

read_liberty -lib $lib
read_verilog -sv $::env(SOURCE)
hierarchy -check -top hd8x4

synth -top hd8x4 -flatten
opt -purge

abc -liberty $lib -dont_use *probe* -dont_use *lpflow*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_4 A X

check
stat -liberty $lib
write_verilog -noexpr -noattr -nohex -nodec $::env(OUT)
