* ------------------------------------------------------------------------------
* slice.spice  comparator slice with its ladder unit and latch
* ------------------------------------------------------------------------------

.subckt slice VDD VSS VSENSE TAP_DN TAP VBN VBP VBC CLK THERM

* ------------------------------------------------------------------------------
* Ladder unit and tap capacitor
* ------------------------------------------------------------------------------
XUNIT   TAP TAP_DN VSS rppd w=4e-6 l=2.8e-6 m=1 b=0  $ 200 ohm, same unit as ladder_foot
XCTAP   TAP VSS cap_cmim w=18e-6 l=18e-6 m=1  $ 0.5 pF holds the tap against kickback

* ------------------------------------------------------------------------------
* Comparator and latch
* ------------------------------------------------------------------------------
XCMP    VDD VSS VSENSE TAP VBN VBP VBC DEC comparator
XLATCH  VDD VSS DEC CLK THERM dlatch

.ends slice
