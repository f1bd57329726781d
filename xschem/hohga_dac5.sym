v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
L 4 -80 -180 -100 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=VDD dir=inout}
T {VDD} -75 -185 0 0 0.2 0.2 {}
L 4 -80 -140 -100 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VSS dir=inout}
T {VSS} -75 -145 0 0 0.2 0.2 {}
L 4 -80 -100 -100 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=PB dir=inout}
T {PB} -75 -105 0 0 0.2 0.2 {}
L 4 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CASP dir=inout}
T {CASP} -75 -65 0 0 0.2 0.2 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=NG dir=inout}
T {NG} -75 -25 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=D4 dir=inout}
T {D4} -75 15 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=D3 dir=inout}
T {D3} -75 55 0 0 0.2 0.2 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=D2 dir=inout}
T {D2} -75 95 0 0 0.2 0.2 {}
L 4 -80 140 -100 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=D1 dir=inout}
T {D1} -75 135 0 0 0.2 0.2 {}
L 4 -80 180 -100 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=D0 dir=inout}
T {D0} -75 175 0 0 0.2 0.2 {}
L 4 80 -180 100 -180 {}
B 5 97.5 -182.5 102.5 -177.5 {name=P dir=inout}
T {P} 65 -185 0 1 0.2 0.2 {}
L 4 80 -140 100 -140 {}
B 5 97.5 -142.5 102.5 -137.5 {name=B2 dir=inout}
T {B2} 65 -145 0 1 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=C1 dir=inout}
T {C1} 65 -105 0 1 0.2 0.2 {}
T {@symname} -40 -220 0 0 0.25 0.25 {}
T {@name} -40 205 0 0 0.2 0.2 {}
