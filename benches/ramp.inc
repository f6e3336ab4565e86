* ------------------------------------------------------------------------------
* ramp.inc  rail ramp 1.0 V to 1.32 V and back, 2 mV a cycle
* ------------------------------------------------------------------------------

* The encoder runs as its gate netlist in Icarus, which halves the cost of
* each Newton iteration. The other benches keep its transistors.
.include spice/slice.spice
.include spice/ache_gauge.spice
.include build/rtl/ache_gauge_encoder_cosim.spice
.include benches/fixture.inc

VRAIL RAIL 0 PWL(0 1.0 {3*period} 1.0 {163*period} 1.32 {323*period} 1.0 {326*period} 1.0)

.tran {period} {326*period}

.control
run
set wr_singlescale
set wr_vecnames
linearize v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
wrdata samples.txt v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
.endc
