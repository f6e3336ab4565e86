* step: rail steps from 1.20 V to 1.05 V, 250 MS/s
* ------------------------------------------------------------------------------
* step.sp  latency of a rail step, sense and tap excursions
* ------------------------------------------------------------------------------

.include spice/slice.spice
.include spice/ache_gauge.spice
.include build/rtl/ache_gauge_encoder.spice
.param period=4n supply_ramp=0
.include benches/fixture.inc

* ------------------------------------------------------------------------------
* Four steps, 0.1, 1.1, 2.1 and 3.1 ns before a rising edge
* ------------------------------------------------------------------------------
* Each step holds 12 cycles low and 12 cycles back at 1.20 V. The first one is
* the worst phase, so the deadline excursions are taken after it.
VRAIL RAIL 0 PWL(0 1.2
+ 25.9n 1.2  26.9n 1.05  73.9n 1.05  74.9n 1.2
+ 120.9n 1.2 121.9n 1.05 168.9n 1.05 169.9n 1.2
+ 215.9n 1.2 216.9n 1.05 263.9n 1.05 264.9n 1.2
+ 310.9n 1.2 311.9n 1.05 358.9n 1.05 359.9n 1.2)

.tran 4n 412n 0 50p

.control
run

* excursions 9.5 ns after the first step
meas tran sense_deadline find v(xdut.vsense) at=35.4n
meas tran sense_final    find v(xdut.vsense) at=71.9n
let sense_excursion_mv = 2000*abs(sense_deadline - sense_final)
echo "sense_excursion_mv = $&sense_excursion_mv"
let tap_worst = 0
meas tran tap_before find v(xdut.tap_0) at=24.9n
meas tran tap_deadline find v(xdut.tap_0) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
meas tran tap_before find v(xdut.tap_1) at=24.9n
meas tran tap_deadline find v(xdut.tap_1) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
meas tran tap_before find v(xdut.tap_2) at=24.9n
meas tran tap_deadline find v(xdut.tap_2) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
meas tran tap_before find v(xdut.tap_3) at=24.9n
meas tran tap_deadline find v(xdut.tap_3) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
meas tran tap_before find v(xdut.tap_4) at=24.9n
meas tran tap_deadline find v(xdut.tap_4) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
meas tran tap_before find v(xdut.tap_5) at=24.9n
meas tran tap_deadline find v(xdut.tap_5) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
meas tran tap_before find v(xdut.tap_6) at=24.9n
meas tran tap_deadline find v(xdut.tap_6) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
meas tran tap_before find v(xdut.tap_7) at=24.9n
meas tran tap_deadline find v(xdut.tap_7) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
meas tran tap_before find v(xdut.tap_8) at=24.9n
meas tran tap_deadline find v(xdut.tap_8) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
meas tran tap_before find v(xdut.tap_9) at=24.9n
meas tran tap_deadline find v(xdut.tap_9) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
meas tran tap_before find v(xdut.tap_10) at=24.9n
meas tran tap_deadline find v(xdut.tap_10) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
meas tran tap_before find v(xdut.tap_11) at=24.9n
meas tran tap_deadline find v(xdut.tap_11) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
meas tran tap_before find v(xdut.tap_12) at=24.9n
meas tran tap_deadline find v(xdut.tap_12) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
meas tran tap_before find v(xdut.tap_13) at=24.9n
meas tran tap_deadline find v(xdut.tap_13) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
meas tran tap_before find v(vref) at=24.9n
meas tran tap_deadline find v(vref) at=35.4n
let tap_worst = max(tap_worst, abs(tap_deadline - tap_before))
let tap_excursion_mv = 2000*tap_worst
echo "tap_excursion_mv = $&tap_excursion_mv"

set wr_singlescale
set wr_vecnames
linearize v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
wrdata samples.txt v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
.endc
.end
