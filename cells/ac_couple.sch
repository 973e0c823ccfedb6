v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AC coupling and rebias} -300 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -340 0 1 {name=p1 lab=IND}
C {devices/iopin.sym} 400 -340 0 1 {name=p2 lab=INS}
C {devices/iopin.sym} 340 -100 0 0 {name=p3 lab=GP0}
C {devices/iopin.sym} 1040 -100 0 0 {name=p4 lab=GN0}
C {devices/iopin.sym} 60 160 0 0 {name=p5 lab=VBF}
C {devices/iopin.sym} -300 260 0 1 {name=p6 lab=VSS}
N -300 -340 -160 -340 {lab=IND}
N -160 -340 0 -340 {lab=IND}
N 0 -340 0 -270 {lab=IND}
N -160 -340 -160 -270 {lab=IND}
N 0 -210 0 -100 {lab=GP0}
N 0 -100 240 -100 {lab=GP0}
N 240 -100 340 -100 {lab=GP0}
N 240 -100 240 -70 {lab=GP0}
N 0 -100 0 30 {lab=GP0}
N 0 90 0 160 {lab=VBF}
N 0 160 60 160 {lab=VBF}
N -20 60 -60 60 {lab=VSS}
N -60 60 -60 260 {lab=VSS}
N -160 -210 -160 260 {lab=VSS}
N 240 -10 240 260 {lab=VSS}
N -300 260 -160 260 {lab=VSS}
N -160 260 -60 260 {lab=VSS}
N -60 260 240 260 {lab=VSS}
N 400 -340 540 -340 {lab=INS}
N 540 -340 700 -340 {lab=INS}
N 700 -340 700 -270 {lab=INS}
N 540 -340 540 -270 {lab=INS}
N 700 -210 700 -100 {lab=GN0}
N 700 -100 940 -100 {lab=GN0}
N 940 -100 1040 -100 {lab=GN0}
N 940 -100 940 -70 {lab=GN0}
N 700 -100 700 30 {lab=GN0}
N 700 90 700 160 {lab=VBF}
N 700 160 760 160 {lab=VBF}
N 680 60 640 60 {lab=VSS}
N 640 60 640 260 {lab=VSS}
N 540 -210 540 260 {lab=VSS}
N 940 -10 940 260 {lab=VSS}
N 240 260 540 260 {lab=VSS}
N 540 260 640 260 {lab=VSS}
N 640 260 940 260 {lab=VSS}
T {Coupling capacitors} -300 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -240 0 0 {name=C1 model=cap_mim_m3_1 W=31.2 L=31.2 MF=1 spiceprefix=X}
T {2 pF, 4 MHz corner with Rreb,
M3 plate on the follower side} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -240 0 0 {name=C2 model=cap_mim_m3_1 W=31.2 L=31.2 MF=1 spiceprefix=X}
T {matches C1, same orientation} 740 -300 0 0 0.2 0.2 {}
T {Rebias resistors} -300 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 60 0 0 {name=R1 W=1.41 L=85 model=res_high_po spiceprefix=X mult=1}
T {20 kohm, far above
the 200 ohm source} 100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 60 0 0 {name=R2 W=1.41 L=85 model=res_high_po spiceprefix=X mult=1}
T {matches R1} 800 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 160 0 1 {name=lR2m lab=VBF}
T {Wire loads} -300 -200 0 0 0.3 0.3 {}
C {devices/capa.sym} -160 -240 0 0 {name=Cwire_ind value=5f}
T {50 um of 2 um M4
from the balun drain} -130 -180 0 0 0.2 0.2 {}
C {devices/capa.sym} 540 -240 0 0 {name=Cwire_ins value=5f}
T {50 um of 2 um M4
from the balun source} 570 -180 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 -40 0 0 {name=Cwire_gp0 value=20f}
T {M3 plate of C1 to substrate
17 fF and 3 fF of route} 290 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 940 -40 0 0 {name=Cwire_gn0 value=20f}
T {M3 plate of C2 to substrate
17 fF and 3 fF of route} 990 -20 0 0 0.2 0.2 {}
