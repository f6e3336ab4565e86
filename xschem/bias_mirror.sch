v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
bias_mirror.sch
Bias mirror for the comparator tails and cascodes
------------------------------------------------} -300 -460 0 0 0.4 0.4 {}
T {---- Ports ----} -300 -340 0 0 0.35 0.35 {}
C {devices/iopin.sym} -260 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -260 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -260 -220 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} -260 -180 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} -260 -140 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} -260 -100 0 0 {name=p6 lab=VBC}

T {---- NMOS reference ----} -100 80 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {Unit finger 2u/0.5u, the same as every NMOS tail,
so a tail ratio is a finger count. Short, so that
the fifteen tail gates on VBN charge in tens of ns.} -100 260 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RBN w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=l5 lab=IBIAS}
C {devices/lab_pin.sym} 300 230 0 0 {name=l6 lab=VBN}
T {About 10 kohm. Carries no DC current; with CBN it
filters the tail kickback of fifteen comparators
off the VBN line.} 200 260 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 480 200 0 0 {name=CBN model=cap_cmim w=18.0e-6 l=18.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 1 {name=l7 lab=VBN}
C {devices/lab_pin.sym} 480 230 0 1 {name=l8 lab=VSS}
T {About 0.5 pF, VBN held to VSS} 440 320 0 0 0.2 0.2 {}

T {---- PMOS reference ----} 600 -220 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MB2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 680 200 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 720 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 1 {name=l12 lab=VSS}
T {Copy of MB1, 10 uA into the PMOS diode} 640 260 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MB3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l15 lab=VBP}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l16 lab=VDD}
T {Unit finger 5u/0.5u, the same as the PMOS
tail. Wide for a low source-gate drop, so
the PMOS tail keeps its current down to a
1.02 V rail at typical.} 600 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=CBP model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l18 lab=VBP}
T {About 0.1 pF. VBP held to VDD, so the PMOS tails
keep their current through a rail step} 860 -10 0 0 0.2 0.2 {}

T {---- Cascode bias ----} 1100 -220 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MB4 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l20 lab=VBP}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l21 lab=VBC}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l22 lab=VDD}
T {Copy of MB3, 10 uA into the VBC diode} 1140 -40 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MB5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l23 lab=VBC}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l24 lab=VBC}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l26 lab=VSS}
T {Long and narrow, in strong inversion, so VBC
moves with the cascode VGS over the corners.
The NMOS input drains land at 0.27 V at ss,
-40 C, 1.0 V, at 0.39 V at typical and at
0.53 V at ff, 105 C, 1.32 V.} 1100 260 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1450 200 0 0 {name=CBC model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 170 0 1 {name=l27 lab=VBC}
C {devices/lab_pin.sym} 1450 230 0 1 {name=l28 lab=VSS}
T {About 0.1 pF, small so that VBC settles soon
after the rail at start-up. Holds VBC to VSS,
so the input drains do not follow a rail step.} 1410 320 0 0 0.2 0.2 {}
