v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IN dir=inout}
L 4 -100 -60 -80 -60 {}
T {IN} -75 -65 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTD dir=inout}
L 4 80 -40 100 -40 {}
T {OUTD} 75 -45 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=OUTS dir=inout}
L 4 80 40 100 40 {}
T {OUTS} 75 35 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VBCS dir=inout}
L 4 -100 -20 -80 -20 {}
T {VBCS} -75 -25 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VBCG dir=inout}
L 4 -100 20 -80 20 {}
T {VBCG} -75 15 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBB dir=inout}
L 4 -100 60 -80 60 {}
T {VBB} -75 55 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {VSS} 5 62 0 0 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=CC0 dir=inout}
L 4 -60 80 -60 100 {}
T {CC0} -64 78 3 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=CC1 dir=inout}
L 4 -40 80 -40 100 {}
T {CC1} -44 78 3 0 0.15 0.15 {}
B 5 -22.5 97.5 -17.5 102.5 {name=CC2 dir=inout}
L 4 -20 80 -20 100 {}
T {CC2} -24 78 3 0 0.15 0.15 {}
B 5 17.5 97.5 22.5 102.5 {name=CC3 dir=inout}
L 4 20 80 20 100 {}
T {CC3} 16 78 3 0 0.15 0.15 {}
B 5 37.5 97.5 42.5 102.5 {name=CC4 dir=inout}
L 4 40 80 40 100 {}
T {CC4} 36 78 3 0 0.15 0.15 {}
T {@symname} -70 85 0 0 0.25 0.25 {}
T {@name} -70 -105 0 0 0.25 0.25 {}
