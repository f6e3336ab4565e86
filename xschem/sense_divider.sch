v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------
sense_divider.sch  rail to half-rail sense divider
-------------------------------------------------------------} -300 -260 0 0 0.3 0.3 {}
T {1.86 kohm in all: 0.64 mA at 1.2 V holds the
VSENSE time constant near 1 ns at ss_cold with 1.5 pF} -300 -160 0 0 0.2 0.2 {}
T {1320 um2 each for 1 mV of ratio sigma at the rail} 40 -60 0 0 0.2 0.2 {}
T {equal twin of RTOP} 40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -60 0 0 {name=RTOP w=44e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 70 0 0 {name=RBOT w=44e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 lab=VSENSE}
C {devices/lab_pin.sym} 0 40 0 0 {name=l3 lab=VSENSE}
C {devices/lab_pin.sym} 0 100 0 0 {name=l4 lab=VSS}
C {devices/iopin.sym} -280 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -280 -30 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -280 0 0 0 {name=p3 lab=VSENSE}
