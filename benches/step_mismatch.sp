* step_mismatch: worst-phase rail step from 1.20 V to 1.05 V, 250 MS/s
* ------------------------------------------------------------------------------
* step_mismatch.sp  decision margin of the rail step, one mismatch sample
* ------------------------------------------------------------------------------

.include spice/slice.spice
.include spice/ache_gauge.spice
.include build/rtl/ache_gauge_encoder.spice
.param period=4n supply_ramp=0
.include benches/fixture.inc

* ------------------------------------------------------------------------------
* One step down, 0.1 ns before a rising edge
* ------------------------------------------------------------------------------
* The step and the 6 cycles ahead of it are those of the step bench, so both
* give the same latency. The rail then holds 21 cycles, so that the code 20
* cycles after the step is the settled one.
VRAIL RAIL 0 PWL(0 1.2  25.9n 1.2  26.9n 1.05)

.tran 4n 112n 0 100p

.control
save v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout) v(xdut.clks)
+ v(xdut.xcore.xs0.xcmp_outb) v(xdut.xcore.xs1.xcmp_outb) v(xdut.xcore.xs2.xcmp_outb)
+ v(xdut.xcore.xs3.xcmp_outb) v(xdut.xcore.xs4.xcmp_outb) v(xdut.xcore.xs5.xcmp_outb)
+ v(xdut.xcore.xs6.xcmp_outb) v(xdut.xcore.xs7.xcmp_outb) v(xdut.xcore.xs8.xcmp_outb)
+ v(xdut.xcore.xs9.xcmp_outb) v(xdut.xcore.xs10.xcmp_outb) v(xdut.xcore.xs11.xcmp_outb)
+ v(xdut.xcore.xs12.xcmp_outb) v(xdut.xcore.xs13.xcmp_outb) v(xdut.xcore.xs14.xcmp_outb)
+ v(xdut.xcore.vsense) v(xdut.xcore.tap_1) v(xdut.xcore.tap_2)
run

* ------------------------------------------------------------------------------
* Self-biased stage outputs and the latch clock after the step
* ------------------------------------------------------------------------------
let clks = v(xdut.clks)
let outb0 = v(xdut.xcore.xs0.xcmp_outb)
let outb1 = v(xdut.xcore.xs1.xcmp_outb)
let outb2 = v(xdut.xcore.xs2.xcmp_outb)
let outb3 = v(xdut.xcore.xs3.xcmp_outb)
let outb4 = v(xdut.xcore.xs4.xcmp_outb)
let outb5 = v(xdut.xcore.xs5.xcmp_outb)
let outb6 = v(xdut.xcore.xs6.xcmp_outb)
let outb7 = v(xdut.xcore.xs7.xcmp_outb)
let outb8 = v(xdut.xcore.xs8.xcmp_outb)
let outb9 = v(xdut.xcore.xs9.xcmp_outb)
let outb10 = v(xdut.xcore.xs10.xcmp_outb)
let outb11 = v(xdut.xcore.xs11.xcmp_outb)
let outb12 = v(xdut.xcore.xs12.xcmp_outb)
let outb13 = v(xdut.xcore.xs13.xcmp_outb)
let outb14 = v(xdut.xcore.xs14.xcmp_outb)
set wr_singlescale
set wr_vecnames
wrdata decision.txt v(vpin) clks outb0 outb1 outb2 outb3 outb4 outb5 outb6 outb7
+ outb8 outb9 outb10 outb11 outb12 outb13 outb14
linearize v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
wrdata samples.txt v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
setplot tran1

* ------------------------------------------------------------------------------
* Static offsets of comparators 1 and 2
* ------------------------------------------------------------------------------
* A slow sweep of the held rail across thresholds 1 and 2. The offset is
* VSENSE minus the tap where OUTB crosses half the rail, at the comparator
* inputs. The decision circuit has no static hysteresis, because its diode
* loads outweigh the cross-coupled pair.
dc vrail 1.025 1.075 0.25m
let trip1 = v(xdut.xcore.xs1.xcmp_outb) - 0.5*v(vpin)
let trip2 = v(xdut.xcore.xs2.xcmp_outb) - 0.5*v(vpin)
let input1 = v(xdut.xcore.vsense) - v(xdut.xcore.tap_1)
let input2 = v(xdut.xcore.vsense) - v(xdut.xcore.tap_2)
meas dc rail1 when trip1=0 cross=1
meas dc rail2 when trip2=0 cross=1
meas dc at1 find input1 when trip1=0 cross=1
meas dc at2 find input2 when trip2=0 cross=1
let offset1_mv = 1000*at1
let offset2_mv = 1000*at2
echo "offset1_mv = $&offset1_mv"
echo "offset2_mv = $&offset2_mv"
echo "threshold1_v = $&rail1"
echo "threshold2_v = $&rail2"
.endc
.end
