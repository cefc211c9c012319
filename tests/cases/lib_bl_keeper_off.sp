rf_pchg_keep_2 BL charge over swing with the keeper's gate tied off
* ----------------------------------------------------------------------------
* lib_bl_keeper_off.sp: BL capacitance with no keeper current
* ----------------------------------------------------------------------------
* The cell's keeper pfet has its gate on VPWR in the netlist given, so no
* keeper current flows. PCHB is high. BL is driven from ground to VDD and
* back by straight 0.1 ns ramps, and c_rise and c_fall are the charge the
* source gives over each edge divided by VDD. Y drives 2 fF.

Vdd  VPWR 0 {vdd}
Vss  VGND 0 0
VP   PCHB 0 {vdd}
VBL  BL   0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
Xdut PCHB VGND VGND VPWR VPWR BL Y rf_pchg_keep_2
Cy   Y 0 2f

.tran 1p 5n

.control
run
let supply = v(vpwr)[0]
meas tran q_rise integ i(vbl) from=0.9n to=2.9n
meas tran q_fall integ i(vbl) from=2.9n to=4.9n
let c_rise = -q_rise/supply
let c_fall = q_fall/supply
echo "c_rise = $&c_rise"
echo "c_fall = $&c_fall"
.endc
