v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 80 -220 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -220 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=PD dir=inout}
L 4 -100 -200 -80 -200 {}
T {PD} -75 -205 0 0 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=VBCS dir=inout}
L 4 80 -160 100 -160 {}
T {VBCS} 75 -165 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=VBCG dir=inout}
L 4 80 -120 100 -120 {}
T {VBCG} 75 -125 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=VBB dir=inout}
L 4 80 -80 100 -80 {}
T {VBB} 75 -85 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VBF dir=inout}
L 4 80 -40 100 -40 {}
T {VBF} 75 -45 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBM dir=inout}
L 4 80 0 100 0 {}
T {VBM} 75 -5 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VBN dir=inout}
L 4 80 40 100 40 {}
T {VBN} 75 35 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=VBT dir=inout}
L 4 80 80 100 80 {}
T {VBT} 75 75 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=VDD dir=inout}
L 4 80 120 100 120 {}
T {VDD} 75 115 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=VSS dir=inout}
L 4 80 160 100 160 {}
T {VSS} 75 155 0 1 0.2 0.2 {}
T {@symname} -70 225 0 0 0.25 0.25 {}
T {@name} -70 -245 0 0 0.25 0.25 {}
