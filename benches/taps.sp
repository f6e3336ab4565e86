* taps: every ladder tap against the model's tap, VREF times its designed ratio
* ------------------------------------------------------------------------------
* taps.sp  ladder taps of the whole monitor at a held rail, 250 MS/s
* ------------------------------------------------------------------------------
* The model takes tap i as VREF (50 + 1 + i) / 65, the designed ratios of the
* 50-unit foot and the fifteen slice units. This bench holds the rail at
* {vdd} with the clock running and compares each tap, averaged over the last
* clock cycle so that the comparators' kicks average out, with VREF times its
* ratio at the same time. A ladder that is not what the model assumes shows
* here in a few cycles, without the model bench's characterisation and ramp.

.include spice/slice.spice
.include spice/ache_gauge.spice
.include build/rtl/ache_gauge_encoder.spice
.param period=4n supply_ramp=0
.include benches/fixture.inc

VRAIL RAIL 0 {vdd}

* Six cycles: reset ends after 1.25, the taps settle with the ladder's
* 0.3 ns time constant, and the last cycle is averaged.
.tran {period} {6*period} 0 100p

.control
save v(vpin) v(vref) v(xdut.xcore.tap_0) v(xdut.xcore.tap_1)
+ v(xdut.xcore.tap_2) v(xdut.xcore.tap_3) v(xdut.xcore.tap_4) v(xdut.xcore.tap_5)
+ v(xdut.xcore.tap_6) v(xdut.xcore.tap_7) v(xdut.xcore.tap_8) v(xdut.xcore.tap_9)
+ v(xdut.xcore.tap_10) v(xdut.xcore.tap_11) v(xdut.xcore.tap_12) v(xdut.xcore.tap_13)
run
* A tap that is missing leaves its average at -1 V, which no error hides.
meas tran vref_avg avg v(vref) from=20n to=24n
let worst = 0
let worst_tap = -1
let i = 0
while i < 14
  let node = v(xdut.xcore.tap_$&i)
  let tap_avg = -1
  meas tran tap_avg avg node from=20n to=24n
  let error = abs(tap_avg - vref_avg*(51 + i)/65)
  unlet node
  if error > worst
    let worst = error
    let worst_tap = i
  end
  let i = i + 1
end
let tap_error_mv = 1000*worst
echo "worst_tap = $&worst_tap"
echo "tap_error_mv = $&tap_error_mv"
.endc
.end
