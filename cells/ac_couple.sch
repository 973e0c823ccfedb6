v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AC coupling and rebias} 0 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=IND}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=INS}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=GP0}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=GN0}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=VBF}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
T {Coupling capacitors} 120 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -240 0 0 {name=C1 model=cap_mim_m3_1 W=31.2 L=31.2 MF=1 spiceprefix=X}
T {2 pF, 4 MHz corner with Rreb, M3 plate on the follower side} 240 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -270 0 1 {name=lC1p lab=IND}
C {devices/lab_pin.sym} 200 -210 0 1 {name=lC1m lab=GP0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -240 0 0 {name=C2 model=cap_mim_m3_1 W=31.2 L=31.2 MF=1 spiceprefix=X}
T {matches C1, same orientation} 640 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -270 0 1 {name=lC2p lab=INS}
C {devices/lab_pin.sym} 600 -210 0 1 {name=lC2m lab=GN0}
T {Rebias resistors} 120 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=1.41 L=85 model=res_high_po spiceprefix=X mult=1}
T {20 kohm, far above the 200 ohm source} 240 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -30 0 1 {name=lR1p lab=GP0}
C {devices/lab_pin.sym} 200 30 0 1 {name=lR1m lab=VBF}
C {devices/lab_pin.sym} 180 0 0 0 {name=lR1b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R2 W=1.41 L=85 model=res_high_po spiceprefix=X mult=1}
T {matches R1} 640 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 1 {name=lR2p lab=GN0}
C {devices/lab_pin.sym} 600 30 0 1 {name=lR2m lab=VBF}
C {devices/lab_pin.sym} 580 0 0 0 {name=lR2b lab=VSS}
T {Wire loads} 1000 -330 0 0 0.3 0.3 {}
C {devices/capa.sym} 1000 -240 0 0 {name=Cwire_ind value=5f}
T {50 um of 2 um M4 from the balun drain} 1040 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=lCwire_indp lab=IND}
C {devices/lab_pin.sym} 1000 -210 0 1 {name=lCwire_indm lab=VSS}
C {devices/capa.sym} 1000 -120 0 0 {name=Cwire_ins value=5f}
T {50 um of 2 um M4 from the balun source} 1040 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -150 0 1 {name=lCwire_insp lab=INS}
C {devices/lab_pin.sym} 1000 -90 0 1 {name=lCwire_insm lab=VSS}
C {devices/capa.sym} 1000 0 0 0 {name=Cwire_gp0 value=20f}
T {M3 plate of C1 to substrate 17 fF and 3 fF of route} 1040 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=lCwire_gp0p lab=GP0}
C {devices/lab_pin.sym} 1000 30 0 1 {name=lCwire_gp0m lab=VSS}
C {devices/capa.sym} 1000 120 0 0 {name=Cwire_gn0 value=20f}
T {M3 plate of C2 to substrate 17 fF and 3 fF of route} 1040 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 90 0 1 {name=lCwire_gn0p lab=GN0}
C {devices/lab_pin.sym} 1000 150 0 1 {name=lCwire_gn0m lab=VSS}
