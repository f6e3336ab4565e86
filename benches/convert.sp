* convert: sixteen held rail levels at the code centres, 250 MS/s
* ------------------------------------------------------------------------------
* convert.sp  codes and flag on sixteen held rail levels
* ------------------------------------------------------------------------------

.include spice/slice.spice
.include spice/ache_gauge.spice
.include build/rtl/ache_gauge_encoder.spice
.param period=4n supply_ramp=0
.include benches/fixture.inc

* ------------------------------------------------------------------------------
* Rail at 1.01 V + 20 mV per level, 8 cycles a level, 1 ns edges
* ------------------------------------------------------------------------------
* Levels change 1 ns after a falling edge, away from the sampling instant.
VRAIL RAIL 0 PWL(0 1.01
+ 41n 1.01 42n 1.03
+ 73n 1.03 74n 1.05
+ 105n 1.05 106n 1.07
+ 137n 1.07 138n 1.09
+ 169n 1.09 170n 1.11
+ 201n 1.11 202n 1.13
+ 233n 1.13 234n 1.15
+ 265n 1.15 266n 1.17
+ 297n 1.17 298n 1.19
+ 329n 1.19 330n 1.21
+ 361n 1.21 362n 1.23
+ 393n 1.23 394n 1.25
+ 425n 1.25 426n 1.27
+ 457n 1.27 458n 1.29
+ 489n 1.29 490n 1.31
+ )

.tran 4n 524n 0 50p

.control
run
set wr_singlescale
set wr_vecnames
linearize v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
wrdata samples.txt v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
.endc
.end
