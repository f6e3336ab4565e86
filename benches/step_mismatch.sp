* step_mismatch: worst-phase rail step from 1.20 V to 1.05 V, 250 MS/s
* ------------------------------------------------------------------------------
* step_mismatch.sp  decision margin of the rail step, one mismatch sample
* ------------------------------------------------------------------------------

* The analog core alone, with the loads of the encoder's pins, because the
* decision margin and the code that the registers take are both set where
* the latches close. The post reads the code from the latch outputs at each
* rising CLKS edge through the encoder's own function, and the step bench
* keeps the whole monitor with the encoder on transistors.
.include spice/slice.spice
.include spice/ache_gauge.spice
.param period=4n supply_ramp=0
.include benches/supplies.inc

XCORE VDDIP 0 VREF IBIAS CLK CLKS
+ THERM_0 THERM_1 THERM_2 THERM_3 THERM_4 THERM_5 THERM_6 THERM_7
+ THERM_8 THERM_9 THERM_10 THERM_11 THERM_12 THERM_13 THERM_14 ache_gauge_core

* ------------------------------------------------------------------------------
* Encoder pins
* ------------------------------------------------------------------------------
* One kit inverter on each latch output, and the Liberty capacitance of the
* seven register clock pins (19.4 fF) on CLKS as the kit's capacitor.
XLOAD0  LOAD0  THERM_0  VPIN 0 sg13g2_inv_1
XLOAD1  LOAD1  THERM_1  VPIN 0 sg13g2_inv_1
XLOAD2  LOAD2  THERM_2  VPIN 0 sg13g2_inv_1
XLOAD3  LOAD3  THERM_3  VPIN 0 sg13g2_inv_1
XLOAD4  LOAD4  THERM_4  VPIN 0 sg13g2_inv_1
XLOAD5  LOAD5  THERM_5  VPIN 0 sg13g2_inv_1
XLOAD6  LOAD6  THERM_6  VPIN 0 sg13g2_inv_1
XLOAD7  LOAD7  THERM_7  VPIN 0 sg13g2_inv_1
XLOAD8  LOAD8  THERM_8  VPIN 0 sg13g2_inv_1
XLOAD9  LOAD9  THERM_9  VPIN 0 sg13g2_inv_1
XLOAD10 LOAD10 THERM_10 VPIN 0 sg13g2_inv_1
XLOAD11 LOAD11 THERM_11 VPIN 0 sg13g2_inv_1
XLOAD12 LOAD12 THERM_12 VPIN 0 sg13g2_inv_1
XLOAD13 LOAD13 THERM_13 VPIN 0 sg13g2_inv_1
XLOAD14 LOAD14 THERM_14 VPIN 0 sg13g2_inv_1
XCREG   CLKS   0 cap_cmim w=3.54u l=3.54u

* ------------------------------------------------------------------------------
* One step down, 0.1 ns before a rising edge
* ------------------------------------------------------------------------------
* The step and the 6 cycles ahead of it are those of the step bench, so both
* give the same latency. The rail then holds 21 cycles, so that the code 20
* cycles after the step is the settled one.
VRAIL RAIL 0 PWL(0 1.2  25.9n 1.2  26.9n 1.05)

.tran 4n 112n 0 100p

.control
save v(vpin) v(clks)
+ v(xcore.xs0.xcmp_outb) v(xcore.xs1.xcmp_outb) v(xcore.xs2.xcmp_outb)
+ v(xcore.xs3.xcmp_outb) v(xcore.xs4.xcmp_outb) v(xcore.xs5.xcmp_outb)
+ v(xcore.xs6.xcmp_outb) v(xcore.xs7.xcmp_outb) v(xcore.xs8.xcmp_outb)
+ v(xcore.xs9.xcmp_outb) v(xcore.xs10.xcmp_outb) v(xcore.xs11.xcmp_outb)
+ v(xcore.xs12.xcmp_outb) v(xcore.xs13.xcmp_outb) v(xcore.xs14.xcmp_outb)
+ v(xcore.vsense) v(xcore.tap_1) v(xcore.tap_2)
+ v(therm_0) v(therm_1) v(therm_2) v(therm_3) v(therm_4) v(therm_5) v(therm_6) v(therm_7)
+ v(therm_8) v(therm_9) v(therm_10) v(therm_11) v(therm_12) v(therm_13) v(therm_14)
run

* ------------------------------------------------------------------------------
* Self-biased stage outputs, latch outputs and the latch clock
* ------------------------------------------------------------------------------
let clks = v(clks)
let outb0 = v(xcore.xs0.xcmp_outb)
let outb1 = v(xcore.xs1.xcmp_outb)
let outb2 = v(xcore.xs2.xcmp_outb)
let outb3 = v(xcore.xs3.xcmp_outb)
let outb4 = v(xcore.xs4.xcmp_outb)
let outb5 = v(xcore.xs5.xcmp_outb)
let outb6 = v(xcore.xs6.xcmp_outb)
let outb7 = v(xcore.xs7.xcmp_outb)
let outb8 = v(xcore.xs8.xcmp_outb)
let outb9 = v(xcore.xs9.xcmp_outb)
let outb10 = v(xcore.xs10.xcmp_outb)
let outb11 = v(xcore.xs11.xcmp_outb)
let outb12 = v(xcore.xs12.xcmp_outb)
let outb13 = v(xcore.xs13.xcmp_outb)
let outb14 = v(xcore.xs14.xcmp_outb)
let therm0 = v(therm_0)
let therm1 = v(therm_1)
let therm2 = v(therm_2)
let therm3 = v(therm_3)
let therm4 = v(therm_4)
let therm5 = v(therm_5)
let therm6 = v(therm_6)
let therm7 = v(therm_7)
let therm8 = v(therm_8)
let therm9 = v(therm_9)
let therm10 = v(therm_10)
let therm11 = v(therm_11)
let therm12 = v(therm_12)
let therm13 = v(therm_13)
let therm14 = v(therm_14)
set wr_singlescale
set wr_vecnames
wrdata decision.txt v(vpin) clks outb0 outb1 outb2 outb3 outb4 outb5 outb6 outb7
+ outb8 outb9 outb10 outb11 outb12 outb13 outb14
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14

* ------------------------------------------------------------------------------
* Static offsets of comparators 1 and 2
* ------------------------------------------------------------------------------
* A slow sweep of the held rail across thresholds 1 and 2. The offset is
* VSENSE minus the tap where OUTB crosses half the rail, at the comparator
* inputs. The decision circuit has no static hysteresis, because its diode
* loads outweigh the cross-coupled pair.
dc vrail 1.025 1.075 0.5m
let trip1 = v(xcore.xs1.xcmp_outb) - 0.5*v(vpin)
let trip2 = v(xcore.xs2.xcmp_outb) - 0.5*v(vpin)
let input1 = v(xcore.vsense) - v(xcore.tap_1)
let input2 = v(xcore.vsense) - v(xcore.tap_2)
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
