v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
comparator.sch
Full-swing flash comparator, continuous time
------------------------------------------------} -400 -600 0 0 0.4 0.4 {}
T {---- Ports ----} -400 -460 0 0 0.35 0.35 {}
C {devices/iopin.sym} -360 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -360 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -360 -340 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -360 -300 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -360 -260 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -360 -220 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -360 -180 0 0 {name=p7 lab=VBC}
C {devices/opin.sym} -360 -140 0 0 {name=p8 lab=OUT}

T {---- NMOS pair, cascodes and PMOS mirrors ----} -100 -360 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPL1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=LOADP}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=LOADP}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPM1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=LOADP}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=DECP}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPM2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 lab=LOADN}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l11 lab=DECN}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPL2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l14 lab=LOADN}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l15 lab=LOADN}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l16 lab=VDD}
T {Diode loads and 1:1 mirrors, 4u/0.5u. Kept small
on purpose: the LOADP and LOADN pole sets much of
the recovery time. The price is a larger share of
the input sigma than the input pair takes.} -60 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNC1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l17 lab=LOADP}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 lab=VBC}
C {devices/lab_pin.sym} 20 130 0 1 {name=l19 lab=DRAINP}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNC2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l21 lab=LOADN}
C {devices/lab_pin.sym} 880 100 0 0 {name=l22 lab=VBC}
C {devices/lab_pin.sym} 920 130 0 1 {name=l23 lab=DRAINN}
C {devices/lab_pin.sym} 920 100 0 1 {name=l24 lab=VSS}
T {Cascodes, 10u/0.5u. Wide for a low VGS, so that VBC
alone sets the input drains, which then follow
neither VDD nor the decision nodes.} 300 60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 lab=DRAINP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=INP}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 lab=TAILN}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MN2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l29 lab=DRAINN}
C {devices/lab_pin.sym} 880 400 0 0 {name=l30 lab=INN}
C {devices/lab_pin.sym} 920 430 0 1 {name=l31 lab=TAILN}
C {devices/lab_pin.sym} 920 400 0 1 {name=l32 lab=VSS}
T {Input pair, 40 um2 each for about 0.6 mV of VT
sigma per device. Weak inversion at L = 1u keeps
VGS near 0.34 V at ss, -40 C, which leaves about
0.16 V across the tail at INP = INN = 0.5 V.} 300 360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 450 700 0 0 {name=MNT l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 670 0 1 {name=l33 lab=TAILN}
C {devices/lab_pin.sym} 430 700 0 0 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 470 730 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 470 700 0 1 {name=l36 lab=VSS}
T {Six fingers of the bias unit 2u/0.5u, 30 uA.
Knee near 80 mV at ss, -40 C, and 0.16 V is
left across it at INP = INN = 0.5 V there.} 560 680 0 0 0.2 0.2 {}

T {---- PMOS pair ----} 1150 -360 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -200 0 0 {name=MPT l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 -230 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1330 -200 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 1370 -170 0 1 {name=l39 lab=TAILP}
C {devices/lab_pin.sym} 1370 -200 0 1 {name=l40 lab=VDD}
T {Four fingers of the bias unit 5u/0.5u, 20 uA} 1290 -130 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MP1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l41 lab=TAILP}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l42 lab=INP}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l43 lab=DECN}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l44 lab=TAILP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MP2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l45 lab=TAILP}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l46 lab=INN}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l47 lab=DECP}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l48 lab=TAILP}
T {Input pair, 10 um2 each. 20u/0.5u for a low VSG,
so the pair still carries its tail current at a
1.02 V rail at typical. Each n-well sits on TAILP, so a rail step
does not reach the inputs through the gate-well
capacitance. Drains feed the decision nodes.} 1140 160 0 0 0.2 0.2 {}

