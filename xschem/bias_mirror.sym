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
bias_mirror.sym
Bias mirror symbol
------------------------------------------------} -100 -200 0 0 0.2 0.2 {}
B 4 -100 -80 100 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 0 -100 0 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=IBIAS dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=VBN dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=VBP dir=out}
B 5 117.5 37.5 122.5 42.5 {name=VBC dir=out}
T {VDD} 5 -78 0 0 0.2 0.2 {}
T {VSS} 5 62 0 0 0.2 0.2 {}
T {IBIAS} -95 -8 0 0 0.2 0.2 {}
T {VBN} 95 -48 0 1 0.2 0.2 {}
T {VBP} 95 -8 0 1 0.2 0.2 {}
T {VBC} 95 32 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 20 0 0 0.25 0.25 {}
