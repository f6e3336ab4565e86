* bias_mirror: tail currents of fifteen comparators through a rail step
* ------------------------------------------------------------------------------
* bias_mirror.sp  bias mirror loaded with the tails of fifteen comparators
* ------------------------------------------------------------------------------

* The rail steps down by 150 mV in 1 ns at 20 ns, from the corner's rail,
* or to it where a step from it would leave the range: 1.20 to 1.05 V at
* tt, 1.32 to 1.17 V at ff_hot and 1.15 to 1.00 V at ss_cold. The measures
* write their times for a step at 20 ns. With settled = 1 the rail stands at
* its final level from the start, for the reference operating point.
.param start   = {max(vdd, 1.15)}
.param drop    = 0.15
.param step_at = 20n
.param settled = 0
.param before  = {settled ? start - drop : start}

* ------------------------------------------------------------------------------
* Rail, bias current and half rail
* ------------------------------------------------------------------------------
* Rail and IBIAS as in benches/supplies.inc. The half rail drives the input
* pairs without the divider, so that the step reaches the tails at once.
VRAIL  RAIL   0     PWL(0 {before} {step_at} {before} {step_at + 1n} {start - drop})
RSRC   RAIL   VPIN  0.5
CDEC   VPIN   0     100p
IBIASSRC 0    IBIAS 10u
RIBIAS IBIAS  0     1meg
CIBIAS IBIAS  0     1p
VSENSE SENSE  0     PWL(0 {before/2} {step_at} {before/2} {step_at + 1n} {(start - drop)/2})

XBIAS  VPIN 0 IBIAS VBN VBP VBC bias_mirror

* ------------------------------------------------------------------------------
* Fifteen comparators' tails with their input pairs and cascodes
* ------------------------------------------------------------------------------
* Every comparator sees the same rail and half rail, so each device stands
* for its fifteen copies with m = 15. Each input pair is one device of both halves'
* width with its gate on the half rail, so that the common sources follow
* VSENSE as in the worst case of the step, where every pair follows it.
XMNT   TAILN  VBN   0      0      sg13_lv_nmos w=12u l=0.5u ng=6 m=15
XMNI   DRAIN  SENSE TAILN  0      sg13_lv_nmos w=80u l=1u ng=8 m=15
XMNC   VPIN   VBC   DRAIN  0      sg13_lv_nmos w=20u l=0.5u ng=4 m=15
XMPT   TAILP  VBP   VPIN   VPIN   sg13_lv_pmos w=20u l=0.5u ng=4 m=15
XMPI   0      SENSE TAILP  TAILP  sg13_lv_pmos w=40u l=0.5u ng=8 m=15

* One more tail of each kind holds its drain still, 0.3 V from its source,
* so that its current moves only with its bias line. Its gate adds a
* fifteenth to the line's load, which eases the dip a little.
XMNS   NSENSE VBN   0      0      sg13_lv_nmos w=12u l=0.5u ng=6 m=1
VMNS   NSENSE 0     0.3
XMPS   PSENSE VBP   VPIN   VPIN   sg13_lv_pmos w=20u l=0.5u ng=4 m=1
VMPS   VPIN   PSENSE 0.3

.tran 0.1n 30n 0 100p

.control
save i(vmns) i(vmps) v(vbn)
run

* ------------------------------------------------------------------------------
* Tail currents from the end of the edge to the decision deadline
* ------------------------------------------------------------------------------
* 9.5 ns after the step the comparators must hold their new decision
* (architecture, Section 4). A measure that finds nothing keeps 1 A, which
* reads as a huge error.
let ntail = abs(i(vmns))
let ptail = abs(i(vmps))
let ntail_low = 1
let ntail_high = 1
let ptail_low = 1
let ptail_high = 1
let vbn_before = 1
let vbn_low = 1
meas tran ntail_low min ntail from=21n to=29.5n
meas tran ntail_high max ntail from=21n to=29.5n
meas tran ptail_low min ptail from=21n to=29.5n
meas tran ptail_high max ptail from=21n to=29.5n
meas tran vbn_before find v(vbn) at=19.9n
meas tran vbn_low min v(vbn) from=20n to=29.5n

* ------------------------------------------------------------------------------
* Reference: operating point at the final rail
* ------------------------------------------------------------------------------
alterparam settled=1
reset
op
let ntail_settled = abs(i(vmns))
let ptail_settled = abs(i(vmps))

let ntail_error = max(abs(tran1.ntail_low - ntail_settled), abs(tran1.ntail_high - ntail_settled))
let ptail_error = max(abs(tran1.ptail_low - ptail_settled), abs(tran1.ptail_high - ptail_settled))
let ntail_error_pct = 100*ntail_error/ntail_settled
let ptail_error_pct = 100*ptail_error/ptail_settled
let tail_error_pct = max(ntail_error_pct, ptail_error_pct)
let ntail_ua = 1e6*ntail_settled
let ptail_ua = 1e6*ptail_settled
let vbn_dip_mv = 1000*(tran1.vbn_before - tran1.vbn_low)
echo "ntail_ua = $&ntail_ua"
echo "ptail_ua = $&ptail_ua"
echo "ntail_error_pct = $&ntail_error_pct"
echo "ptail_error_pct = $&ptail_error_pct"
echo "tail_error_pct = $&tail_error_pct"
echo "vbn_dip_mv = $&vbn_dip_mv"
.endc
.end
