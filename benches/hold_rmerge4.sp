rf_rmerge4_1 keeper hold over 10 us
* ----------------------------------------------------------------------------
* hold_rmerge4.sp: keeper holding x through a long evaluate
* ----------------------------------------------------------------------------
* PCHB is low with EVALB high until 1 ns, so x precharges. PCHB rises, then
* EVALB falls at 1.5 ns with U high and N E W S M low, and the 10 us window
* starts at 3 ns. Y is unloaded. The first run holds N E W S M at ground. The
* second steps all five to 0.15*VDD on a 0.09875 ns ramp at the start of the
* window.
* droop_pct and noise_droop_pct are the worse of the droop of x below VDD and
* the rise of Y above ground over the window, in % of VDD, for the first and
* second run.

* Lower gmin, since the default of 1e-12 S hides off-currents of tens of fA.
.option gmin=1e-15

.param noise=0
.param ramp=0.09875n
.param start=3n
.param window=10u

* supplies and cell
Vdd VPWR 0 {vdd}
Vss VGND 0 0
Xdut N E W S M U PCHB EVALB VGND VGND VPWR VPWR Y rf_rmerge4_1

* clocks and inputs
VP  PCHB  0 pwl(0 0 1n 0 1.1n {vdd})
VEV EVALB 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
VU  U     0 {vdd}
VN  N     0 pwl(0 0 {start} 0 {start+ramp} {noise*vdd})
VE  E     0 pwl(0 0 {start} 0 {start+ramp} {noise*vdd})
VW  W     0 pwl(0 0 {start} 0 {start+ramp} {noise*vdd})
VS  S     0 pwl(0 0 {start} 0 {start+ramp} {noise*vdd})
VM  M     0 pwl(0 0 {start} 0 {start+ramp} {noise*vdd})

.tran 1n {start+window} 0 20n

.control
* quiet run, then noise step
let droop = vector(2)
let level = 0
foreach step 0 0.15
  alterparam noise = $step
  reset
  run

  let supply = v(vpwr)[0]
  * window from 3 ns to 10.003 us
  meas tran x_min min v(xdut.x) from=3n to=10.003u
  meas tran y_max max v(y) from=3n to=10.003u
  let x_droop = 100*(supply - x_min)/supply
  let y_rise = 100*y_max/supply
  echo "step $step of VDD gives x droop $&x_droop % and Y rise $&y_rise %"
  let droop[level] = x_droop
  if y_rise > x_droop
    let droop[level] = y_rise
  end
  let level = level + 1
end

let quiet = droop[0]
let noisy = droop[1]
echo "droop_pct = $&quiet"
echo "noise_droop_pct = $&noisy"
.endc

.end
