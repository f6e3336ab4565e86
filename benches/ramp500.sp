* ramp500: rail ramp at 500 MS/s
* ------------------------------------------------------------------------------
* ramp500.sp  code error on a rail ramp, 500 MS/s
* ------------------------------------------------------------------------------

.param period=2n supply_ramp=0
.include benches/ramp.inc
.end
