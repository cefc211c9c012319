rf_bit_wl_1 write of each value over the other
* ----------------------------------------------------------------------------
* write_bit.sp: WL to Q through a write of either value
* ----------------------------------------------------------------------------
* WL is high with D low until 1 ns, which stores a 0. D rises at 3 ns and WL
* is high from 5 ns to 8 ns, writing 1 over 0. D falls at 9 ns and WL is high
* from 11 ns to 14 ns, writing 0 over 1. Every edge is a straight 0.09875 ns
* ramp (0.079 ns from 10% to 90%). Q drives the A pin of one rf_rdpd_1 whose
* RWL is low.
* rise_ns and fall_ns are the times from WL at 50% rising to Q at 50% in the
* two writes, and delay_ns is the worse of them. A write counts only if Q
* starts on the old side and crosses 50% before WL falls. When either write
* fails, the deck prints no figure.

.param ramp=0.09875n
.param open=3n

* supplies and cells
Vdd VPWR 0 {vdd}
Vss VGND 0 0
Xdut D WL VGND VGND VPWR VPWR Q rf_bit_wl_1
Xload Q VGND VGND VGND VPWR VPWR VPWR rf_rdpd_1

* wordline and data
VWL  WL  0 pwl(0 {vdd} 1n {vdd} {1n+ramp} 0 5n 0 {5n+ramp} {vdd} {5n+open} {vdd}
+ {5n+open+ramp} 0 11n 0 {11n+ramp} {vdd} {11n+open} {vdd} {11n+open+ramp} 0)
VD   D   0 pwl(0 0 3n 0 {3n+ramp} {vdd} 9n {vdd} {9n+ramp} 0)

.tran 2p 15n

.control
run

let supply = v(vpwr)[0]
let half = 0.5*supply

* wordline edges at 50%
meas tran open_one when v(wl)=$&half rise=1
meas tran close_one when v(wl)=$&half fall=1 td=$&open_one
meas tran open_two when v(wl)=$&half rise=2
meas tran close_two when v(wl)=$&half fall=1 td=$&open_two

* A failed measure leaves its vector at -1, so a write that never
* crosses prints nothing rather than a stale time.
let cross_one = -1
let cross_two = -1
meas tran before_one find v(q) at=$&open_one
meas tran before_two find v(q) at=$&open_two
meas tran cross_one when v(q)=$&half rise=1 td=$&open_one
meas tran cross_two when v(q)=$&half fall=1 td=$&open_two

* write 1 over 0
let good_one = 0
if before_one < half
  if cross_one > open_one
    if cross_one < close_one
      let good_one = 1
    end
  end
end

* write 0 over 1
let good_two = 0
if before_two > half
  if cross_two > open_two
    if cross_two < close_two
      let good_two = 1
    end
  end
end

if good_one = 0
  echo "write 1 over 0: Q did not cross 50% while WL was high"
end
if good_two = 0
  echo "write 0 over 1: Q did not cross 50% while WL was high"
end

if good_one + good_two = 2
  let rise = (cross_one - open_one)*1e9
  let fall = (cross_two - open_two)*1e9
  let worst = rise
  if fall > rise
    let worst = fall
  end
  echo "rise_ns = $&rise"
  echo "fall_ns = $&fall"
  echo "delay_ns = $&worst"
end
.endc

.end
