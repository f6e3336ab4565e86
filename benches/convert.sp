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
* The source sits 2 mV above each centre, because 3 to 4 mA of monitor
* current drop about that much across the 0.5 ohm source, and the pin
* must stay within 2 mV of the centre.
.param lift=2m
VRAIL RAIL 0 PWL(0 {1.01+lift}
+ 41n {1.01+lift} 42n {1.03+lift}
+ 61n {1.03+lift} 62n {1.05+lift}
+ 81n {1.05+lift} 82n {1.07+lift}
+ 101n {1.07+lift} 102n {1.09+lift}
+ 121n {1.09+lift} 122n {1.11+lift}
+ 141n {1.11+lift} 142n {1.13+lift}
+ 161n {1.13+lift} 162n {1.15+lift}
+ 181n {1.15+lift} 182n {1.17+lift}
+ 201n {1.17+lift} 202n {1.19+lift}
+ 221n {1.19+lift} 222n {1.21+lift}
+ 241n {1.21+lift} 242n {1.23+lift}
+ 261n {1.23+lift} 262n {1.25+lift}
+ 281n {1.25+lift} 282n {1.27+lift}
+ 301n {1.27+lift} 302n {1.29+lift}
+ 321n {1.29+lift} 322n {1.31+lift}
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
