* taps: ladder taps of the whole monitor at a held rail, 250 MS/s
* ------------------------------------------------------------------------------
* taps.sp  ladder taps for comparison with the model's
* ------------------------------------------------------------------------------

.include spice/slice.spice
.include spice/ache_gauge.spice
.include build/rtl/ache_gauge_encoder.spice
.param period=4n supply_ramp=0
.include benches/fixture.inc

VRAIL RAIL 0 {vdd}

* Reset ends after 1.25 cycles and the ladder settles in a few ns, so the
* post averages the sixth cycle, over which the comparators' kicks cancel.
.tran {period} {6*period} 0 200p

.control
save v(vref) v(xdut.xcore.tap_0) v(xdut.xcore.tap_1) v(xdut.xcore.tap_2)
+ v(xdut.xcore.tap_3) v(xdut.xcore.tap_4) v(xdut.xcore.tap_5) v(xdut.xcore.tap_6)
+ v(xdut.xcore.tap_7) v(xdut.xcore.tap_8) v(xdut.xcore.tap_9) v(xdut.xcore.tap_10)
+ v(xdut.xcore.tap_11) v(xdut.xcore.tap_12) v(xdut.xcore.tap_13)
run
set wr_singlescale
set wr_vecnames
wrdata taps.txt v(vref) v(xdut.xcore.tap_0) v(xdut.xcore.tap_1) v(xdut.xcore.tap_2)
+ v(xdut.xcore.tap_3) v(xdut.xcore.tap_4) v(xdut.xcore.tap_5) v(xdut.xcore.tap_6)
+ v(xdut.xcore.tap_7) v(xdut.xcore.tap_8) v(xdut.xcore.tap_9) v(xdut.xcore.tap_10)
+ v(xdut.xcore.tap_11) v(xdut.xcore.tap_12) v(xdut.xcore.tap_13)
.endc
.end
