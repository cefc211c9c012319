rf_rdpd_1 pull-down current against A at DC
* ----------------------------------------------------------------------------
* lib_release_dc.sp: the A level at which the pull-down lets go
* ----------------------------------------------------------------------------
* RWL is high and RBL sits at VDD/2. A is swept from VDD to ground, and
* a_release is the A level at which the current into RBL falls to 10% of
* its value with A at VDD.

Vdd  VPWR 0 {vdd}
Vss  VGND 0 0
VW   RWL  0 {vdd}
VA   A    0 {vdd}
VB   RBL  0 {vdd/2}
Xdut A RWL VGND VGND VPWR VPWR RBL rf_rdpd_1

.dc VA 0 {vdd} 1m

.control
run
let on = i(vb)[length(i(vb))-1]
let tenth = 0.1*on
meas dc a_release when i(vb)=$&tenth cross=1
echo "a_release = $&a_release"
.endc
