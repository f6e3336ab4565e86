* step: rail steps from 1.20 V to 1.05 V and back, 250 MS/s
* ------------------------------------------------------------------------------
* step.sp  latency of rail steps, sense and tap excursions
* ------------------------------------------------------------------------------

.include spice/slice.spice
.include spice/ache_gauge.spice
.include build/rtl/ache_gauge_encoder.spice
.param period=4n supply_ramp=0
.include benches/fixture.inc

* ------------------------------------------------------------------------------
* Four steps down and up, 0.1, 1.1, 2.1 and 3.1 ns before a rising edge
* ------------------------------------------------------------------------------
* Each level holds 6 cycles. The first step down and the first step back up
* are the worst phase, so the excursions are taken after them.
VRAIL RAIL 0 PWL(0 1.2
+ 25.9n  1.2   26.9n 1.05   49.9n 1.05   50.9n 1.2
+ 72.9n  1.2   73.9n 1.05   96.9n 1.05   97.9n 1.2
+ 119.9n 1.2  120.9n 1.05  143.9n 1.05  144.9n 1.2
+ 166.9n 1.2  167.9n 1.05  190.9n 1.05  191.9n 1.2)

.tran 4n 215n 0 100p

.control
save v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout) v(xdut.xcore.vsense) v(xdut.xcore.vbn) v(xdut.xcore.tap_0) v(xdut.xcore.tap_1) v(xdut.xcore.tap_2) v(xdut.xcore.tap_3) v(xdut.xcore.tap_4) v(xdut.xcore.tap_5) v(xdut.xcore.tap_6) v(xdut.xcore.tap_7) v(xdut.xcore.tap_8) v(xdut.xcore.tap_9) v(xdut.xcore.tap_10) v(xdut.xcore.tap_11) v(xdut.xcore.tap_12) v(xdut.xcore.tap_13) v(vref)
+ v(xdut.clks) v(xdut.xcore.xs2.xcmp_decp) v(xdut.xcore.xs2.xcmp_decn) v(xdut.xcore.xs2.xcmp_outb)
run

* ------------------------------------------------------------------------------
* VSENSE against its final value, 4.5 ns and 9.5 ns after each first step
* ------------------------------------------------------------------------------
* Signed and referred to the rail: positive means VSENSE lies above its
* final value.
meas tran sense_down_final find v(xdut.xcore.vsense) at=47.9n
meas tran sense_down_budget find v(xdut.xcore.vsense) at=30.4n
meas tran sense_down_late find v(xdut.xcore.vsense) at=35.4n
meas tran sense_up_final find v(xdut.xcore.vsense) at=71.9n
meas tran sense_up_budget find v(xdut.xcore.vsense) at=54.4n
meas tran sense_up_late find v(xdut.xcore.vsense) at=59.4n
let sense_budget_down_mv = 2000*(sense_down_budget - sense_down_final)
let sense_deadline_down_mv = 2000*(sense_down_late - sense_down_final)
let sense_budget_up_mv = 2000*(sense_up_budget - sense_up_final)
let sense_deadline_up_mv = 2000*(sense_up_late - sense_up_final)
echo "sense_budget_down_mv = $&sense_budget_down_mv"
echo "sense_deadline_down_mv = $&sense_deadline_down_mv"
echo "sense_budget_up_mv = $&sense_budget_up_mv"
echo "sense_deadline_up_mv = $&sense_deadline_up_mv"

