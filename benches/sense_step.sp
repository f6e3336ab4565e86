* sense_step: VSENSE after rail steps down and up, analog core as load
* ------------------------------------------------------------------------------
* sense_step.sp  sense divider settling under the comparator inputs
* ------------------------------------------------------------------------------

.include spice/slice.spice
.include spice/ache_gauge.spice
.param period=4n supply_ramp=0
.include benches/supplies.inc

* ------------------------------------------------------------------------------
* Rail steps, 0.1 ns before a rising edge
* ------------------------------------------------------------------------------
* The same phase and holds as the first pair of steps of the step bench, after
* three cycles instead of six.
VRAIL RAIL 0 PWL(0 1.2 13.9n 1.2 14.9n 1.05 37.9n 1.05 38.9n 1.2)

* ------------------------------------------------------------------------------
* Analog core without the encoder
* ------------------------------------------------------------------------------
XCORE VDDIP 0 VREF IBIAS CLK CLKS
+ THERM_0 THERM_1 THERM_2 THERM_3 THERM_4 THERM_5 THERM_6 THERM_7
+ THERM_8 THERM_9 THERM_10 THERM_11 THERM_12 THERM_13 THERM_14 ache_gauge_core

.tran 4n 60n 0 100p

.control
save v(xcore.vsense)
run

* ------------------------------------------------------------------------------
* VSENSE against its final value, 4.5 ns after each step
* ------------------------------------------------------------------------------
* Signed and referred to the rail. A measure that finds nothing leaves its
* preset, which reads as an error of 2 V.
let down_final = 0
let down_budget = 1
let up_final = 0
let up_budget = 1
meas tran down_final find v(xcore.vsense) at=35.9n
meas tran down_budget find v(xcore.vsense) at=18.4n
meas tran up_final find v(xcore.vsense) at=59.9n
meas tran up_budget find v(xcore.vsense) at=42.4n
let sense_down_mv = 2000*(down_budget - down_final)
let sense_up_mv = 2000*(up_budget - up_final)
let sense_error_mv = max(abs(sense_down_mv), abs(sense_up_mv))
echo "sense_down_mv = $&sense_down_mv"
echo "sense_up_mv = $&sense_up_mv"
echo "sense_error_mv = $&sense_error_mv"
.endc
.end
