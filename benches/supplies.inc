* ------------------------------------------------------------------------------
* supplies.inc  rail, reference, bias current and clock drive
* ------------------------------------------------------------------------------
* The deck drives node RAIL and sets .param period and supply_ramp. VPIN is
* the rail at the monitor's VDD pin. A supply_ramp above zero brings the
* reference and the bias current up from 0 with the rail.

* ------------------------------------------------------------------------------
* Rail and reference
* ------------------------------------------------------------------------------
* The pin gets 100 pF of local decoupling, 50 ps behind the 0.5 ohm source. A
* pin with no capacitance at all made ngspice lose its time step.
RSRC    RAIL   VPIN   0.5
CDEC    VPIN   0      100p
VMEAS   VPIN   VDDIP  0
VREFSRC VREFS  0      PWL(0 {supply_ramp > 0 ? 0 : 0.65} {max(supply_ramp, 1p)} 0.65)
RREF    VREFS  VREF   1
IBIASSRC 0     IBIAS  PWL(0 {supply_ramp > 0 ? 0 : 10u} {max(supply_ramp, 1p)} 10u)
RIBIAS  IBIAS  0      1meg
CIBIAS  IBIAS  0      1p

* ------------------------------------------------------------------------------
* Clock through a kit buffer on the rail
* ------------------------------------------------------------------------------
VCLKSRC CLKSRC 0 PULSE(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
XCLKDRV CLK CLKSRC VPIN 0 sg13g2_buf_2
