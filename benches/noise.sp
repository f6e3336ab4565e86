* noise: input-referred noise of comparators 0 and 14 at their trip points
* ------------------------------------------------------------------------------
* noise.sp  input-referred noise estimate of the comparator
* ------------------------------------------------------------------------------

* ngspice runs no .noise with KLU, which the sign-off header selects, so the
* deck switches back to the sparse solver. Every analysis here is small.
.option sparse

* ------------------------------------------------------------------------------
* Rail, reference and bias current
* ------------------------------------------------------------------------------
* The rail is held at threshold 0 (1.02 V) and then at threshold 14 (1.30 V)
* at every corner, whatever the corner's vdd.
VRAIL    RAIL   0      1.02
RSRC     RAIL   VPIN   0.5
CDEC     VPIN   0      100p
VREFSRC  VREFS  0      0.65
RREF     VREFS  VREF   1
XCREF    VREF   0      cap_cmim w=40e-6 l=40e-6 m=1
IBIASSRC 0      IBIAS  10u
RIBIAS   IBIAS  0      1meg
CIBIAS   IBIAS  0      1p

* ------------------------------------------------------------------------------
* Divider, bias and ladder
* ------------------------------------------------------------------------------
XDIV   VPIN 0 VSENSE sense_divider
XBIAS  VPIN 0 IBIAS VBN VBP VBC bias_mirror
XFOOT  FOOT 0 ladder_foot
XU0    TAP0  FOOT  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU1    TAP1  TAP0  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU2    TAP2  TAP1  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU3    TAP3  TAP2  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU4    TAP4  TAP3  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU5    TAP5  TAP4  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU6    TAP6  TAP5  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU7    TAP7  TAP6  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU8    TAP8  TAP7  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU9    TAP9  TAP8  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU10   TAP10 TAP9  0 rppd w=20e-6 l=1e-6 m=1 b=0
XU11   TAP11 TAP10 0 rppd w=20e-6 l=1e-6 m=1 b=0
XU12   TAP12 TAP11 0 rppd w=20e-6 l=1e-6 m=1 b=0
XU13   TAP13 TAP12 0 rppd w=20e-6 l=1e-6 m=1 b=0
XU14   VREF  TAP13 0 rppd w=20e-6 l=1e-6 m=1 b=0

* ------------------------------------------------------------------------------
* Fifteen comparators
* ------------------------------------------------------------------------------
* VIN0 and VIN14 lift the INP of comparator 0 and 14 above VSENSE. They set
* the trip point and are the inputs of the noise analyses, so the noise is
* referred to the comparator's differential input.
VIN0   IN0    VSENSE 0 AC 1
VIN14  IN14   VSENSE 0 AC 0
XC0    VPIN 0 IN0    TAP0  VBN VBP VBC OUT0  comparator
XC1    VPIN 0 VSENSE TAP1  VBN VBP VBC OUT1  comparator
XC2    VPIN 0 VSENSE TAP2  VBN VBP VBC OUT2  comparator
XC3    VPIN 0 VSENSE TAP3  VBN VBP VBC OUT3  comparator
XC4    VPIN 0 VSENSE TAP4  VBN VBP VBC OUT4  comparator
XC5    VPIN 0 VSENSE TAP5  VBN VBP VBC OUT5  comparator
XC6    VPIN 0 VSENSE TAP6  VBN VBP VBC OUT6  comparator
XC7    VPIN 0 VSENSE TAP7  VBN VBP VBC OUT7  comparator
XC8    VPIN 0 VSENSE TAP8  VBN VBP VBC OUT8  comparator
XC9    VPIN 0 VSENSE TAP9  VBN VBP VBC OUT9  comparator
XC10   VPIN 0 VSENSE TAP10 VBN VBP VBC OUT10 comparator
XC11   VPIN 0 VSENSE TAP11 VBN VBP VBC OUT11 comparator
XC12   VPIN 0 VSENSE TAP12 VBN VBP VBC OUT12 comparator
XC13   VPIN 0 VSENSE TAP13 VBN VBP VBC OUT13 comparator
XC14   VPIN 0 IN14   VREF  VBN VBP VBC OUT14 comparator

