v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=GP dir=inout}
L 4 -100 -80 -80 -80 {}
T {GP} -75 -85 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=GN dir=inout}
L 4 -100 -40 -80 -40 {}
T {GN} -75 -45 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=MIXP dir=inout}
L 4 80 -80 100 -80 {}
T {MIXP} 75 -85 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=MIXN dir=inout}
L 4 80 -40 100 -40 {}
T {MIXN} 75 -45 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBT dir=inout}
L 4 -100 0 -80 0 {}
T {VBT} -75 -5 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
L 4 -100 40 -80 40 {}
T {VSS} -75 35 0 0 0.2 0.2 {}
T {@symname} -60 105 0 0 0.25 0.25 {}
T {@name} -60 -125 0 0 0.25 0.25 {}
