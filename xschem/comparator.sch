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
N 1220 -200 1220 -230 {lab=VDD}
N 1220 -230 1220 -300 {lab=VDD}
N 940 -200 940 -230 {lab=VDD}
N 940 -230 940 -300 {lab=VDD}
N 20 -200 160 -200 {lab=LOADP}
N 160 -200 220 -200 {lab=LOADP}
N 160 -200 160 -120 {lab=LOADP}
N 160 -120 260 -120 {lab=LOADP}
N 980 -200 1040 -200 {lab=LOADN}
N 1040 -200 1180 -200 {lab=LOADN}
N 1040 -200 1040 -120 {lab=LOADN}
N 1040 -120 940 -120 {lab=LOADN}
N 260 -170 260 -120 {lab=LOADP}
N 260 -120 260 -30 {lab=LOADP}
N 940 -170 940 -120 {lab=LOADN}
N 940 -120 940 -30 {lab=LOADN}
N 160 0 220 0 {lab=VBC}
N 260 0 370 0 {lab=VSS}
N 940 0 830 0 {lab=VSS}
N 260 30 260 170 {lab=DRAINP}
N 940 30 940 170 {lab=DRAINN}
N 120 200 220 200 {lab=INP}
N 980 200 1080 200 {lab=INN}
N 260 200 370 200 {lab=VSS}
N 940 200 830 200 {lab=VSS}
N 260 230 260 280 {lab=TAILN}
N 260 280 600 280 {lab=TAILN}
N 600 280 940 280 {lab=TAILN}
N 940 280 940 230 {lab=TAILN}
N 600 280 600 370 {lab=TAILN}
N 480 400 560 400 {lab=VBN}
N 600 400 600 430 {lab=VSS}
N 600 430 600 500 {lab=VSS}
N -20 -170 -20 560 {lab=DECP}
N -20 560 2080 560 {lab=DECP}
N 1220 -170 1220 340 {lab=DECN}
N 1220 340 1360 340 {lab=DECN}
N 1700 -200 1700 -230 {lab=VDD}
N 1700 -230 1700 -300 {lab=VDD}
N 1600 -200 1660 -200 {lab=VBP}
N 1560 0 1560 -30 {lab=TAILP}
N 1840 0 1840 -30 {lab=TAILP}
N 1560 -30 1560 -120 {lab=TAILP}
N 1560 -120 1700 -120 {lab=TAILP}
N 1700 -120 1840 -120 {lab=TAILP}
N 1840 -120 1840 -30 {lab=TAILP}
N 1700 -170 1700 -120 {lab=TAILP}
N 1980 400 1980 430 {lab=VSS}
N 1980 430 1980 500 {lab=VSS}
N 1780 400 1780 430 {lab=VSS}
N 1780 430 1780 500 {lab=VSS}
N 1620 400 1620 430 {lab=VSS}
N 1620 430 1620 500 {lab=VSS}
N 1420 400 1420 430 {lab=VSS}
N 1420 430 1420 500 {lab=VSS}
N 1560 30 1560 200 {lab=DECN}
N 1560 200 1560 320 {lab=DECN}
N 1560 320 1560 340 {lab=DECN}
N 1360 340 1420 340 {lab=DECN}
N 1420 340 1560 340 {lab=DECN}
N 1560 340 1620 340 {lab=DECN}
N 1420 370 1420 340 {lab=DECN}
N 1620 370 1620 340 {lab=DECN}
N 1380 400 1360 400 {lab=DECN}
N 1360 400 1360 340 {lab=DECN}
N 1840 30 1840 300 {lab=DECP}
N 1840 300 1840 340 {lab=DECP}
N 1780 340 1840 340 {lab=DECP}
N 1840 340 1980 340 {lab=DECP}
N 1980 340 2040 340 {lab=DECP}
N 2040 340 2080 340 {lab=DECP}
N 1780 370 1780 340 {lab=DECP}
N 1980 370 1980 340 {lab=DECP}
N 2020 400 2040 400 {lab=DECP}
N 2040 400 2040 340 {lab=DECP}
N 2080 340 2080 560 {lab=DECP}
N 1660 400 1680 400 {lab=DECP}
N 1680 400 1680 300 {lab=DECP}
N 1680 300 1840 300 {lab=DECP}
N 1740 400 1720 400 {lab=DECN}
N 1720 400 1720 320 {lab=DECN}
N 1720 320 1560 320 {lab=DECN}
N 2780 -200 2780 -230 {lab=VDD}
N 2780 -230 2780 -300 {lab=VDD}
N 2780 400 2780 430 {lab=VSS}
N 2780 430 2780 470 {lab=VSS}
N 2520 0 2630 0 {lab=VDD}
N 3040 0 2930 0 {lab=VDD}
N 2520 200 2630 200 {lab=VSS}
N 3040 200 2930 200 {lab=VSS}
N 2520 -30 2520 -80 {lab=SOURCEP}
N 2520 -80 2780 -80 {lab=SOURCEP}
N 2780 -80 3040 -80 {lab=SOURCEP}
N 3040 -80 3040 -30 {lab=SOURCEP}
N 2780 -170 2780 -80 {lab=SOURCEP}
N 2520 230 2520 280 {lab=SOURCEN}
N 2520 280 2780 280 {lab=SOURCEN}
N 2780 280 3040 280 {lab=SOURCEN}
N 3040 280 3040 230 {lab=SOURCEN}
N 2780 370 2780 280 {lab=SOURCEN}
N 1560 200 2440 200 {lab=DECN}
N 2480 0 2440 0 {lab=DECN}
N 2440 0 2440 200 {lab=DECN}
N 2440 200 2480 200 {lab=DECN}
N 2520 30 2520 100 {lab=SELFBIAS}
N 2520 100 2520 170 {lab=SELFBIAS}
N 2520 100 2700 100 {lab=SELFBIAS}
N 2700 100 2700 -200 {lab=SELFBIAS}
N 2700 -200 2740 -200 {lab=SELFBIAS}
N 2700 100 2700 400 {lab=SELFBIAS}
N 2700 400 2740 400 {lab=SELFBIAS}
N 3080 0 3120 0 {lab=DECP}
N 3120 0 3120 200 {lab=DECP}
N 3120 200 3080 200 {lab=DECP}
N 2080 560 3120 560 {lab=DECP}
N 3120 560 3120 200 {lab=DECP}
N 3040 30 3040 100 {lab=OUTB}
N 3040 100 3040 170 {lab=OUTB}
N 3560 0 3560 -30 {lab=VDD}
N 3560 -30 3560 -300 {lab=VDD}
N 3560 200 3560 230 {lab=VSS}
N 3560 230 3560 270 {lab=VSS}
N 3040 100 3500 100 {lab=OUTB}
N 3520 0 3500 0 {lab=OUTB}
N 3500 0 3500 100 {lab=OUTB}
N 3500 100 3500 200 {lab=OUTB}
N 3500 200 3520 200 {lab=OUTB}
N 3560 30 3560 100 {lab=OUT}
N 3560 100 3560 170 {lab=OUT}
N 3560 100 3640 100 {lab=OUT}
N -200 -300 -20 -300 {lab=VDD}
N -20 -300 260 -300 {lab=VDD}
N 260 -300 940 -300 {lab=VDD}
N 940 -300 1220 -300 {lab=VDD}
N 1220 -300 1700 -300 {lab=VDD}
N 1700 -300 2780 -300 {lab=VDD}
N 2780 -300 3560 -300 {lab=VDD}
N 400 500 600 500 {lab=VSS}
N 600 500 1420 500 {lab=VSS}
N 1420 500 1620 500 {lab=VSS}
N 1620 500 1780 500 {lab=VSS}
N 1780 500 1980 500 {lab=VSS}
T {ports} -300 -420 0 0 0.35 0.35 {}
T {NMOS pair, cascodes and PMOS mirrors} -40 -420 0 0 0.35 0.35 {}
T {Diode loads and 1:1 mirrors, 4u/0.5u. Kept small
on purpose: the LOADP and LOADN pole sets much of
the recovery time. The price is a larger share of
the input sigma than the input pair takes.} 420 -250 0 0 0.2 0.2 {}
T {Cascodes, 10u/0.5u. Wide for a low VGS, so that VBC
alone sets the input drains, which then follow
neither VDD nor the decision nodes.} 420 -50 0 0 0.2 0.2 {}
T {Input pair, 40 um2 each for about 0.6 mV of VT
sigma per device. Weak inversion at L = 1u keeps
VGS near 0.34 V at ss, -40 C, which leaves about
0.16 V across the tail at INP = INN = 0.5 V.} 420 130 0 0 0.2 0.2 {}
T {Six fingers of the bias unit 2u/0.5u, 30 uA.
Knee near 80 mV at ss, -40 C, and 0.16 V is
left across it at INP = INN = 0.5 V there.} 710 380 0 0 0.2 0.2 {}
T {PMOS pair} 1500 -420 0 0 0.35 0.35 {}
T {Four fingers of the bias unit 5u/0.5u, 20 uA} 1800 -210 0 0 0.2 0.2 {}
T {Input pair, 10 um2 each. 20u/0.5u for a low VSG,
so the pair still carries its tail current at a
1.02 V rail at typical. Each n-well sits on TAILP, so a rail step
does not reach the inputs through the gate-well
capacitance. Drains feed the decision nodes.} 1940 -30 0 0 0.2 0.2 {}
T {decision circuit} 2100 380 0 0 0.35 0.35 {}
T {Diodes MDA and MDB take two 1u/1u fingers, the cross-coupled
MCA and MCB one finger. The width ratio of 0.5 keeps the loop
gain below one, so the hysteresis stays well under 0.5 mV, and
leaves enough net current to pull a saturated node back within
about 2 ns. A larger ratio adds gain but slows that recovery.} 1360 600 0 0 0.2 0.2 {}
T {Input-referred sigma at slice 0, typical, from the kit's VT mismatch
(3.9 mV um NMOS, 2.2 mV um PMOS) and the gm of each pair over the
0.49 mS of both input pairs: NMOS pair 0.56 mV, PMOS pair 0.35 mV,
loads and mirrors 0.54 mV each, diodes 1.03 mV, cross-coupled pair
0.72 mV, self-biased inputs through a preamp gain of 6.2, 0.69 mV
NMOS and 0.32 mV PMOS. In all 1.79 mV, or 3.6 mV at the rail.} 1360 700 0 0 0.2 0.2 {}
T {self-biased gain stage} 2400 -420 0 0 0.35 0.35 {}
T {Tails MSP 4.2u/0.35u and MSN 2.1u/0.35u, gates on
SELFBIAS. Wider tails only sit deeper in triode and
weaken the stage's own feedback: twice this width
was 0.4 ns slower at ss, -40 C.} 2900 -260 0 0 0.2 0.2 {}
T {Input devices NMOS 1.4u/0.35u and PMOS 3u/0.18u, each
length the one of most current per gate capacitance at
ss, -40 C (NMOS current falls at shorter lengths). OUTB
falls when DECP rises.} 3150 130 0 0 0.2 0.2 {}
T {output inverter} 3440 -420 0 0 0.35 0.35 {}
T {Small, for a light load on OUTB. The NMOS is twice
the PMOS, so that the threshold lies low and a rising
OUTB (the rail falling through the threshold) switches
early, at some cost to the rising rail.} 3630 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MPL1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 1 {name=MPM1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPM2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 1 {name=MPL2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNC1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 1 {name=MNC2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MN1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 1 {name=MN2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 400 0 0 {name=MNT l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -200 0 0 {name=MPT l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=MP1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 0 0 1 {name=MP2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 1 {name=MDA l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 400 0 0 {name=MCA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 400 0 1 {name=MCB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MDB l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -200 0 0 {name=MSP l=0.35u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MPB l=0.18u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 0 0 1 {name=MPO l=0.18u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 200 0 0 {name=MNB l=0.35u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 200 0 1 {name=MNO l=0.35u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 400 0 0 {name=MSN l=0.35u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3540 0 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3540 200 0 0 {name=MIN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/iopin.sym} -200 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 400 500 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 120 200 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 1080 200 0 1 {name=p4 lab=INN}
C {devices/ipin.sym} 480 400 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} 1600 -200 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} 160 0 0 0 {name=p7 lab=VBC}
C {devices/opin.sym} 3640 100 0 0 {name=p8 lab=OUT}
C {devices/lab_pin.sym} 980 0 0 1 {name=l1 lab=VBC}
C {devices/lab_pin.sym} 370 0 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 830 0 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 370 200 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 830 200 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l7 lab=INN}
C {devices/lab_pin.sym} 2780 470 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 2630 0 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 2930 0 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 2630 200 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 2930 200 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 3560 270 0 1 {name=l13 lab=VSS}
C {devices/lab_wire.sym} 120 -200 0 0 {name=l14 sig_type=std_logic lab=LOADP}
C {devices/lab_wire.sym} 1160 -200 0 0 {name=l15 sig_type=std_logic lab=LOADN}
C {devices/lab_wire.sym} 260 100 0 0 {name=l16 sig_type=std_logic lab=DRAINP}
C {devices/lab_wire.sym} 940 100 0 0 {name=l17 sig_type=std_logic lab=DRAINN}
C {devices/lab_wire.sym} 420 280 0 0 {name=l18 sig_type=std_logic lab=TAILN}
C {devices/lab_wire.sym} 1640 -120 0 0 {name=l19 sig_type=std_logic lab=TAILP}
C {devices/lab_wire.sym} 700 560 0 0 {name=l20 sig_type=std_logic lab=DECP}
C {devices/lab_wire.sym} 1300 340 0 0 {name=l21 sig_type=std_logic lab=DECN}
C {devices/lab_wire.sym} 2640 -80 0 0 {name=l22 sig_type=std_logic lab=SOURCEP}
C {devices/lab_wire.sym} 2640 280 0 0 {name=l23 sig_type=std_logic lab=SOURCEN}
C {devices/lab_wire.sym} 2680 100 0 0 {name=l24 sig_type=std_logic lab=SELFBIAS}
C {devices/lab_wire.sym} 3440 100 0 0 {name=l25 sig_type=std_logic lab=OUTB}
