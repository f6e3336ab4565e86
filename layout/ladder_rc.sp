* ladder_rc: ladder pitch and foot, extracted with wires, against the schematic
* ------------------------------------------------------------------------------
* ladder_rc.sp  resistance of one ladder pitch and of the foot
* ------------------------------------------------------------------------------

.include build/layout/ladder_rc/setup.spice
.include build/layout/ladder_rc/column2.spice
.include build/layout/ladder_rc/column3.spice
.include build/layout/ladder_rc/foot.spice
.option rshunt=1e12

* ------------------------------------------------------------------------------
* Columns of two and three slices, drawn and schematic unit at 1 V
* ------------------------------------------------------------------------------
* The difference of the two columns is one unit with its straps to the next
* slice, free of the end pieces. The strap leaves out the poly contact cuts
* that Magic adds to the model's own head resistance.
VC2   TOP2  0 1
XC2   0 TOP2 column_rc2
VC3   TOP3  0 1
XC3   0 TOP3 column_rc3
VUNIT UNIT  0 1
XUNIT UNIT  0 unit_drawn
VSCH  SCH   0 1
XSCH  SCH   0 unit_schematic
VCUT  CUT   0 {cut_ohm_3 - cut_ohm_2}

* ------------------------------------------------------------------------------
* Drawn foot at 1 V
* ------------------------------------------------------------------------------
* Its ends are labelled as the column's, so what a column has beyond its
* pitches comes off the foot too. Its units have the column's contact rows,
* so the column's cuts of one unit come off each of the fifty. Magic lumps
* the metal of a fold next to a bottom unit's contact into that terminal's
* resistors, so the foot's own terminals overstate its cuts.
VFOOT   TOPF     0 1
XFOOT   0 TOPF   foot_rc
VFCUT   FOOTCUT  0 {50 * (cut_ohm_3 - cut_ohm_2)}

.control
set num_threads=1
op
let pitch_ohm  = 1 / i(vc3) - 1 / i(vc2)
let pitch_ohm  = -pitch_ohm
let unit_ohm   = -1 / i(vunit)
let sch_ohm    = -1 / i(vsch)
let cut_ohm    = v(cut)
let strap_ohm  = pitch_ohm - unit_ohm - cut_ohm
let with_ohm   = unit_ohm + strap_ohm
let error_ohm  = with_ohm - sch_ohm
echo "drawn_unit_ohm = $&unit_ohm"
echo "contact_cut_ohm = $&cut_ohm"
echo "strap_ohm = $&strap_ohm"
echo "unit_with_strap_ohm = $&with_ohm"
echo "schematic_unit_ohm = $&sch_ohm"
echo "pitch_error_ohm = $&error_ohm"

* Foot, then the worst of the fifteen taps with the foot and fifteen pitches
* as drawn against 65 schematic units, at the rail with VREF at 0.65 V
let column2_ohm = -1 / i(vc2)
let end_ohm     = column2_ohm - 2 * pitch_ohm
let foot_ohm    = -1 / i(vfoot) - v(footcut) - end_ohm
let foot_sch    = 50 * sch_ohm
let foot_error  = foot_ohm - foot_sch
echo "column_end_ohm = $&end_ohm"
echo "drawn_foot_ohm = $&foot_ohm"
echo "schematic_foot_ohm = $&foot_sch"
echo "foot_error_ohm = $&foot_error"
let worst_mv  = 0
let worst_pct = 0
let worst_tap = -1
let i = 0
while i < 15
  let drawn    = (foot_ohm + (i + 1) * with_ohm) / (foot_ohm + 15 * with_ohm)
  let designed = (50 + i + 1) / 65
  let tap_mv   = 2 * 0.65 * 1000 * (drawn - designed)
  if abs(tap_mv) > abs(worst_mv)
    let worst_mv  = tap_mv
    let worst_pct = 100 * (drawn / designed - 1)
    let worst_tap = i
  end
  let i = i + 1
end
echo "worst_tap = $&worst_tap"
echo "ladder_tap_error_mv = $&worst_mv"
echo "ladder_tap_error_pct = $&worst_pct"
.endc
.end
