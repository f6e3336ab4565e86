* ------------------------------------------------------------------------------
* column.spice  three abutted slices, for the column's DRC and LVS
* ------------------------------------------------------------------------------

.subckt column VDD VSS VSENSE TAP_DN TAP0 TAP1 TAP2 VBN VBP VBC CLK THERM0 THERM1 THERM2
X0 VDD VSS VSENSE TAP_DN TAP0 VBN VBP VBC CLK THERM0 slice
X1 VDD VSS VSENSE TAP0   TAP1 VBN VBP VBC CLK THERM1 slice
X2 VDD VSS VSENSE TAP1   TAP2 VBN VBP VBC CLK THERM2 slice
.ends