* ------------------------------------------------------------------------------
* Taps against their values before the first step
* ------------------------------------------------------------------------------
let tap_worst_budget = 0
let tap_worst_late = 0
meas tran tap_before  find v(xdut.xcore.tap_0) at=24.9n
meas tran tap_budget  find v(xdut.xcore.tap_0) at=30.4n
meas tran tap_late    find v(xdut.xcore.tap_0) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
meas tran tap_before  find v(xdut.xcore.tap_1) at=24.9n
meas tran tap_budget  find v(xdut.xcore.tap_1) at=30.4n
meas tran tap_late    find v(xdut.xcore.tap_1) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
meas tran tap_before  find v(xdut.xcore.tap_2) at=24.9n
meas tran tap_budget  find v(xdut.xcore.tap_2) at=30.4n
meas tran tap_late    find v(xdut.xcore.tap_2) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
meas tran tap_before  find v(xdut.xcore.tap_3) at=24.9n
meas tran tap_budget  find v(xdut.xcore.tap_3) at=30.4n
meas tran tap_late    find v(xdut.xcore.tap_3) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
meas tran tap_before  find v(xdut.xcore.tap_4) at=24.9n
meas tran tap_budget  find v(xdut.xcore.tap_4) at=30.4n
meas tran tap_late    find v(xdut.xcore.tap_4) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
meas tran tap_before  find v(xdut.xcore.tap_5) at=24.9n
meas tran tap_budget  find v(xdut.xcore.tap_5) at=30.4n
meas tran tap_late    find v(xdut.xcore.tap_5) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
meas tran tap_before  find v(xdut.xcore.tap_6) at=24.9n
meas tran tap_budget  find v(xdut.xcore.tap_6) at=30.4n
meas tran tap_late    find v(xdut.xcore.tap_6) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
meas tran tap_before  find v(xdut.xcore.tap_7) at=24.9n
meas tran tap_budget  find v(xdut.xcore.tap_7) at=30.4n
meas tran tap_late    find v(xdut.xcore.tap_7) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
meas tran tap_before  find v(xdut.xcore.tap_8) at=24.9n
meas tran tap_budget  find v(xdut.xcore.tap_8) at=30.4n
meas tran tap_late    find v(xdut.xcore.tap_8) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
meas tran tap_before  find v(xdut.xcore.tap_9) at=24.9n
meas tran tap_budget  find v(xdut.xcore.tap_9) at=30.4n
meas tran tap_late    find v(xdut.xcore.tap_9) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
meas tran tap_before  find v(xdut.xcore.tap_10) at=24.9n
meas tran tap_budget  find v(xdut.xcore.tap_10) at=30.4n
meas tran tap_late    find v(xdut.xcore.tap_10) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
meas tran tap_before  find v(xdut.xcore.tap_11) at=24.9n
meas tran tap_budget  find v(xdut.xcore.tap_11) at=30.4n
meas tran tap_late    find v(xdut.xcore.tap_11) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
meas tran tap_before  find v(xdut.xcore.tap_12) at=24.9n
meas tran tap_budget  find v(xdut.xcore.tap_12) at=30.4n
meas tran tap_late    find v(xdut.xcore.tap_12) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
meas tran tap_before  find v(xdut.xcore.tap_13) at=24.9n
meas tran tap_budget  find v(xdut.xcore.tap_13) at=30.4n
meas tran tap_late    find v(xdut.xcore.tap_13) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
meas tran tap_before  find v(vref) at=24.9n
meas tran tap_budget  find v(vref) at=30.4n
meas tran tap_late    find v(vref) at=35.4n
let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
let tap_budget_mv = 2000*tap_worst_budget
let tap_deadline_mv = 2000*tap_worst_late
echo "tap_budget_mv = $&tap_budget_mv"
echo "tap_deadline_mv = $&tap_deadline_mv"

* ------------------------------------------------------------------------------
* Comparator 1 margin and VBN after the first step
* ------------------------------------------------------------------------------
* The margin is VSENSE minus TAP1 at the comparator inputs. Comparator 1 must
* never switch on this step.
let margin = v(xdut.xcore.vsense) - v(xdut.xcore.tap_1)
meas tran margin_low min margin from=25.9n to=49.9n
let comparator1_margin_mv = 1000*margin_low
echo "comparator1_margin_mv = $&comparator1_margin_mv"
meas tran vbn_before find v(xdut.xcore.vbn) at=24.9n
meas tran vbn_low min v(xdut.xcore.vbn) from=25.9n to=49.9n
meas tran vbn_high max v(xdut.xcore.vbn) from=25.9n to=49.9n
let vbn_excursion_mv = 1000*max(abs(vbn_low - vbn_before), abs(vbn_high - vbn_before))
echo "vbn_excursion_mv = $&vbn_excursion_mv"

* ------------------------------------------------------------------------------
* Comparator 2 on the first step down
* ------------------------------------------------------------------------------
* Times from the step at 25.9 ns. The latch closes on the third falling CLKS
* edge after the step, the one ahead of register edge 4.
let sense_over_tap2 = v(xdut.xcore.vsense) - v(xdut.xcore.tap_2)
let decision2 = v(xdut.xcore.xs2.xcmp_decp) - v(xdut.xcore.xs2.xcmp_decn)
let outb2 = v(xdut.xcore.xs2.xcmp_outb) - 0.5*v(vpin)
let clock_mid = v(xdut.clks) - 0.5*v(vpin)
meas tran sense_cross when sense_over_tap2=0 fall=1 from=25.9n to=49.9n
meas tran decision_cross when decision2=0 cross=last from=25.9n to=49.9n
meas tran outb_cross when outb2=0 cross=last from=25.9n to=49.9n
meas tran latch_close when clock_mid=0 fall=3 from=25.9n
let sense_cross_ns = 1e9*(sense_cross - 25.9n)
let decision_cross_ns = 1e9*(decision_cross - 25.9n)
let outb_cross_ns = 1e9*(outb_cross - 25.9n)
let latch_close_ns = 1e9*(latch_close - 25.9n)
let decision_margin_ns = 1e9*(latch_close - outb_cross)
echo "sense_cross_ns = $&sense_cross_ns"
echo "decision_cross_ns = $&decision_cross_ns"
echo "outb_cross_ns = $&outb_cross_ns"
echo "latch_close_ns = $&latch_close_ns"
echo "decision_margin_ns = $&decision_margin_ns"

* ------------------------------------------------------------------------------
* Waveforms for the datasheet, then the samples at the clock
* ------------------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vpin) v(xdut.xcore.vsense) v(xdut.xcore.tap_2) v(code0) v(code1) v(code2) v(code3) v(brownout)
linearize v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
wrdata samples.txt v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
.endc
.end
