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
B 5 -102.5 -202.5 -97.5 -197.5 {name=LOP dir=inout}
L 4 -100 -200 -80 -200 {}
T {LOP} -75 -205 0 0 0.2 0.2 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=LON dir=inout}
L 4 -100 -160 -80 -160 {}
T {LON} -75 -165 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=MIXP dir=inout}
L 4 -100 40 -80 40 {}
T {MIXP} -75 35 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=MIXN dir=inout}
L 4 -100 80 -80 80 {}
T {MIXN} -75 75 0 0 0.2 0.2 {}
B 5 97.5 -202.5 102.5 -197.5 {name=IFP dir=inout}
L 4 80 -200 100 -200 {}
T {IFP} 75 -205 0 1 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=IFN dir=inout}
L 4 80 -160 100 -160 {}
T {IFN} 75 -165 0 1 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VLO dir=inout}
L 4 -100 -80 -80 -80 {}
T {VLO} -75 -85 0 0 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=VDD dir=inout}
L 4 80 120 100 120 {}
T {VDD} 75 115 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=VDDIF dir=inout}
L 4 80 160 100 160 {}
T {VDDIF} 75 155 0 1 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=VSS dir=inout}
L 4 -100 200 -80 200 {}
T {VSS} -75 195 0 0 0.2 0.2 {}
T {@symname} -70 225 0 0 0.25 0.25 {}
T {@name} -70 -245 0 0 0.25 0.25 {}
