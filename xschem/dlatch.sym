v {xschem version=3.4.4 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------
dlatch.sym  symbol of the static D-latch
------------------------------------------------------------} -130 -150 0 0 0.2 0.2 {hide=true}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 70 20 90 20 {}
L 4 -70 30 -60 40 {}
L 4 -60 40 -70 50 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VDD dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=VSS dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=D dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=CLK dir=in}
B 5 87.5 17.5 92.5 22.5 {name=Q dir=out}
T {VDD} -65 -47 0 0 0.2 0.2 {}
T {VSS} -65 -27 0 0 0.2 0.2 {}
T {D} -65 13 0 0 0.2 0.2 {}
T {CLK} -55 33 0 0 0.2 0.2 {}
T {Q} 65 13 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.25 0.25 {hcenter=true}
