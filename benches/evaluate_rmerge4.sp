rf_rmerge4_1 evaluate against the keeper
* ----------------------------------------------------------------------------
* evaluate_rmerge4.sp: one pull-down firing against the keeper
* ----------------------------------------------------------------------------
* PCHB is low with EVALB high until 1 ns, so x precharges. PCHB rises, EVALB
* falls at 1.5 ns with U high, and at 2.5 ns one of N E W S M rises while the
* others stay low. The edge is a straight ramp of 0.079 ns from 20% to 80%,
* the kit's Liberty thresholds, so 0.1317 ns from rail to rail. Y drives
* 0.0041 pF. Each input fires alone in its own run.
* delay_ns is the worst of the five from the input at 50% rising to Y at 50%
* rising. x_low_pct is the worst of the five values of x, in % of VDD above
* ground, 1 ns after the input crossed 50%.

.param fire=1
.param ramp={0.079e-9/0.6}
.param edge=2.5n

* supplies and cell
Vdd VPWR 0 {vdd}
Vss VGND 0 0
Xdut N E W S M U PCHB EVALB VGND VGND VPWR VPWR Y rf_rmerge4_1
Cload Y 0 0.0041p

* clocks and inputs
VP  PCHB  0 pwl(0 0 1n 0 1.1n {vdd})
VEV EVALB 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
VU  U     0 {vdd}
VN  N     0 pwl(0 0 {edge} 0 {edge+ramp} {vdd*(fire==1)})
VE  E     0 pwl(0 0 {edge} 0 {edge+ramp} {vdd*(fire==2)})
VW  W     0 pwl(0 0 {edge} 0 {edge+ramp} {vdd*(fire==3)})
VS  S     0 pwl(0 0 {edge} 0 {edge+ramp} {vdd*(fire==4)})
VM  M     0 pwl(0 0 {edge} 0 {edge+ramp} {vdd*(fire==5)})

.tran 2p 5n

.control
* one run per input; the first run's figures replace these
let worst_delay = -1e9
let worst_low = -1e9
foreach input 1 2 3 4 5
  alterparam fire = $input
  reset
  run

  let supply = v(vpwr)[0]
  let half = 0.5*supply
  let fired = v(n) + v(e) + v(w) + v(s) + v(m)
  meas tran t_in when fired=$&half rise=1
  meas tran t_y when v(y)=$&half rise=1
  let late = t_in + 1n
  meas tran x_late find v(xdut.x) at=$&late

  let delay = (t_y - t_in)*1e9
  let low = 100*x_late/supply
  echo "input $input delay $&delay ns and x $&low % of VDD"
  if delay > worst_delay
    let worst_delay = delay
  end
  if low > worst_low
    let worst_low = low
  end
end

echo "delay_ns = $&worst_delay"
echo "x_low_pct = $&worst_low"
.endc

.end
