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
L 4 -130 240 130 240 {}
L 4 -130 -20 -130 240 {}
L 4 130 -20 130 240 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 245 0 0 0.2 0.2 {hcenter=true}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDD dir=inout}
L 7 -150 0 -130 0 {}
T {VDD} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=VSS dir=inout}
L 7 -150 20 -130 20 {}
T {VSS} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=S dir=inout}
L 7 -150 40 -130 40 {}
T {S} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=D1 dir=inout}
L 7 -150 60 -130 60 {}
T {D1} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=D2 dir=inout}
L 7 -150 80 -130 80 {}
T {D2} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=VG dir=out}
L 7 -150 100 -130 100 {}
T {VG} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=DRIVE dir=inout}
L 7 -150 120 -130 120 {}
T {DRIVE} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=TRIP dir=in}
L 7 -150 140 -130 140 {}
T {TRIP} -125 134 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=EN_I dir=in}
L 7 -150 160 -130 160 {}
T {EN_I} -125 154 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=ENB_I dir=in}
L 7 -150 180 -130 180 {}
T {ENB_I} -125 174 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=IB dir=in}
L 7 -150 200 -130 200 {}
T {IB} -125 194 0 0 0.2 0.2 {}
