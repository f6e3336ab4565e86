v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
comparator.sch
Full-swing flash comparator, continuous time
------------------------------------------------} -300 -640 0 0 0.4 0.4 {}
N 260 -200 260 -230 {lab=VDD}
N 260 -230 260 -300 {lab=VDD}
N -20 -200 -20 -230 {lab=VDD}
N -20 -230 -20 -300 {lab=VDD}
N 1020 -200 1020 -230 {lab=VDD}
N 1020 -230 1020 -300 {lab=VDD}
N 740 -200 740 -230 {lab=VDD}
N 740 -230 740 -300 {lab=VDD}
N 20 -200 160 -200 {lab=LOADP}
N 160 -200 220 -200 {lab=LOADP}
N 160 -200 160 -120 {lab=LOADP}
N 160 -120 260 -120 {lab=LOADP}
N 780 -200 840 -200 {lab=LOADN}
N 840 -200 980 -200 {lab=LOADN}
N 840 -200 840 -120 {lab=LOADN}
N 840 -120 740 -120 {lab=LOADN}
N 260 -170 260 -120 {lab=LOADP}
N 260 -120 260 -30 {lab=LOADP}
N 740 -170 740 -120 {lab=LOADN}
N 740 -120 740 -30 {lab=LOADN}
N 160 0 220 0 {lab=VBC}
N 260 30 260 170 {lab=DRAINP}
N 740 30 740 170 {lab=DRAINN}
N 120 200 220 200 {lab=INP}
N 780 200 880 200 {lab=INN}
N 260 230 260 280 {lab=TAILN}
N 260 280 500 280 {lab=TAILN}
N 500 280 740 280 {lab=TAILN}
N 740 280 740 230 {lab=TAILN}
N 500 280 500 370 {lab=TAILN}
N 400 400 460 400 {lab=VBN}
N 500 400 500 430 {lab=VSS}
N 500 430 500 500 {lab=VSS}
N -20 -170 -20 560 {lab=DECP}
N -20 560 1880 560 {lab=DECP}
N 1020 -170 1020 340 {lab=DECN}
N 1020 340 1160 340 {lab=DECN}
N 1500 -200 1500 -230 {lab=VDD}
N 1500 -230 1500 -300 {lab=VDD}
N 1400 -200 1460 -200 {lab=VBP}
N 1360 0 1360 -30 {lab=TAILP}
N 1640 0 1640 -30 {lab=TAILP}
N 1360 -30 1360 -120 {lab=TAILP}
N 1360 -120 1500 -120 {lab=TAILP}
N 1500 -120 1640 -120 {lab=TAILP}
N 1640 -120 1640 -30 {lab=TAILP}
N 1500 -170 1500 -120 {lab=TAILP}
N 1780 400 1780 430 {lab=VSS}
N 1780 430 1780 500 {lab=VSS}
N 1580 400 1580 430 {lab=VSS}
N 1580 430 1580 500 {lab=VSS}
N 1420 400 1420 430 {lab=VSS}
N 1420 430 1420 500 {lab=VSS}
N 1220 400 1220 430 {lab=VSS}
N 1220 430 1220 500 {lab=VSS}
N 1360 30 1360 200 {lab=DECN}
N 1360 200 1360 320 {lab=DECN}
N 1360 320 1360 340 {lab=DECN}
N 1160 340 1220 340 {lab=DECN}
N 1220 340 1360 340 {lab=DECN}
N 1360 340 1420 340 {lab=DECN}
N 1220 370 1220 340 {lab=DECN}
N 1420 370 1420 340 {lab=DECN}
N 1180 400 1160 400 {lab=DECN}
N 1160 400 1160 340 {lab=DECN}
N 1640 30 1640 300 {lab=DECP}
N 1640 300 1640 340 {lab=DECP}
N 1580 340 1640 340 {lab=DECP}
N 1640 340 1780 340 {lab=DECP}
N 1780 340 1840 340 {lab=DECP}
N 1840 340 1880 340 {lab=DECP}
N 1580 370 1580 340 {lab=DECP}
N 1780 370 1780 340 {lab=DECP}
N 1820 400 1840 400 {lab=DECP}
N 1840 400 1840 340 {lab=DECP}
N 1880 340 1880 560 {lab=DECP}
N 1460 400 1480 400 {lab=DECP}
N 1480 400 1480 300 {lab=DECP}
N 1480 300 1640 300 {lab=DECP}
N 1540 400 1520 400 {lab=DECN}
N 1520 400 1520 320 {lab=DECN}
N 1520 320 1360 320 {lab=DECN}
N 2520 -200 2520 -230 {lab=VDD}
N 2520 -230 2520 -300 {lab=VDD}
N 2520 400 2520 430 {lab=VSS}
N 2520 430 2520 470 {lab=VSS}
N 2320 -30 2320 -80 {lab=SOURCEP}
N 2320 -80 2520 -80 {lab=SOURCEP}
N 2520 -80 2720 -80 {lab=SOURCEP}
N 2720 -80 2720 -30 {lab=SOURCEP}
N 2520 -170 2520 -80 {lab=SOURCEP}
N 2320 230 2320 280 {lab=SOURCEN}
N 2320 280 2520 280 {lab=SOURCEN}
N 2520 280 2720 280 {lab=SOURCEN}
N 2720 280 2720 230 {lab=SOURCEN}
N 2520 370 2520 280 {lab=SOURCEN}
N 1360 200 2240 200 {lab=DECN}
N 2280 0 2240 0 {lab=DECN}
N 2240 0 2240 200 {lab=DECN}
N 2240 200 2280 200 {lab=DECN}
N 2320 30 2320 100 {lab=SELFBIAS}
N 2320 100 2320 170 {lab=SELFBIAS}
N 2320 100 2440 100 {lab=SELFBIAS}
N 2440 100 2440 -200 {lab=SELFBIAS}
N 2440 -200 2480 -200 {lab=SELFBIAS}
N 2440 100 2440 400 {lab=SELFBIAS}
N 2440 400 2480 400 {lab=SELFBIAS}
N 2760 0 2800 0 {lab=DECP}
N 2800 0 2800 200 {lab=DECP}
N 2800 200 2760 200 {lab=DECP}
N 1880 560 2800 560 {lab=DECP}
N 2800 560 2800 200 {lab=DECP}
N 2720 30 2720 100 {lab=OUTB}
N 2720 100 2720 170 {lab=OUTB}
N 3220 0 3220 -30 {lab=VDD}
N 3220 -30 3220 -300 {lab=VDD}
N 3220 200 3220 230 {lab=VSS}
N 3220 230 3220 270 {lab=VSS}
N 2720 100 3160 100 {lab=OUTB}
N 3180 0 3160 0 {lab=OUTB}
N 3160 0 3160 100 {lab=OUTB}
N 3160 100 3160 200 {lab=OUTB}
N 3160 200 3180 200 {lab=OUTB}
N 3220 30 3220 100 {lab=OUT}
N 3220 100 3220 170 {lab=OUT}
N 3220 100 3300 100 {lab=OUT}
N -200 -300 -20 -300 {lab=VDD}
N -20 -300 260 -300 {lab=VDD}
N 260 -300 740 -300 {lab=VDD}
N 740 -300 1020 -300 {lab=VDD}
N 1020 -300 1500 -300 {lab=VDD}
N 1500 -300 2520 -300 {lab=VDD}
N 2520 -300 3220 -300 {lab=VDD}
N 400 500 500 500 {lab=VSS}
N 500 500 1220 500 {lab=VSS}
N 1220 500 1420 500 {lab=VSS}
N 1420 500 1580 500 {lab=VSS}
N 1580 500 1780 500 {lab=VSS}
T {ports} -300 -420 0 0 0.35 0.35 {}
T {NMOS pair, cascodes and PMOS mirrors} -40 -420 0 0 0.35 0.35 {}
T {Diode loads and 1:1 mirrors, 4u/0.5u. Kept small
on purpose: the LOADP and LOADN pole sets much of
the recovery time. The price is a larger share of
the input sigma than the input pair takes.} 350 -250 0 0 0.2 0.2 {}
T {Cascodes, 10u/0.5u. Wide for a low VGS, so that VBC
alone sets the input drains, which then follow
neither VDD nor the decision nodes.} 350 -40 0 0 0.2 0.2 {}
T {Input pair, 40 um2 each for about 0.6 mV of VT
sigma per device. Weak inversion at L = 1u keeps
VGS near 0.34 V at ss, -40 C, which leaves about
0.16 V across the tail at INP = INN = 0.5 V.} 350 150 0 0 0.2 0.2 {}
T {Six fingers of the bias unit 2u/0.5u, 30 uA.
Knee near 80 mV at ss, -40 C, and 0.16 V is
left across it at INP = INN = 0.5 V there.} 600 380 0 0 0.2 0.2 {}
T {PMOS pair} 1300 -420 0 0 0.35 0.35 {}
T {Four fingers of the bias unit 5u/0.5u, 20 uA} 1600 -210 0 0 0.2 0.2 {}
T {Input pair, 10 um2 each. 20u/0.5u for a low VSG,
so the pair still carries its tail current at a
1.02 V rail at typical. Each n-well sits on TAILP, so a rail step
does not reach the inputs through the gate-well
capacitance. Drains feed the decision nodes.} 1740 -30 0 0 0.2 0.2 {}
T {decision circuit} 1900 380 0 0 0.35 0.35 {}
T {Diodes MDA and MDB take two 1u/1u fingers, the cross-coupled
MCA and MCB one finger. The width ratio of 0.5 keeps the loop
gain below one, so the hysteresis stays well under 0.5 mV, and
leaves enough net current to pull a saturated node back within
about 2 ns. A larger ratio adds gain but slows that recovery.} 1160 600 0 0 0.2 0.2 {}
T {Input-referred sigma at slice 0, typical, from the kit's VT mismatch
(3.9 mV um NMOS, 2.2 mV um PMOS) and the gm of each pair over the
0.49 mS of both input pairs: NMOS pair 0.56 mV, PMOS pair 0.35 mV,
loads and mirrors 0.54 mV each, diodes 1.03 mV, cross-coupled pair
0.72 mV, self-biased inputs through a preamp gain of 6.2, 0.82 mV
NMOS and 0.28 mV PMOS. In all 1.83 mV, or 3.7 mV at the rail.} 1160 700 0 0 0.2 0.2 {}
T {self-biased gain stage} 2200 -420 0 0 0.35 0.35 {}
T {Tails MSP 6u/0.35u and MSN 3u/0.35u, gates on
SELFBIAS. They set about 20 uA at the trip point at
typical, 2 uA at ss, -40 C, 1.0 V and 33 uA at
ff, 105 C, 1.32 V.} 2600 -260 0 0 0.2 0.2 {}
T {Input devices 1u and 2u at 0.35u: short for speed
and a small gate load on DECP and DECN. OUTB falls
when DECP rises.} 2830 130 0 0 0.2 0.2 {}
T {output inverter} 3100 -420 0 0 0.35 0.35 {}
T {Near minimum, for a small load on OUTB.
Drives about 5 fF of latch gate.} 3290 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MPL1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 1 {name=MPM1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPM2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 1 {name=MPL2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNC1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 1 {name=MNC2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MN1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 200 0 1 {name=MN2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=MNT l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -200 0 0 {name=MPT l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 0 0 0 {name=MP1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 0 0 1 {name=MP2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 1 {name=MDA l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 400 0 0 {name=MCA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 1 {name=MCB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MDB l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -200 0 0 {name=MSP l=0.35u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MPB l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 0 0 1 {name=MPO l=0.35u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MNB l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 200 0 1 {name=MNO l=0.35u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 400 0 0 {name=MSN l=0.35u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/iopin.sym} -200 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 400 500 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 120 200 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 880 200 0 1 {name=p4 lab=INN}
C {devices/ipin.sym} 400 400 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} 1400 -200 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} 160 0 0 0 {name=p7 lab=VBC}
C {devices/opin.sym} 3300 100 0 0 {name=p8 lab=OUT}
C {devices/lab_pin.sym} 780 0 0 1 {name=l1 lab=VBC}
C {devices/lab_pin.sym} 260 0 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 260 200 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 740 200 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l7 lab=INN}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 3220 270 0 1 {name=l13 lab=VSS}
C {devices/lab_wire.sym} 120 -200 0 0 {name=l14 sig_type=std_logic lab=LOADP}
C {devices/lab_wire.sym} 960 -200 0 0 {name=l15 sig_type=std_logic lab=LOADN}
C {devices/lab_wire.sym} 260 100 0 0 {name=l16 sig_type=std_logic lab=DRAINP}
C {devices/lab_wire.sym} 740 100 0 0 {name=l17 sig_type=std_logic lab=DRAINN}
C {devices/lab_wire.sym} 420 280 0 0 {name=l18 sig_type=std_logic lab=TAILN}
C {devices/lab_wire.sym} 1440 -120 0 0 {name=l19 sig_type=std_logic lab=TAILP}
C {devices/lab_wire.sym} 700 560 0 0 {name=l20 sig_type=std_logic lab=DECP}
C {devices/lab_wire.sym} 1100 340 0 0 {name=l21 sig_type=std_logic lab=DECN}
C {devices/lab_wire.sym} 2420 -80 0 0 {name=l22 sig_type=std_logic lab=SOURCEP}
C {devices/lab_wire.sym} 2420 280 0 0 {name=l23 sig_type=std_logic lab=SOURCEN}
C {devices/lab_wire.sym} 2420 100 0 0 {name=l24 sig_type=std_logic lab=SELFBIAS}
C {devices/lab_wire.sym} 3100 100 0 0 {name=l25 sig_type=std_logic lab=OUTB}
