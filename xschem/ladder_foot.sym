v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 50 60 50 {}
L 4 -60 -10 -60 50 {}
L 4 60 -10 60 50 {}
B 5 -82.5 7.5 -77.5 12.5 {name=FOOT dir=inout}
L 4 -80 10 -60 10 {}
T {FOOT} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.15 0.15 {}
T {@symname} -50 55 0 0 0.2 0.2 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