T {---- Decision circuit ----} 1900 -360 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MDA l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 1 {name=l49 lab=DECP}
C {devices/lab_pin.sym} 1880 400 0 0 {name=l50 lab=DECP}
C {devices/lab_pin.sym} 1920 430 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1920 400 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MCA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l53 lab=DECP}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l54 lab=DECN}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MCB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 1 {name=l57 lab=DECN}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l58 lab=DECP}
C {devices/lab_pin.sym} 2520 430 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MDB l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l61 lab=DECN}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l62 lab=DECN}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l64 lab=VSS}
T {Diodes MDA and MDB take two 1u/1u fingers, the cross-coupled
MCA and MCB one finger. The width ratio of 0.5 keeps the loop
gain below one, so the hysteresis stays well under 0.5 mV, and
leaves enough net current to pull a saturated node back within
about 2 ns. A larger ratio adds gain but slows that recovery.} 1840 460 0 0 0.2 0.2 {}

T {Input-referred sigma at slice 0, typical, from the kit's VT mismatch
(3.9 mV um NMOS, 2.2 mV um PMOS) and the gm of each pair over the
0.49 mS of both input pairs: NMOS pair 0.56 mV, PMOS pair 0.35 mV,
loads and mirrors 0.54 mV each, diodes 1.03 mV, cross-coupled pair
0.72 mV, self-biased inputs through a preamp gain of 6.2, 0.82 mV
NMOS and 0.28 mV PMOS. In all 1.83 mV, or 3.7 mV at the rail.} 1840 600 0 0 0.2 0.2 {}

T {---- Self-biased gain stage ----} 3200 -360 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=MSP l=0.35u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 -230 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l66 lab=SELFBIAS}
C {devices/lab_pin.sym} 3320 -170 0 1 {name=l67 lab=SOURCEP}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 100 0 0 {name=MPB l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l69 lab=SOURCEP}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l70 lab=DECN}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l71 lab=SELFBIAS}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 100 0 0 {name=MPO l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 70 0 1 {name=l73 lab=SOURCEP}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l74 lab=DECP}
C {devices/lab_pin.sym} 3520 130 0 1 {name=l75 lab=OUTB}
C {devices/lab_pin.sym} 3520 100 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=MNB l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l77 lab=SELFBIAS}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l78 lab=DECN}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l79 lab=SOURCEN}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 400 0 0 {name=MNO l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 370 0 1 {name=l81 lab=OUTB}
C {devices/lab_pin.sym} 3480 400 0 0 {name=l82 lab=DECP}
C {devices/lab_pin.sym} 3520 430 0 1 {name=l83 lab=SOURCEN}
C {devices/lab_pin.sym} 3520 400 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 700 0 0 {name=MSN l=0.35u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 670 0 1 {name=l85 lab=SOURCEN}
C {devices/lab_pin.sym} 3280 700 0 0 {name=l86 lab=SELFBIAS}
C {devices/lab_pin.sym} 3320 730 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 3320 700 0 1 {name=l88 lab=VSS}
T {Tails MSP 6u/0.35u and MSN 3u/0.35u, gates on
SELFBIAS. They set about 20 uA at the trip point at
typical, 2 uA at ss, -40 C, 1.0 V and 33 uA at
ff, 105 C, 1.32 V.} 3400 -140 0 0 0.2 0.2 {}
T {Input devices 1u and 2u at 0.35u: short for speed
and a small gate load on DECP and DECN. OUTB falls
when DECP rises.} 3600 360 0 0 0.2 0.2 {}

T {---- Output inverter ----} 3900 -360 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 100 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 70 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 3980 100 0 0 {name=l90 lab=OUTB}
C {devices/lab_pin.sym} 4020 130 0 1 {name=l91 lab=OUT}
C {devices/lab_pin.sym} 4020 100 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 400 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 370 0 1 {name=l93 lab=OUT}
C {devices/lab_pin.sym} 3980 400 0 0 {name=l94 lab=OUTB}
C {devices/lab_pin.sym} 4020 430 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 4020 400 0 1 {name=l96 lab=VSS}
T {Near minimum, for a small load on OUTB.
Drives about 5 fF of latch gate.} 3940 460 0 0 0.2 0.2 {}
