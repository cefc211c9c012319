rf_pchg_keep_2 bitline hold over 10 us
* ----------------------------------------------------------------------------
* hold_pchg.sp: keeper holding BL through a long read
* ----------------------------------------------------------------------------
* Two bitlines run side by side, each with its own rf_pchg_keep_2. BL_RDPD1
* carries eight rf_rdpd_1, one per word. BL_RDPD2 carries two rf_rdpd_1 per
* word, sixteen in all, which is the circuit of rf_rdpd_2. Both bitlines
* start discharged, as after a read. PCHB is low until 2 ns, so BL
* precharges, and then rises. A is high on every word and RWL low. The 10 us
* window starts at 3 ns. Y is unloaded. The first run holds RWL at ground.
* The second steps every RWL to 0.15*VDD on a 0.09875 ns ramp at the start
* of the window.
* Each load's figure is the worse of the droop of BL below VDD and the rise
* of Y above ground over the window, in % of VDD. droop_pct and
* noise_droop_pct are the worse of the two loads in the first and second
* run, and each load's own figures are printed under its name.

* Lower gmin, since the default of 1e-12 S hides off-currents of tens of fA.
* Tighter reltol, since the quiet droop is tens of uV, below the error that
* looser settings leave in BL as it settles after PCHB rises.
.option gmin=1e-15 reltol=1e-6

.param noise=0
.param ramp=0.09875n
.param release=2n
.param start=3n
.param window=10u

* BL wiring over eight rows of 2.72 um and the rf_pchg_keep row: 24.48 um
* of met2 at 0.136 fF/um and a one-site met1 stub of 0.46 um at 0.172
* fF/um on each of the nine pins, from the sky130hd platform's setRC.tcl,
* give 4.05 fF.
.param wiring=4f

* supplies and clocks
Vdd VPWR 0 {vdd}
Vss VGND 0 0
VP  PCHB 0 pwl(0 0 {release} 0 {release+ramp} {vdd})
VA  A    0 {vdd}
VW  RWL  0 pwl(0 0 {start} 0 {start+ramp} {noise*vdd})

* eight rf_rdpd_1
Xkeep1 PCHB VGND VGND VPWR VPWR BL_RDPD1 Y_RDPD1 rf_pchg_keep_2
Cwire1 BL_RDPD1 0 {wiring}
Xone1 A RWL VGND VGND VPWR VPWR BL_RDPD1 rf_rdpd_1
Xone2 A RWL VGND VGND VPWR VPWR BL_RDPD1 rf_rdpd_1
Xone3 A RWL VGND VGND VPWR VPWR BL_RDPD1 rf_rdpd_1
Xone4 A RWL VGND VGND VPWR VPWR BL_RDPD1 rf_rdpd_1
Xone5 A RWL VGND VGND VPWR VPWR BL_RDPD1 rf_rdpd_1
Xone6 A RWL VGND VGND VPWR VPWR BL_RDPD1 rf_rdpd_1
Xone7 A RWL VGND VGND VPWR VPWR BL_RDPD1 rf_rdpd_1
Xone8 A RWL VGND VGND VPWR VPWR BL_RDPD1 rf_rdpd_1

* eight words of two rf_rdpd_1
Xkeep2 PCHB VGND VGND VPWR VPWR BL_RDPD2 Y_RDPD2 rf_pchg_keep_2
Cwire2 BL_RDPD2 0 {wiring}
Xtwo1a A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo1b A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo2a A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo2b A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo3a A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo3b A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo4a A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo4b A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo5a A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo5b A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo6a A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo6b A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo7a A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo7b A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo8a A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1
Xtwo8b A RWL VGND VGND VPWR VPWR BL_RDPD2 rf_rdpd_1

.ic v(BL_RDPD1)=0 v(BL_RDPD2)=0

.tran 1n {start+window} 0 20n

.control
* quiet run, then noise step
let figure = vector(4)
let index = 0
foreach step 0 0.15
  alterparam noise = $step
  reset
  run

  let supply = v(vpwr)[0]
  let full = 0.9*supply
  foreach load rdpd1 rdpd2
    * BL must be full before the window, or the run is void
    meas tran full_$load when v(bl_$load)=$&full rise=1
    let full_ns = full_$load*1e9

    * in % of VDD before the measure, which keeps only seven digits
    let bl_sag = 100*(supply - v(bl_$load))/supply
    let y_lift = 100*v(y_$load)/supply

    * window from 3 ns to 10.003 us
    meas tran bl_droop max bl_sag from=3n to=10.003u
    meas tran y_rise max y_lift from=3n to=10.003u
    echo "$load load, step $step of VDD: BL full at $&full_ns ns, BL droop $&bl_droop % and Y rise $&y_rise %"
    let figure[index] = bl_droop
    if y_rise > bl_droop
      let figure[index] = y_rise
    end
    let index = index + 1
  end
end

* order: rdpd1 quiet, rdpd2 quiet, rdpd1 noise, rdpd2 noise
let quiet_rdpd1 = figure[0]
let quiet_rdpd2 = figure[1]
let noisy_rdpd1 = figure[2]
let noisy_rdpd2 = figure[3]
let quiet = quiet_rdpd1
if quiet_rdpd2 > quiet
  let quiet = quiet_rdpd2
end
let noisy = noisy_rdpd1
if noisy_rdpd2 > noisy
  let noisy = noisy_rdpd2
end
echo "droop_rdpd1_pct = $&quiet_rdpd1"
echo "noise_droop_rdpd1_pct = $&noisy_rdpd1"
echo "droop_rdpd2_pct = $&quiet_rdpd2"
echo "noise_droop_rdpd2_pct = $&noisy_rdpd2"
echo "droop_pct = $&quiet"
echo "noise_droop_pct = $&noisy"
.endc

.end