.control
set num_threads=1
set failed = 0

* ------------------------------------------------------------------------------
* Comparator 0, rail at 1.02 V
* ------------------------------------------------------------------------------
* The trip point is where the decision nodes balance. Their diode loads
* outweigh the cross-coupled pair, so the point is stable and the preamp's
* small-signal gain to DECP - DECN is meaningful there. The self-biased
* stage and the inverter are left out, because the preamp's gain of about 6
* divides their noise.
dc vin0 -20m 20m 0.05m
let balance = v(xc0.decp) - v(xc0.decn)
let trip0_v = 1
meas dc trip0_v when balance=0 cross=1
if abs(trip0_v) > 0.5
  echo "error: comparator 0 does not balance within 20 mV"
  set failed = 1
end
set trip0 = "$&trip0_v"
alter vin0 dc = $trip0
op

* Noise bandwidth, pi/2 times the preamp's -3 dB frequency
ac dec 20 1k 10g
let gain = mag(v(xc0.decp) - v(xc0.decn))
let gain0 = 0
let pole0_hz = 0
meas ac gain0 find gain at=1k
let corner_gain = gain0/sqrt(2)
meas ac pole0_hz when gain=$&corner_gain fall=1
if pole0_hz = 0
  echo "error: no -3 dB point of comparator 0 below 10 GHz"
  set failed = 1
end
let bandwidth = pi/2*pole0_hz
set pole0 = "$&pole0_hz"
set bandwidth0 = "$&bandwidth"

* The band starts at 1 kHz. Flicker noise below it is a slow drift of the
* offset, and each decade of it adds about 1 % to the total at typical. The
* last argument makes ngspice list every device's share.
noise v(xc0.decp, xc0.decn) vin0 dec 50 1k $bandwidth0 1
print all > noise0.txt

* ------------------------------------------------------------------------------
* Comparator 14, rail at 1.30 V
* ------------------------------------------------------------------------------
alter vrail dc = 1.30
alter vin0 dc = 0
alter vin0 acmag = 0
alter vin14 acmag = 1
dc vin14 -20m 20m 0.05m
let balance = v(xc14.decp) - v(xc14.decn)
let trip14_v = 1
meas dc trip14_v when balance=0 cross=1
if abs(trip14_v) > 0.5
  echo "error: comparator 14 does not balance within 20 mV"
  set failed = 1
end
set trip14 = "$&trip14_v"
alter vin14 dc = $trip14
op

ac dec 20 1k 10g
let gain = mag(v(xc14.decp) - v(xc14.decn))
let gain14 = 0
let pole14_hz = 0
meas ac gain14 find gain at=1k
let corner_gain = gain14/sqrt(2)
meas ac pole14_hz when gain=$&corner_gain fall=1
if pole14_hz = 0
  echo "error: no -3 dB point of comparator 14 below 10 GHz"
  set failed = 1
end
let bandwidth = pi/2*pole14_hz
set pole14 = "$&pole14_hz"
set bandwidth14 = "$&bandwidth"

noise v(xc14.decp, xc14.decn) vin14 dec 50 1k $bandwidth14 1
print all > noise14.txt

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if $failed > 0
  quit 1
end
let offset0_mv = 1000*$trip0
let offset14_mv = 1000*$trip14
let pole0_mhz = 1e-6*$pole0
let pole14_mhz = 1e-6*$pole14
let bandwidth0_mhz = 1e-6*$bandwidth0
let bandwidth14_mhz = 1e-6*$bandwidth14
echo "offset0_mv = $&offset0_mv"
echo "pole0_mhz = $&pole0_mhz"
echo "bandwidth0_mhz = $&bandwidth0_mhz"
echo "offset14_mv = $&offset14_mv"
echo "pole14_mhz = $&pole14_mhz"
echo "bandwidth14_mhz = $&bandwidth14_mhz"
.endc
.end
