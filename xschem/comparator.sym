v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------
comparator.sym
Full-swing comparator symbol
------------------------------------------------} -120 -220 0 0 0.2 0.2 {}
B 4 -120 -100 120 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 120 0 140 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=INP dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=INN dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VBN dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=VBP dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=VBC dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out}
T {VDD} 5 -98 0 0 0.2 0.2 {}
T {VSS} 5 82 0 0 0.2 0.2 {}
T {INP} -115 -68 0 0 0.2 0.2 {}
T {INN} -115 -28 0 0 0.2 0.2 {}
T {VBN} -115 12 0 0 0.2 0.2 {}
T {VBP} -115 52 0 0 0.2 0.2 {}
T {VBC} -115 82 0 0 0.2 0.2 {}
T {OUT} 115 -8 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 20 0 0 0.25 0.25 {}
