* power: supply power at a held rail, 250 MS/s
* ------------------------------------------------------------------------------
* power.sp  power from rail, reference and bias at 250 MS/s
* ------------------------------------------------------------------------------
* Note that at 1.2 V comparator 9 sits exactly at its threshold, the worst
* case for its current.

.include spice/slice.spice
.include spice/ache_gauge.spice
.include build/rtl/ache_gauge_encoder.spice
.param period=4n supply_ramp=0
.include benches/fixture.inc

VRAIL RAIL 0 {vdd}

.tran {period} {40*period} 0 200p

* ------------------------------------------------------------------------------
* Average over 32 cycles after 8 of settling
* ------------------------------------------------------------------------------
.meas tran rail_power   avg par('v(vddip)*i(vmeas)') from={8*period} to={40*period}
* The 10 uA bias is counted as drawn from the rail, and the reference at its
* source, so that the figure holds whatever supplies them.
.meas tran ref_power    avg par('-v(vrefs)*i(vrefsrc)') from={8*period} to={40*period}
.meas tran bias_power   avg par('v(vddip)*10u') from={8*period} to={40*period}
.meas tran power_mw     param='1000*(rail_power+ref_power+bias_power)'
.end
