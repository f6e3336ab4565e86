* ------------------------------------------------------------------------------
* fixture.inc  sources, loads and the monitor under test
* ------------------------------------------------------------------------------
* The deck drives node RAIL and sets .param period and supply_ramp; the figures
* read VPIN, the rail at the monitor's VDD pin. A supply_ramp above zero brings
* the reference and the bias current up from 0 with the rail.
*
* Every deck limits the time step to 50 ps. The node inside each latch's input
* stack floats while the latch holds, and a longer step across a slow
* comparator edge loses Newton convergence there.

* ------------------------------------------------------------------------------
* Rail and reference
* ------------------------------------------------------------------------------
* The pin gets 100 pF of local decoupling, 50 ps behind the 0.5 ohm source. A
* pin with no capacitance at all made ngspice lose its time step.
RSRC    RAIL   VPIN   0.5
CDEC    VPIN   0      100p
VMEAS   VPIN   VDDIP  0
VREFSRC VREFS  0      PWL(0 {supply_ramp > 0 ? 0 : 0.65} {max(supply_ramp, 1p)} 0.65)
RREF    VREFS  VREF   5
IBIASSRC 0     IBIAS  PWL(0 {supply_ramp > 0 ? 0 : 10u} {max(supply_ramp, 1p)} 10u)
RIBIAS  IBIAS  0      1meg
CIBIAS  IBIAS  0      1p

* ------------------------------------------------------------------------------
* Clock and reset through kit buffers on the rail
* ------------------------------------------------------------------------------
VCLKSRC CLKSRC 0 PULSE(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
XCLKDRV CLK CLKSRC VPIN 0 sg13g2_buf_2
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
