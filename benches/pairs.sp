* pairs: input pair currents of the comparator against the rail
* ------------------------------------------------------------------------------
* pairs.sp  input pair tail currents at the trip point, 1.0 V to 1.32 V
* ------------------------------------------------------------------------------

* Both inputs sit at half the rail, where every comparator decides, so the
* figures show which pair still conducts at each end of the range.
VRAIL    RAIL   0      1.2
RSRC     RAIL   VPIN   0.5
IBIASSRC 0      IBIAS  10u
RIBIAS   IBIAS  0      1meg
XBIAS    VPIN 0 IBIAS VBN VBP VBC bias_mirror
RTOP     VPIN   HALF   1k
RBOT     HALF   0      1k
XDUT     VPIN 0 HALF HALF VBN VBP VBC DEC comparator
CWDEC    DEC    0      2f

.control
set num_threads=1
foreach rail 1.0 1.1 1.2 1.32
  alter vrail dc = $rail
  op
  let pmos_ua = 1e6*abs(@n.xdut.xmpt.nsg13_lv_pmos[ids])
  let nmos_ua = 1e6*abs(@n.xdut.xmnt.nsg13_lv_nmos[ids])
  let label = 100*$rail
  echo "pmos_tail_ua_$&label = $&pmos_ua"
  echo "nmos_tail_ua_$&label = $&nmos_ua"
end
.endc
.end
