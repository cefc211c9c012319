rf_rmerge4_1 energy of one precharge and evaluate cycle
* ----------------------------------------------------------------------------
* lib_rmerge4_cycle.sp: supply energy of one read through the merge cell
* ----------------------------------------------------------------------------
* U is high. PCHB rises at 2 ns, EVALB falls at 4 ns, N rises at 6 ns and
* discharges x, so Y rises. N falls at 8 ns, EVALB rises at 10 ns and Y falls,
* and PCHB falls at 12 ns and recharges x. Every edge has a 20-80% slew of
* 0.01 ns, a straight 0.0167 ns ramp, and Y drives 0.006 pF. energy is what
* VPWR gives from 1 ns to 15 ns, less its current at 1 ns over that time.

.param ramp=0.0167n

Vdd  VPWR 0 {vdd}
Vss  VGND 0 0
VU   U    0 {vdd}
VP   PCHB 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 12n {vdd} {12n+ramp} 0)
VEV  EVALB 0 pwl(0 {vdd} 4n {vdd} {4n+ramp} 0 10n 0 {10n+ramp} {vdd})
VN   N    0 pwl(0 0 6n 0 {6n+ramp} {vdd} 8n {vdd} {8n+ramp} 0)
VE   E    0 0
VW   W    0 0
VS   S    0 0
VM   M    0 0
Xdut N E W S M U PCHB EVALB VGND VGND VPWR VPWR Y rf_rmerge4_1
Cload Y 0 0.006p

.tran 1p 15n

.control
run
meas tran drawn integ i(vdd) from=1n to=15n
meas tran standing find i(vdd) at=1n
let energy = -(drawn - standing*14n)*v(vpwr)[0]
echo "energy = $&energy"
.endc
