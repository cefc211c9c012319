rf_rmerge4_1 precharge of x from ground
* ----------------------------------------------------------------------------
* precharge_rmerge4.sp: time to restore x after an evaluate
* ----------------------------------------------------------------------------
* PCHB is low with EVALB high until 1 ns, so x precharges. PCHB rises, EVALB
* falls at 1.5 ns with U high, and N rises at 2 ns and discharges x. N falls
* at 3 ns and EVALB rises at 3.5 ns, which leaves x discharged with every
* input low. PCHB falls at 4.5 ns. Every edge is a straight 0.09875 ns ramp.
* precharge_ns is the time from PCHB at 50% falling to x at 90% of VDD.
* A second run holds N high until 5.5 ns, 1 ns into the precharge, and
* release_ns is the time from N at 50% falling to x at 90% of VDD: the least
* time from the last input falling to PCHB rising.

.param ramp=0.09875n
.param late=0

* supplies and cell
Vdd VPWR 0 {vdd}
Vss VGND 0 0
Xdut N E W S M U PCHB EVALB VGND VGND VPWR VPWR Y rf_rmerge4_1
Cload Y 0 0.0041p

* clocks and inputs
VP  PCHB  0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4.5n {vdd} {4.5n+ramp} 0)
VEV EVALB 0 pwl(0 {vdd} 1.5n {vdd} {1.5n+ramp} 0 3.5n 0 {3.5n+ramp} {vdd})
VU  U     0 {vdd}
VN  N     0 pwl(0 0 2n 0 {2n+ramp} {vdd} {3n+late*2.5n} {vdd} {3n+late*2.5n+ramp} 0)
VE  E     0 0
VW  W     0 0
VS  S     0 0
VM  M     0 0

.tran 2p 8n

.control
run

let supply = v(vpwr)[0]
let half = 0.5*supply
let restored = 0.9*supply
meas tran x_before find v(xdut.x) at=4.5n
meas tran t_pchb when v(pchb)=$&half fall=1 from=4n
meas tran t_x when v(xdut.x)=$&restored rise=1 from=4n

let before = 100*x_before/supply
let precharge = (t_x - t_pchb)*1e9
echo "x is $&before % of VDD as PCHB falls"
echo "precharge_ns = $&precharge"

* input held into the precharge
alterparam late = 1
reset
run

let supply = v(vpwr)[0]
let half = 0.5*supply
let restored = 0.9*supply
meas tran x_held find v(xdut.x) at=5.4n
meas tran t_release when v(n)=$&half fall=1 from=5n
meas tran t_back when v(xdut.x)=$&restored rise=1 from=5n

let held = 100*x_held/supply
let release = (t_back - t_release)*1e9
echo "x is $&held % of VDD while N fights the precharge"
echo "release_ns = $&release"
.endc

.end
