* ------------------------------------------------------------------------------
* ache_gauge.spice  analog core and top level of the rail monitor
* ------------------------------------------------------------------------------

.subckt ache_gauge_core VDD VSS VREF IBIAS CLK CLKS
+ THERM_0 THERM_1 THERM_2 THERM_3 THERM_4 THERM_5 THERM_6 THERM_7
+ THERM_8 THERM_9 THERM_10 THERM_11 THERM_12 THERM_13 THERM_14

* ------------------------------------------------------------------------------
* Sense, bias and ladder foot
* ------------------------------------------------------------------------------
XDIV    VDD VSS VSENSE sense_divider
XBIAS   VDD VSS IBIAS VBN VBP VBC bias_mirror
XFOOT   TAP_FOOT VSS ladder_foot
XCREF   VREF VSS cap_cmim w=40e-6 l=40e-6 m=1  $ 2.4 pF at the VREF pin

* ------------------------------------------------------------------------------
* Slices, threshold 1.02 V + 20 mV per step
* ------------------------------------------------------------------------------
XS0   VDD VSS VSENSE TAP_FOOT TAP_0    VBN VBP VBC CLKS THERM_0 slice
XS1   VDD VSS VSENSE TAP_0    TAP_1    VBN VBP VBC CLKS THERM_1 slice
XS2   VDD VSS VSENSE TAP_1    TAP_2    VBN VBP VBC CLKS THERM_2 slice
XS3   VDD VSS VSENSE TAP_2    TAP_3    VBN VBP VBC CLKS THERM_3 slice
XS4   VDD VSS VSENSE TAP_3    TAP_4    VBN VBP VBC CLKS THERM_4 slice
XS5   VDD VSS VSENSE TAP_4    TAP_5    VBN VBP VBC CLKS THERM_5 slice
XS6   VDD VSS VSENSE TAP_5    TAP_6    VBN VBP VBC CLKS THERM_6 slice
XS7   VDD VSS VSENSE TAP_6    TAP_7    VBN VBP VBC CLKS THERM_7 slice
XS8   VDD VSS VSENSE TAP_7    TAP_8    VBN VBP VBC CLKS THERM_8 slice
XS9   VDD VSS VSENSE TAP_8    TAP_9    VBN VBP VBC CLKS THERM_9 slice
XS10  VDD VSS VSENSE TAP_9    TAP_10   VBN VBP VBC CLKS THERM_10 slice
XS11  VDD VSS VSENSE TAP_10   TAP_11   VBN VBP VBC CLKS THERM_11 slice
XS12  VDD VSS VSENSE TAP_11   TAP_12   VBN VBP VBC CLKS THERM_12 slice
XS13  VDD VSS VSENSE TAP_12   TAP_13   VBN VBP VBC CLKS THERM_13 slice
XS14  VDD VSS VSENSE TAP_13   VREF     VBN VBP VBC CLKS THERM_14 slice

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
* One buffer drives the latches and the output registers, so that the latches
* open no earlier than the registers sample.
XCLKBUF CLKS CLK VDD VSS sg13g2_buf_4

* ------------------------------------------------------------------------------
* Estimated wiring between blocks, 0.1 fF/um
* ------------------------------------------------------------------------------
* The column's own runs of VSENSE, the bias lines, CLKS and the ladder are in
* the extracted slices. These are the links that no drawn block holds, with
* the divider, the bias mirror and the clock buffer placed at the foot of the
* column and the encoder beside it. The THERM links keep one assumed length
* until a floorplan of the drawn core sets each.
CWSENSE VSENSE   VSS 5f   $ 50 um divider to column
CWVBN   VBN      VSS 5f   $ 50 um bias mirror to column
CWVBP   VBP      VSS 5f
CWVBC   VBC      VSS 5f
CWCLKS  CLKS     VSS 15f  $ 50 um to the column, 100 um to the registers
CWFOOT  TAP_FOOT VSS 5f   $ 50 um foot strap
CWTH0   THERM_0  VSS 10f  $ 100 um slice edge to encoder, assumed for each
CWTH1   THERM_1  VSS 10f
CWTH2   THERM_2  VSS 10f
CWTH3   THERM_3  VSS 10f
CWTH4   THERM_4  VSS 10f
CWTH5   THERM_5  VSS 10f
CWTH6   THERM_6  VSS 10f
CWTH7   THERM_7  VSS 10f
CWTH8   THERM_8  VSS 10f
CWTH9   THERM_9  VSS 10f
CWTH10  THERM_10 VSS 10f
CWTH11  THERM_11 VSS 10f
CWTH12  THERM_12 VSS 10f
CWTH13  THERM_13 VSS 10f
CWTH14  THERM_14 VSS 10f

.ends ache_gauge_core

.subckt ache_gauge VDD VSS VREF IBIAS CLK RST_N BO_CODE_0 BO_CODE_1 BO_CODE_2 BO_CODE_3
+ CODE_0 CODE_1 CODE_2 CODE_3 BROWNOUT

XCORE VDD VSS VREF IBIAS CLK CLKS
+ THERM_0 THERM_1 THERM_2 THERM_3 THERM_4 THERM_5 THERM_6 THERM_7
+ THERM_8 THERM_9 THERM_10 THERM_11 THERM_12 THERM_13 THERM_14 ache_gauge_core

* ------------------------------------------------------------------------------
* Encoder
* ------------------------------------------------------------------------------
XENC VDD VSS CLKS RST_N
+ THERM_0 THERM_1 THERM_2 THERM_3 THERM_4 THERM_5 THERM_6 THERM_7
+ THERM_8 THERM_9 THERM_10 THERM_11 THERM_12 THERM_13 THERM_14
+ BO_CODE_0 BO_CODE_1 BO_CODE_2 BO_CODE_3
+ CODE_0 CODE_1 CODE_2 CODE_3 BROWNOUT ache_gauge_encoder

.ends ache_gauge
