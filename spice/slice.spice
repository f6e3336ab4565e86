* ------------------------------------------------------------------------------
* slice.spice  comparator slice with its ladder unit and latch
* ------------------------------------------------------------------------------

.subckt slice VDD VSS VSENSE TAP_DN TAP VBN VBP VBC CLK THERM

* ------------------------------------------------------------------------------
* Ladder unit
* ------------------------------------------------------------------------------
* 16.5 ohm with contacts, 0.6 mA in the ladder. No tap capacitor: with the
* comparator inputs on the tap it only stretched the recovery from kickback.
* The layout draws it 0.1 um wider, so that with its straps to the next
* slice one pitch of the column is this unit.
XUNIT   TAP TAP_DN VSS rppd w=20e-6 l=1e-6 m=1 b=0  $ same unit as ladder_foot

* ------------------------------------------------------------------------------
* Comparator and latch
* ------------------------------------------------------------------------------
XCMP    VDD VSS VSENSE TAP VBN VBP VBC DEC comparator
XLATCH  VDD VSS DEC CLK THERM dlatch

.ends slice
