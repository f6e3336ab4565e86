* ladder_rc: one ladder pitch of the extracted column against the schematic unit
* ------------------------------------------------------------------------------
* ladder_rc.sp  resistance of one ladder pitch, extracted with wires
* ------------------------------------------------------------------------------

.include build/layout/ladder_rc/setup.spice
.include build/layout/ladder_rc/column2.spice
.include build/layout/ladder_rc/column3.spice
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
.endc
.end
