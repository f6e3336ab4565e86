* ------------------------------------------------------------------------------
* fixture.inc  sources, loads and the monitor under test
* ------------------------------------------------------------------------------
* The deck drives node RAIL and sets .param period and supply_ramp; the figures
* read VPIN, the rail at the monitor's VDD pin.
*
* The step and convert benches, whose rail moves in 1 ns edges, limit the
* time step to 100 ps. Without a limit the step bench lost its time step at
* VPIN on the rail edge back up, and at 200 ps the convert bench lost it at
* tt and ss_cold. The start-up, power and taps benches limit it to 200 ps,
* and the ramps have no edge on the rail and no limit.

.include benches/supplies.inc

* ------------------------------------------------------------------------------
* Reset through a kit buffer on the rail
* ------------------------------------------------------------------------------
VRSTSRC RSTSRC 0 PWL(0 0 {1.25*period} 0 {1.25*period+50p} {vdd})
XRSTDRV RST_N RSTSRC VPIN 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Brown-out code 4
* ------------------------------------------------------------------------------
XBO0 BO0 VPIN 0 sg13g2_tielo
XBO1 BO1 VPIN 0 sg13g2_tielo
XBO2 BO2 VPIN 0 sg13g2_tiehi
XBO3 BO3 VPIN 0 sg13g2_tielo

* ------------------------------------------------------------------------------
* Monitor and output loads
* ------------------------------------------------------------------------------
XDUT VDDIP 0 VREF IBIAS CLK RST_N BO0 BO1 BO2 BO3 CODE0 CODE1 CODE2 CODE3 BROWNOUT ache_gauge
XL0 LOAD0 CODE0    VPIN 0 sg13g2_inv_1
XL1 LOAD1 CODE1    VPIN 0 sg13g2_inv_1
XL2 LOAD2 CODE2    VPIN 0 sg13g2_inv_1
XL3 LOAD3 CODE3    VPIN 0 sg13g2_inv_1
XL4 LOAD4 BROWNOUT VPIN 0 sg13g2_inv_1
