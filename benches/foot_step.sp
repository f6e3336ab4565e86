* foot_step: ladder taps after a rail step, drawn foot under fifteen slices
* ------------------------------------------------------------------------------
* foot_step.sp  tap recovery of the ladder foot with its column
* ------------------------------------------------------------------------------

.include spice/slice.spice
.param period=4n supply_ramp=0
.include benches/supplies.inc

* ------------------------------------------------------------------------------
* One step from 1.20 V to 1.05 V, 0.1 ns before a rising edge
* ------------------------------------------------------------------------------
* The worst phase of the step bench, taken at the same time.
VRAIL RAIL 0 PWL(0 1.2 25.9n 1.2 26.9n 1.05)

* ------------------------------------------------------------------------------
* Clock buffer, divider, bias, foot and fifteen slices
* ------------------------------------------------------------------------------
XCLKBUF CLKS CLK VDDIP 0 sg13g2_buf_4
XDIV    VDDIP 0 VSENSE sense_divider
XBIAS   VDDIP 0 IBIAS VBN VBP VBC bias_mirror
XFOOT   FOOT  0 ladder_foot
XCREF   VREF  0 cap_cmim w=40e-6 l=40e-6 m=1

XS0   VDDIP 0 VSENSE FOOT  TAP0  VBN VBP VBC CLKS THERM0  slice
XS1   VDDIP 0 VSENSE TAP0  TAP1  VBN VBP VBC CLKS THERM1  slice
XS2   VDDIP 0 VSENSE TAP1  TAP2  VBN VBP VBC CLKS THERM2  slice
XS3   VDDIP 0 VSENSE TAP2  TAP3  VBN VBP VBC CLKS THERM3  slice
XS4   VDDIP 0 VSENSE TAP3  TAP4  VBN VBP VBC CLKS THERM4  slice
XS5   VDDIP 0 VSENSE TAP4  TAP5  VBN VBP VBC CLKS THERM5  slice
XS6   VDDIP 0 VSENSE TAP5  TAP6  VBN VBP VBC CLKS THERM6  slice
XS7   VDDIP 0 VSENSE TAP6  TAP7  VBN VBP VBC CLKS THERM7  slice
XS8   VDDIP 0 VSENSE TAP7  TAP8  VBN VBP VBC CLKS THERM8  slice
XS9   VDDIP 0 VSENSE TAP8  TAP9  VBN VBP VBC CLKS THERM9  slice
XS10  VDDIP 0 VSENSE TAP9  TAP10 VBN VBP VBC CLKS THERM10 slice
XS11  VDDIP 0 VSENSE TAP10 TAP11 VBN VBP VBC CLKS THERM11 slice
XS12  VDDIP 0 VSENSE TAP11 TAP12 VBN VBP VBC CLKS THERM12 slice
XS13  VDDIP 0 VSENSE TAP12 TAP13 VBN VBP VBC CLKS THERM13 slice
XS14  VDDIP 0 VSENSE TAP13 VREF  VBN VBP VBC CLKS THERM14 slice

.tran 4n 36n 0 100p

.control
save v(foot) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
+ v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(vref)
run

* ------------------------------------------------------------------------------
* Every tap 4.5 ns and 9.5 ns after the step, against its value before it
* ------------------------------------------------------------------------------
* As tap_budget_mv of the step bench, with FOOT first. A measure that found
* nothing leaves its tap 1 V away, which no limit hides.
let tap_worst_budget = 0
let tap_worst_late = 0
foreach tap foot tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 vref
  let tap_before = 1
  let tap_budget = 0
  let tap_late = 0
  meas tran tap_before find v($tap) at=24.9n
  meas tran tap_budget find v($tap) at=30.4n
  meas tran tap_late   find v($tap) at=35.4n
  let tap_worst_budget = max(tap_worst_budget, abs(tap_budget - tap_before))
  let tap_worst_late = max(tap_worst_late, abs(tap_late - tap_before))
end
let tap_budget_mv = 2000*tap_worst_budget
let tap_deadline_mv = 2000*tap_worst_late
echo "tap_budget_mv = $&tap_budget_mv"
echo "tap_deadline_mv = $&tap_deadline_mv"
.endc
.end
