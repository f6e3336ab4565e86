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
* Floorplan, in the slice's x with y = 0 at the bottom of slice 0: the column
* of fifteen slices above (94.7 x 473.7 um), the ladder foot below its ladder
* strap (x -84.1 to 20.8, y -325.8 to 0), the bias mirror below the column's
* through-lines (x 22.3 to 81.8, y -21.3 to 0) and the divider below the
* mirror (x 25.8 to 305.5, y -66.0 to -21.3). The foot and the mirror abut
* the column, so TAP_FOOT, VBN, VBP and VBC have no wire of their own. VSENSE
* rises from the divider through the mirror's height, and IBIAS crosses the
* divider on Metal5 to the mirror's pin. The drawn blocks carry the rest of
* their wiring. The clock buffer and the encoder are not drawn and keep
* assumed lengths.
CWSENSE VSENSE   VSS 2f   $ 21 um through the bias mirror
CWIBIAS IBIAS    VSS 5f   $ 45 um across the divider
CWCLKS  CLKS     VSS 15f  $ 50 um to the column, 100 um to the registers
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
