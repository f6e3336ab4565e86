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

* With any XSPICE instance ngspice lowers trtol from 7 to 1 for the whole
* circuit, which took 80 % more time points. xtrtol keeps 7, as in every
* other bench; the bridges and Icarus work on event times, not on the
* analog truncation error.
.control
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
linearize v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
wrdata samples.txt v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
.endc
