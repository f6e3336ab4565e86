* slice: threshold of slice 0 on a slow rail ramp
* ------------------------------------------------------------------------------
* slice.sp  threshold of slice 0 with divider, ladder and bias
* ------------------------------------------------------------------------------

.include spice/slice.spice
.param period=4n

* ------------------------------------------------------------------------------
* Rail 1.02 V +- 40 mV at 1 mV a cycle, reference and bias
* ------------------------------------------------------------------------------
VRAIL   RAIL   0 PWL(0 0.98 {3*period} 0.98 {83*period} 1.06 {163*period} 0.98 {166*period} 0.98)
RSRC    RAIL   VPIN   0.5
CDEC    VPIN   0      100p
VREFSRC VREFS  0      0.65
RREF    VREFS  VREF   5
IBIASSRC 0     IBIAS  10u
RIBIAS  IBIAS  0      1meg
CIBIAS  IBIAS  0      1p

* ------------------------------------------------------------------------------
* Latch clock through kit buffers
* ------------------------------------------------------------------------------
VCLKSRC CLKSRC 0 PULSE(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
XCLKDRV CLK  CLKSRC VPIN 0 sg13g2_buf_2
XCLKBUF CLKS CLK    VPIN 0 sg13g2_buf_4

* ------------------------------------------------------------------------------
* Divider, bias, ladder and slice 0
* ------------------------------------------------------------------------------
XDIV  VPIN 0 VSENSE sense_divider
XBIAS VPIN 0 IBIAS VBN VBP VBC bias_mirror
XFOOT FOOT 0 ladder_foot
XS0   VPIN 0 VSENSE FOOT TAP0 VBN VBP VBC CLKS THERM slice
XLOAD1 LOAD1 THERM VPIN 0 sg13g2_inv_1
XLOAD2 LOAD2 THERM VPIN 0 sg13g2_inv_1

* Ladder units and tap capacitors of slices 1 to 14
XU1  TAP1  TAP0  0 rppd w=4e-6 l=2.8e-6 m=1 b=0
XC1  TAP1  0 cap_cmim w=18e-6 l=18e-6 m=1
XU2  TAP2  TAP1  0 rppd w=4e-6 l=2.8e-6 m=1 b=0
XC2  TAP2  0 cap_cmim w=18e-6 l=18e-6 m=1
XU3  TAP3  TAP2  0 rppd w=4e-6 l=2.8e-6 m=1 b=0
XC3  TAP3  0 cap_cmim w=18e-6 l=18e-6 m=1
XU4  TAP4  TAP3  0 rppd w=4e-6 l=2.8e-6 m=1 b=0
XC4  TAP4  0 cap_cmim w=18e-6 l=18e-6 m=1
XU5  TAP5  TAP4  0 rppd w=4e-6 l=2.8e-6 m=1 b=0
XC5  TAP5  0 cap_cmim w=18e-6 l=18e-6 m=1
XU6  TAP6  TAP5  0 rppd w=4e-6 l=2.8e-6 m=1 b=0
XC6  TAP6  0 cap_cmim w=18e-6 l=18e-6 m=1
XU7  TAP7  TAP6  0 rppd w=4e-6 l=2.8e-6 m=1 b=0
XC7  TAP7  0 cap_cmim w=18e-6 l=18e-6 m=1
XU8  TAP8  TAP7  0 rppd w=4e-6 l=2.8e-6 m=1 b=0
XC8  TAP8  0 cap_cmim w=18e-6 l=18e-6 m=1
XU9  TAP9  TAP8  0 rppd w=4e-6 l=2.8e-6 m=1 b=0
XC9  TAP9  0 cap_cmim w=18e-6 l=18e-6 m=1
XU10 TAP10 TAP9  0 rppd w=4e-6 l=2.8e-6 m=1 b=0
XC10 TAP10 0 cap_cmim w=18e-6 l=18e-6 m=1
XU11 TAP11 TAP10 0 rppd w=4e-6 l=2.8e-6 m=1 b=0
XC11 TAP11 0 cap_cmim w=18e-6 l=18e-6 m=1
XU12 TAP12 TAP11 0 rppd w=4e-6 l=2.8e-6 m=1 b=0
XC12 TAP12 0 cap_cmim w=18e-6 l=18e-6 m=1
XU13 TAP13 TAP12 0 rppd w=4e-6 l=2.8e-6 m=1 b=0
XC13 TAP13 0 cap_cmim w=18e-6 l=18e-6 m=1
XU14 VREF  TAP13 0 rppd w=4e-6 l=2.8e-6 m=1 b=0
XC14 VREF  0 cap_cmim w=18e-6 l=18e-6 m=1

.tran {period} {166*period} 0 50p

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
