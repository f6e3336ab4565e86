v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------
sense_divider.sch  rail to half-rail sense divider
-------------------------------------------------------------} -300 -260 0 0 0.3 0.3 {}
T {0.8 kohm in all, 1.5 mA at 1.2 V. The fifteen comparator
inputs put about 3.3 pF on VSENSE, and their share changes
with which pair conducts, so the residual after compensation
shrinks only with the divider's own resistance.} -300 -160 0 0 0.2 0.2 {}
T {1880 um2 each, about 0.8 mV of ratio sigma at the rail} 40 -60 0 0 0.2 0.2 {}
T {equal twin of RTOP} 40 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -60 0 0 {name=RTOP w=80e-6 l=23.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 0 70 0 0 {name=RBOT w=80e-6 l=23.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {Compensation, 2.8 pF from the rail. It matches the share of the
comparator load that does not follow VSENSE, so a rail step moves
VSENSE by half at once and the resistors correct only the rest.
Sized on steps down and up at tt, ss_cold and ff_hot with the drawn
slices, which add about 27 fF of wiring each to VSENSE.} 160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -60 0 0 {name=CTOP model=cap_cmim w=43e-6 l=43e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l6 lab=VSENSE}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 lab=VSENSE}
C {devices/lab_pin.sym} 0 40 0 0 {name=l3 lab=VSENSE}
C {devices/lab_pin.sym} 0 100 0 0 {name=l4 lab=VSS}
C {devices/iopin.sym} -280 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -280 -30 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -280 0 0 0 {name=p3 lab=VSENSE}
