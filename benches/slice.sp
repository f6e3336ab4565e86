* slice: threshold of slice 0 on a slow rail ramp
* ------------------------------------------------------------------------------
* slice.sp  threshold of slice 0 with divider, ladder and bias
* ------------------------------------------------------------------------------

.include spice/slice.spice
.param period=4n supply_ramp=0
.include benches/supplies.inc

* ------------------------------------------------------------------------------
* Rail 1.02 V +- 20 mV at 1 mV a cycle
* ------------------------------------------------------------------------------
* A wider sweep would take the rail below 1.0 V, where the NMOS tail has no
* headroom left at ss and -40 C.
VRAIL RAIL 0 PWL(0 1.0 {3*period} 1.0 {43*period} 1.04 {83*period} 1.0 {86*period} 1.0)

* ------------------------------------------------------------------------------
* Latch clock buffer, divider, bias, ladder and slice 0
* ------------------------------------------------------------------------------
XCLKBUF CLKS CLK VPIN 0 sg13g2_buf_4
XDIV  VDDIP 0 VSENSE sense_divider
XBIAS VDDIP 0 IBIAS VBN VBP VBC bias_mirror
XFOOT FOOT 0 ladder_foot
XCREF VREF 0 cap_cmim w=40e-6 l=40e-6 m=1
XS0   VDDIP 0 VSENSE FOOT TAP0 VBN VBP VBC CLKS THERM slice
XLOAD1 LOAD1 THERM VPIN 0 sg13g2_inv_1
XLOAD2 LOAD2 THERM VPIN 0 sg13g2_inv_1

* Ladder units of slices 1 to 14
XU1  TAP1  TAP0  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU2  TAP2  TAP1  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU3  TAP3  TAP2  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU4  TAP4  TAP3  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU5  TAP5  TAP4  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU6  TAP6  TAP5  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU7  TAP7  TAP6  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU8  TAP8  TAP7  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU9  TAP9  TAP8  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU10 TAP10 TAP9  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU11 TAP11 TAP10 0 rppd w=20e-6 l=1e-6 m=1 b=0
XU12 TAP12 TAP11 0 rppd w=20e-6 l=1e-6 m=1 b=0
XU13 TAP13 TAP12 0 rppd w=20e-6 l=1e-6 m=1 b=0
XU14 VREF  TAP13 0 rppd w=20e-6 l=1e-6 m=1 b=0

* The rail has no edge, so the step is not limited, as in the ramps. A
* 100 ps limit took 44 % more time points, and the thresholds agreed within
* 0.5 mV, half a step of the sweep.
.tran {period} {86*period}

.control
run

* NMOS tail headroom as the rail passes 1.02 V
meas tran tail_vds find v(xs0.xcmp.tailn) when v(vpin)=1.02 rise=1
let tail_vds_mv = 1000*tail_vds
echo "tail_vds_mv = $&tail_vds_mv"

set wr_singlescale
set wr_vecnames
linearize v(vpin) v(therm)
wrdata samples.txt v(vpin) v(therm)
.endc
.end
