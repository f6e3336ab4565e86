* startup: power-up from 0 V to the code centre nearest vdd
* ------------------------------------------------------------------------------
* startup.sp  settling of the code after the rail comes up
* ------------------------------------------------------------------------------

.include spice/slice.spice
.include spice/ache_gauge.spice
.include build/rtl/ache_gauge_encoder.spice
.param period=4n supply_ramp=100n
.include benches/fixture.inc

* ------------------------------------------------------------------------------
* Rail from 0 V to the nearest code centre inside 1.01 V to 1.31 V
* ------------------------------------------------------------------------------
* vdd = 1.20 V sits on threshold 9, so the rail stops at a code centre instead.
* The self-bias nodes are judged at that level at 346 ns. At 1.01 V the ideal
* code is reset's code 0, so the rail then moves to 1.03 V, where the code
* can only come from the comparators, and the code is timed from 351 ns.
.param level = {min(1.31, max(1.01, 1.01 + 0.02*floor((vdd - 1.01)/0.02 + 0.5 + 1e-6)))}
.param final = {max(level, 1.03)}
VRAIL RAIL 0 PWL(0 {supply_ramp > 0 ? 0 : level} {max(supply_ramp, 1p)} {level}
+ 350n {level} 351n {final})

.tran 4n 398n 0 200p uic

.control
run
set wr_singlescale
set wr_vecnames
linearize v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
wrdata samples.txt v(vpin) v(code0) v(code1) v(code2) v(code3) v(brownout)
setplot tran1

* self-bias nodes at the end of start-up
* The drawn slice is extracted flat, and signoff renames inner probes only one
* level below the deck, so the probes carry the extracted names.
meas tran start0 find v(xdut.xcore.xs0.xcmp_selfbias) at=346n
meas tran start1 find v(xdut.xcore.xs1.xcmp_selfbias) at=346n
meas tran start2 find v(xdut.xcore.xs2.xcmp_selfbias) at=346n
meas tran start3 find v(xdut.xcore.xs3.xcmp_selfbias) at=346n
meas tran start4 find v(xdut.xcore.xs4.xcmp_selfbias) at=346n
meas tran start5 find v(xdut.xcore.xs5.xcmp_selfbias) at=346n
meas tran start6 find v(xdut.xcore.xs6.xcmp_selfbias) at=346n
meas tran start7 find v(xdut.xcore.xs7.xcmp_selfbias) at=346n
meas tran start8 find v(xdut.xcore.xs8.xcmp_selfbias) at=346n
meas tran start9 find v(xdut.xcore.xs9.xcmp_selfbias) at=346n
meas tran start10 find v(xdut.xcore.xs10.xcmp_selfbias) at=346n
meas tran start11 find v(xdut.xcore.xs11.xcmp_selfbias) at=346n
meas tran start12 find v(xdut.xcore.xs12.xcmp_selfbias) at=346n
meas tran start13 find v(xdut.xcore.xs13.xcmp_selfbias) at=346n
meas tran start14 find v(xdut.xcore.xs14.xcmp_selfbias) at=346n

* Reference run from the operating point at the same level. A monitor whose
* self-biased stages failed to start would differ here, even where a dead
* comparator happens to give the right code.
alterparam supply_ramp=0
reset
tran 4n 40n 0 100p
meas tran settled0 find v(xdut.xcore.xs0.xcmp_selfbias) at=36n
meas tran settled1 find v(xdut.xcore.xs1.xcmp_selfbias) at=36n
meas tran settled2 find v(xdut.xcore.xs2.xcmp_selfbias) at=36n
meas tran settled3 find v(xdut.xcore.xs3.xcmp_selfbias) at=36n
meas tran settled4 find v(xdut.xcore.xs4.xcmp_selfbias) at=36n
meas tran settled5 find v(xdut.xcore.xs5.xcmp_selfbias) at=36n
meas tran settled6 find v(xdut.xcore.xs6.xcmp_selfbias) at=36n
meas tran settled7 find v(xdut.xcore.xs7.xcmp_selfbias) at=36n
meas tran settled8 find v(xdut.xcore.xs8.xcmp_selfbias) at=36n
meas tran settled9 find v(xdut.xcore.xs9.xcmp_selfbias) at=36n
meas tran settled10 find v(xdut.xcore.xs10.xcmp_selfbias) at=36n
meas tran settled11 find v(xdut.xcore.xs11.xcmp_selfbias) at=36n
meas tran settled12 find v(xdut.xcore.xs12.xcmp_selfbias) at=36n
meas tran settled13 find v(xdut.xcore.xs13.xcmp_selfbias) at=36n
meas tran settled14 find v(xdut.xcore.xs14.xcmp_selfbias) at=36n
echo "# start-up end and operating-point reference, comparators 0 to 14" > bias.txt
echo "$&tran1.start0 $&settled0" >> bias.txt
echo "$&tran1.start1 $&settled1" >> bias.txt
echo "$&tran1.start2 $&settled2" >> bias.txt
echo "$&tran1.start3 $&settled3" >> bias.txt
echo "$&tran1.start4 $&settled4" >> bias.txt
echo "$&tran1.start5 $&settled5" >> bias.txt
echo "$&tran1.start6 $&settled6" >> bias.txt
echo "$&tran1.start7 $&settled7" >> bias.txt
echo "$&tran1.start8 $&settled8" >> bias.txt
echo "$&tran1.start9 $&settled9" >> bias.txt
echo "$&tran1.start10 $&settled10" >> bias.txt
echo "$&tran1.start11 $&settled11" >> bias.txt
echo "$&tran1.start12 $&settled12" >> bias.txt
echo "$&tran1.start13 $&settled13" >> bias.txt
echo "$&tran1.start14 $&settled14" >> bias.txt
.endc
.end
