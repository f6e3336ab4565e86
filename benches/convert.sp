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
* Rail at 1.01 V + 20 mV per level, 5 cycles a level, 1 ns edges
* ------------------------------------------------------------------------------
* Levels change 1 ns after a falling edge, away from the sampling instant.
VRAIL RAIL 0 PWL(0 1.01
+ 41n  1.01 42n  1.03
+ 61n  1.03 62n  1.05
+ 81n  1.05 82n  1.07
+ 101n 1.07 102n 1.09
+ 121n 1.09 122n 1.11
+ 141n 1.11 142n 1.13
+ 161n 1.13 162n 1.15
+ 181n 1.15 182n 1.17
+ 201n 1.17 202n 1.19
+ 221n 1.19 222n 1.21
+ 241n 1.21 242n 1.23
+ 261n 1.23 262n 1.25
+ 281n 1.25 282n 1.27
+ 301n 1.27 302n 1.29
+ 321n 1.29 322n 1.31
+ )

.tran 4n 344n 0 100p

.control
run
set wr_singlescale
set wr_vecnames
linearize v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
wrdata samples.txt v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
.endc
.end
