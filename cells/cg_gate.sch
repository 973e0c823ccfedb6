v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CG gate bypass} -200 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -200 -130 0 0 {name=p1 lab=VBCG}
C {devices/iopin.sym} 200 -20 0 0 {name=p2 lab=CGG}
C {devices/iopin.sym} 0 100 0 0 {name=p3 lab=VSS}
N -200 -130 0 -130 {lab=VBCG}
N 0 -130 200 -130 {lab=VBCG}
N 0 -130 0 -30 {lab=VBCG}
N 200 -70 200 -20 {lab=CGG}
N 0 30 0 100 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
T {3 pF holds the CG gate at AC ground} 30 10 0 0 0.2 0.2 {}
C {devices/res.sym} 200 -100 0 0 {name=Rgate value=6 footprint=1206 device=resistor m=1}
T {Gate resistance estimate of the CG device} 230 -130 0 0 0.2 0.2 {}
T {24 fingers of 5 um at L 0.18, poly at 48 ohm/sq. The drawn poly bars join each finger at both ends, with its head contact at one end and about 32 ohm of bar to the next heads at the other: 118 ohm a finger, 4.9 ohm for 24, plus 1 ohm of contacts and strap.} 230 -110 0 0 0.15 0.15 {}
T {The models carry no gate resistance and the C-only extraction adds none, so it stays here beside the bypass.} 230 -90 0 0 0.15 0.15 {}
