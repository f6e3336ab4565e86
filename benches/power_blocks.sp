* power_blocks: power of each block at a held rail, 250 MS/s
* ------------------------------------------------------------------------------
* power_blocks.sp  supply power split by block
* ------------------------------------------------------------------------------
* The analog core and the encoder sit on the rail behind meters of their own,
* joined as the top level joins them. A second divider and a second bias
* mirror, each alone behind its own meter, give those two blocks' share of the
* core, so the slices (comparators and latches) and the clock buffer are
* what remains.

.include spice/slice.spice
.include spice/ache_gauge.spice
.include build/rtl/ache_gauge_encoder.spice
.param period=4n supply_ramp=0
.include benches/supplies.inc

VRAIL RAIL 0 {vdd}

* ------------------------------------------------------------------------------
* Reset, brown-out code 4 and output loads
* ------------------------------------------------------------------------------
VRSTSRC RSTSRC 0 PWL(0 0 {1.25*period} 0 {1.25*period+50p} {vdd})
XRSTDRV RST_N RSTSRC VPIN 0 sg13g2_buf_1
XBO0 BO0 VPIN 0 sg13g2_tielo
XBO1 BO1 VPIN 0 sg13g2_tielo
XBO2 BO2 VPIN 0 sg13g2_tiehi
XBO3 BO3 VPIN 0 sg13g2_tielo
XL0 LOAD0 CODE0    VPIN 0 sg13g2_inv_1
XL1 LOAD1 CODE1    VPIN 0 sg13g2_inv_1
XL2 LOAD2 CODE2    VPIN 0 sg13g2_inv_1
XL3 LOAD3 CODE3    VPIN 0 sg13g2_inv_1
XL4 LOAD4 BROWNOUT VPIN 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Core and encoder, each behind its meter
* ------------------------------------------------------------------------------
VMCORE VPIN VDDCORE 0
VMENC  VPIN VDDENC  0
XCORE VDDCORE 0 VREF IBIAS CLK CLKS
+ THERM_0 THERM_1 THERM_2 THERM_3 THERM_4 THERM_5 THERM_6 THERM_7
+ THERM_8 THERM_9 THERM_10 THERM_11 THERM_12 THERM_13 THERM_14 ache_gauge_core
XENC VDDENC 0 CLKS RST_N
+ THERM_0 THERM_1 THERM_2 THERM_3 THERM_4 THERM_5 THERM_6 THERM_7
+ THERM_8 THERM_9 THERM_10 THERM_11 THERM_12 THERM_13 THERM_14
+ BO0 BO1 BO2 BO3 CODE0 CODE1 CODE2 CODE3 BROWNOUT ache_gauge_encoder

* ------------------------------------------------------------------------------
* Divider and bias mirror alone
* ------------------------------------------------------------------------------
VMDIV  VPIN VDDDIV  0
VMBIAS VPIN VDDBIAS 0
XDIVALONE  VDDDIV  0 SENSEALONE sense_divider
IBIASALONE 0 IBIASA 10u
XBIASALONE VDDBIAS 0 IBIASA VBNA VBPA VBCA bias_mirror

.tran {period} {40*period} 0 100p

* ------------------------------------------------------------------------------
* Averages over 32 cycles after 8 of settling
* ------------------------------------------------------------------------------
.meas tran core_power    avg par('v(vpin)*i(vmcore)') from={8*period} to={40*period}
.meas tran encoder_power avg par('v(vpin)*i(vmenc)') from={8*period} to={40*period}
.meas tran divider_power avg par('v(vpin)*i(vmdiv)') from={8*period} to={40*period}
.meas tran mirror_power  avg par('v(vpin)*i(vmbias)') from={8*period} to={40*period}
.meas tran ladder_power  avg par('-v(vrefs)*i(vrefsrc)') from={8*period} to={40*period}
.meas tran ibias_power   avg par('v(vpin)*10u') from={8*period} to={40*period}
.meas tran divider_mw     param='1000*divider_power'
.meas tran bias_mw        param='1000*(mirror_power + ibias_power)'
.meas tran ladder_mw      param='1000*ladder_power'
.meas tran slices_mw      param='1000*(core_power - divider_power - mirror_power)'
.meas tran logic_mw       param='1000*encoder_power'
.meas tran total_mw       param='divider_mw + bias_mw + ladder_mw + slices_mw + logic_mw'
.end
