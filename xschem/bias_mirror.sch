v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
bias_mirror.sch
Bias mirror for the comparator tails and cascodes
------------------------------------------------} -300 -560 0 0 0.4 0.4 {}
N -200 120 -40 120 {lab=IBIAS}
N -40 120 20 120 {lab=IBIAS}
N 20 120 20 250 {lab=IBIAS}
N -20 280 -40 280 {lab=IBIAS}
N -40 280 -40 120 {lab=IBIAS}
N 20 280 20 310 {lab=VSS}
N 20 310 20 460 {lab=VSS}
N 20 120 270 120 {lab=IBIAS}
N 330 120 500 120 {lab=VBN}
N 500 120 500 250 {lab=VBN}
N 500 310 500 460 {lab=VSS}
N 500 120 660 120 {lab=VBN}
N 660 120 820 120 {lab=VBN}
N 660 120 660 60 {lab=VBN}
N 660 60 700 60 {lab=VBN}
N 820 120 820 280 {lab=VBN}
N 820 280 880 280 {lab=VBN}
N 920 280 920 310 {lab=VSS}
N 920 310 920 460 {lab=VSS}
N 920 -140 920 -170 {lab=VDD}
N 920 -170 920 -260 {lab=VDD}
N 920 -110 920 -40 {lab=VBP}
N 920 -40 920 250 {lab=VBP}
N 960 -140 1040 -140 {lab=VBP}
N 1040 -140 1120 -140 {lab=VBP}
N 1040 -140 1040 -40 {lab=VBP}
N 1040 -40 920 -40 {lab=VBP}
N 1040 -40 1120 -40 {lab=VBP}
N 1120 -230 1120 -260 {lab=VDD}
N 1120 -170 1120 -140 {lab=VBP}
N 1120 -140 1280 -140 {lab=VBP}
N 1320 -140 1320 -170 {lab=VDD}
N 1320 -170 1320 -260 {lab=VDD}
N 1320 -110 1320 40 {lab=VBC}
N 1320 40 1320 160 {lab=VBC}
N 1320 160 1320 250 {lab=VBC}
N 1280 280 1260 280 {lab=VBC}
N 1260 280 1260 160 {lab=VBC}
N 1260 160 1320 160 {lab=VBC}
N 1320 280 1320 310 {lab=VSS}
N 1320 310 1320 460 {lab=VSS}
N 1320 40 1800 40 {lab=VBC}
N 1800 40 1800 250 {lab=VBC}
N 1800 40 1900 40 {lab=VBC}
N 1800 310 1800 460 {lab=VSS}
N -200 -260 920 -260 {lab=VDD}
N 920 -260 1120 -260 {lab=VDD}
N 1120 -260 1320 -260 {lab=VDD}
N -200 460 20 460 {lab=VSS}
N 20 460 500 460 {lab=VSS}
N 500 460 920 460 {lab=VSS}
N 920 460 1320 460 {lab=VSS}
N 1320 460 1800 460 {lab=VSS}
T {ports} -300 -370 0 0 0.35 0.35 {}
T {NMOS reference} -40 -370 0 0 0.35 0.35 {}
T {Unit finger 2u/0.5u, the same as every NMOS tail,
so a tail ratio is a finger count. Short, so that
the fifteen tail gates on VBN charge in tens of ns.} 130 260 0 0 0.2 0.2 {}
T {About 10 kohm. Carries no DC current; with CBN it
filters the tail kickback of fifteen comparators
off the VBN line.} 170 160 0 0 0.2 0.2 {}
T {About 0.5 pF, VBN held to VSS. Kept small: 2.4 pF
delayed the start of the self-biased stages at ss,
-40 C past 250 ns} 630 270 0 0 0.2 0.2 {}
T {PMOS reference} 560 -370 0 0 0.35 0.35 {}
T {Copy of MB1, 10 uA into the PMOS diode} 1020 270 0 0 0.2 0.2 {}
T {Unit finger 5u/0.5u, the same as the PMOS
tail. Wide for a low source-gate drop, so
the PMOS tail keeps its current down to a
1.02 V rail at typical.} 560 -170 0 0 0.2 0.2 {}
T {About 0.1 pF. VBP held to VDD, so the PMOS tails
keep their current through a rail step} 1000 -310 0 0 0.2 0.2 {}
T {cascode bias} 1240 -370 0 0 0.35 0.35 {}
T {Copy of MB3, 10 uA into the VBC diode} 1390 -150 0 0 0.2 0.2 {}
T {Long and narrow, in strong inversion, so VBC
moves with the cascode VGS over the corners.
The NMOS input drains land at 0.27 V at ss,
-40 C, 1.0 V, at 0.39 V at typical and at
0.53 V at ff, 105 C, 1.32 V.} 1420 250 0 0 0.2 0.2 {}
T {About 0.1 pF, small so that VBC settles soon
after the rail at start-up. Holds VBC to VSS,
so the input drains do not follow a rail step.} 1760 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MB1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 120 3 0 {name=RBN w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 500 280 0 0 {name=CBN model=cap_cmim w=18.0e-6 l=18.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 280 0 0 {name=MB2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -140 0 1 {name=MB3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1120 -200 0 0 {name=CBP model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -140 0 0 {name=MB4 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 280 0 0 {name=MB5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 280 0 0 {name=CBC model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {devices/iopin.sym} -200 -260 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 460 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 120 0 0 {name=p3 lab=IBIAS}
C {devices/opin.sym} 700 60 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} 1120 -40 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} 1900 40 0 0 {name=p6 lab=VBC}
