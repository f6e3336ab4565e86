* ramp: rail ramp at 250 MS/s
* ------------------------------------------------------------------------------
* ramp.sp  thresholds and code error on a rail ramp, 250 MS/s
* ------------------------------------------------------------------------------

.param period=4n supply_ramp=0
.include benches/ramp.inc
.end
