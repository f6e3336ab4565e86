* comparator: decision time, input load and self-biased stage
* ------------------------------------------------------------------------------
* comparator.sp  decision time, input load and self-biased stage
* ------------------------------------------------------------------------------

.param period=4n rail=1.05 tap=0.53 overdrive=1.3m swing=75m
.param above={tap+swing-overdrive} below={tap-overdrive}

* ------------------------------------------------------------------------------
* Rail, reference and bias
* ------------------------------------------------------------------------------
* The rail is held at 1.05 V at every corner, the final rail of the rail step.
VRAIL    RAIL   0      {rail}
RSRC     RAIL   VPIN   0.5
CDEC     VPIN   0      100p
IBIASSRC 0      IBIAS  10u
RIBIAS   IBIAS  0      1meg
CIBIAS   IBIAS  0      1p
XBIAS    VPIN 0 IBIAS VBN VBP VBC bias_mirror

* ------------------------------------------------------------------------------
* Inputs through the divider and tap impedances
* ------------------------------------------------------------------------------
* INP falls 75 mV to 1.3 mV below INN, falls on to 73.7 mV below, then rises
* 75 mV to 1.3 mV above INN. Every edge takes 1 ns.
VINP     SENSE  0      DC {above} AC 1 PWL(0 {above} 4n {above} 5n {below}
+                      16n {below} 17n {2*tap-above} 24n {2*tap-above} 25n {2*tap-below})
RSENSE   SENSE  SENSEM 460
VAMPP    SENSEM INP    0
CWINP    INP    0      10f
VINN     TAPS   0      DC {tap}
RTAP     TAPS   TAPM   150
VAMPN    TAPM   INN    0
CWINN    INN    0      3f

* ------------------------------------------------------------------------------
* Comparator with its latch and clock
* ------------------------------------------------------------------------------
VCLKSRC  CLKSRC 0      PULSE(0 {rail} {period/2} 50p 50p {period/2-50p} {period})
XCLKDRV  CLK    CLKSRC VPIN 0 sg13g2_buf_2
XCLKBUF  CLKS   CLK    VPIN 0 sg13g2_buf_4
XDUT     VPIN 0 INP INN VBN VBP VBC DEC comparator
CWDEC    DEC    0      2f
XLATCH   VPIN 0 DEC CLKS THERM dlatch
CWTHERM  THERM  0      10f
XLOAD1   LOAD1  THERM  VPIN 0 sg13g2_inv_1

.tran 10p 36n

.control
set num_threads=1
set failed = 0
run

* ------------------------------------------------------------------------------
* Decision time on both steps
* ------------------------------------------------------------------------------
let half = 0.5*1.05
let out_high = 0
let fall_at = 0
let rise_at = 0
meas tran out_high find v(dec) at=3.9n
meas tran fall_at when v(dec)=$&half fall=1 from=4.5n
meas tran rise_at when v(dec)=$&half rise=1 from=24.5n
if out_high < half
  echo "error: OUT was not high before the step down"
  set failed = 1
end
if fall_at = 0
  echo "error: OUT did not fall on the step down"
  set failed = 1
end
if rise_at = 0
  echo "error: OUT did not rise on the step up"
  set failed = 1
end
let decision_fall_ns = 1e9*(fall_at - 4.5n)
let decision_rise_ns = 1e9*(rise_at - 24.5n)
let decision_ns = max(decision_fall_ns, decision_rise_ns)
set decision = "$&decision_ns"
set decision_fall = "$&decision_fall_ns"
set decision_rise = "$&decision_rise_ns"

* ------------------------------------------------------------------------------
* Kickback into INN on the step down
* ------------------------------------------------------------------------------
let inn_charge = 0
let inn_low = 0
meas tran inn_charge integ i(vampn) from=4n to=16n
meas tran inn_low min v(inn) from=4n to=16n
if inn_low = 0
  echo "error: no INN record on the step down"
  set failed = 1
end
let kickback_fc = 1e15*inn_charge
let inn_dip_mv = 1000*(0.53 - inn_low)
set kickback = "$&kickback_fc"
set inn_dip = "$&inn_dip_mv"

* ------------------------------------------------------------------------------
* Trip points, offset and hysteresis at 1.05 V
* ------------------------------------------------------------------------------
dc vinp 0.522 0.538 0.02m
let trip_up = 0
meas dc trip_up when v(dec)=0.525 rise=1
set trip_up = "$&trip_up"
dc vinp 0.538 0.522 -0.02m
let trip_down = 0
meas dc trip_down when v(dec)=0.525 fall=1
if $trip_up = 0 or trip_down = 0
  echo "error: OUT did not cross half the rail in the sweeps"
  set failed = 1
end
let trip = 0.5*($trip_up + trip_down)
let offset_mv = 1000*(trip - 0.53)
let hysteresis_mv = 500*($trip_up - trip_down)
set offset = "$&offset_mv"
set hysteresis = "$&hysteresis_mv"
set trip = "$&trip"

* ------------------------------------------------------------------------------
* INP capacitance at the trip point
* ------------------------------------------------------------------------------
alter vinp dc = $trip
ac lin 1 1meg 1meg
let cin_inp_ff = 1e15*imag(i(vampp)/v(inp))/(2*pi*1meg)
set cin_inp = "$&cin_inp_ff"

* ------------------------------------------------------------------------------
* Tail headroom at 1.0 V and INP = INN = 0.51 V
* ------------------------------------------------------------------------------
alter vrail dc = 1.0
alter vinn dc = 0.51
alter vinp dc = 0.51
op
let tail_vds_mv = 1000*v(xdut.tailn)
set tail_vds = "$&tail_vds_mv"

* ------------------------------------------------------------------------------
* Self-biased stage at its trip point, 1.0 V
* ------------------------------------------------------------------------------
dc vinp 0.502 0.518 0.02m
let low_trip = 0
meas dc low_trip when v(dec)=0.5 cross=1
if low_trip = 0
  echo "error: OUT did not cross half the rail at 1.0 V"
  set failed = 1
end
set low_trip = "$&low_trip"
alter vinp dc = $low_trip
op
let selfbias_current_ua = 1e6*abs(@n.xdut.xmsn.nsg13_lv_nmos[ids])
set selfbias_current = "$&selfbias_current_ua"
ac lin 1 1meg 1meg
let selfbias_gain = mag(v(xdut.outb)/(v(xdut.decp) - v(xdut.decn)))
set selfbias_gain = "$&selfbias_gain"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if $failed > 0
  quit 1
end
echo "decision_ns = $decision"
echo "decision_fall_ns = $decision_fall"
echo "decision_rise_ns = $decision_rise"
echo "kickback_fc = $kickback"
echo "inn_dip_mv = $inn_dip"
echo "offset_mv = $offset"
echo "hysteresis_mv = $hysteresis"
echo "cin_inp_ff = $cin_inp"
echo "tail_vds_mv = $tail_vds"
echo "selfbias_current_ua = $selfbias_current"
echo "selfbias_gain = $selfbias_gain"
.endc
.end
