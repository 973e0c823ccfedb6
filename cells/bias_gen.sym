v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -240 80 -240 {}
L 4 80 -240 80 240 {}
L 4 80 240 -80 240 {}
L 4 -80 240 -80 -240 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=PD dir=inout}
L 4 -100 -220 -80 -220 {}
T {PD} -75 -225 0 0 0.2 0.2 {}
B 5 97.5 -182.5 102.5 -177.5 {name=VBCS dir=inout}
L 4 80 -180 100 -180 {}
T {VBCS} 75 -185 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=VBCG dir=inout}
L 4 80 -140 100 -140 {}
T {VBCG} 75 -145 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=VBB dir=inout}
L 4 80 -100 100 -100 {}
T {VBB} 75 -105 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VBF dir=inout}
L 4 80 -60 100 -60 {}
T {VBF} 75 -65 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VBM dir=inout}
L 4 80 -20 100 -20 {}
T {VBM} 75 -25 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VBN dir=inout}
L 4 80 20 100 20 {}
T {VBN} 75 15 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VBT dir=inout}
L 4 80 60 100 60 {}
T {VBT} 75 55 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VLO dir=inout}
L 4 80 100 100 100 {}
T {VLO} 75 95 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=VDD dir=inout}
L 4 80 140 100 140 {}
T {VDD} 75 135 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=VSS dir=inout}
L 4 80 180 100 180 {}
T {VSS} 75 175 0 1 0.2 0.2 {}
T {@symname} -70 245 0 0 0.25 0.25 {}
T {@name} -70 -265 0 0 0.25 0.25 {}
