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
L 4 -130 120 130 120 {}
L 4 -130 -20 -130 120 {}
L 4 130 -20 130 120 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 125 0 0 0.2 0.2 {hcenter=true}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDD dir=inout}
L 7 -150 0 -130 0 {}
T {VDD} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 7 -150 20 -130 20 {}
T {VSS} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=EN dir=in}
L 7 -150 40 -130 40 {}
T {EN} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=EN_I dir=out}
L 7 -150 60 -130 60 {}
T {EN_I} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=ENB_I dir=out}
L 7 -150 80 -130 80 {}
T {ENB_I} -125 74 0 0 0.2 0.2 {}
