v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 100 130 100 {}
L 4 -130 -20 -130 100 {}
L 4 130 -20 130 100 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
B 5 -152.5 -2.5 -147.5 2.5 {name=VBG dir=inout}
L 7 -150 0 -130 0 {}
T {VBG} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VA dir=inout}
L 7 -150 20 -130 20 {}
T {VA} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=VB dir=inout}
L 7 -150 40 -130 40 {}
T {VB} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=VSS dir=inout}
L 7 -150 60 -130 60 {}
T {VSS} -125 54 0 0 0.2 0.2 {}
