v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixer input pair} -500 -800 0 0 0.5 0.5 {}
C {devices/iopin.sym} -500 -440 0 1 {name=p1 lab=GP}
C {devices/iopin.sym} 1700 -440 0 0 {name=p2 lab=GN}
C {devices/iopin.sym} 200 -520 0 1 {name=p3 lab=MIXP}
C {devices/iopin.sym} 1000 -520 0 0 {name=p4 lab=MIXN}
C {devices/iopin.sym} 480 60 0 1 {name=p5 lab=VBT}
C {devices/iopin.sym} -500 260 0 1 {name=p6 lab=VSS}
N -500 -440 -400 -440 {lab=GP}
N -400 -440 -280 -440 {lab=GP}
N -280 -440 -80 -440 {lab=GP}
N -280 -440 -280 -410 {lab=GP}
N -80 -440 -80 -410 {lab=GP}
N -300 -380 -340 -380 {lab=VSS}
N -340 -380 -340 260 {lab=VSS}
N -280 -350 -280 -300 {lab=G1}
N -280 -300 -80 -300 {lab=G1}
N -80 -350 -80 -300 {lab=G1}
N -80 -300 80 -300 {lab=G1}
N 80 -300 80 -270 {lab=G1}
N 80 -300 200 -300 {lab=G1}
N 200 -300 200 -240 {lab=G1}
N 200 -240 280 -240 {lab=G1}
N 80 -210 80 260 {lab=VSS}
N 320 -270 320 -460 {lab=MIXP}
N 320 -460 320 -520 {lab=MIXP}
N 320 -520 200 -520 {lab=MIXP}
N 320 -240 400 -240 {lab=VSS}
N 320 -210 320 -150 {lab=SP}
N 300 -120 260 -120 {lab=VSS}
N 260 -120 260 260 {lab=VSS}
N 320 -90 320 -40 {lab=TAIL}
N 1700 -440 1600 -440 {lab=GN}
N 1600 -440 1480 -440 {lab=GN}
N 1480 -440 1280 -440 {lab=GN}
N 1480 -440 1480 -410 {lab=GN}
N 1280 -440 1280 -410 {lab=GN}
N 1500 -380 1540 -380 {lab=VSS}
N 1540 -380 1540 260 {lab=VSS}
N 1480 -350 1480 -300 {lab=G2}
N 1480 -300 1280 -300 {lab=G2}
N 1280 -350 1280 -300 {lab=G2}
N 1280 -300 1120 -300 {lab=G2}
N 1120 -300 1120 -270 {lab=G2}
N 1120 -300 1000 -300 {lab=G2}
N 1000 -300 1000 -240 {lab=G2}
N 1000 -240 920 -240 {lab=G2}
N 1120 -210 1120 260 {lab=VSS}
N 880 -270 880 -460 {lab=MIXN}
N 880 -460 880 -520 {lab=MIXN}
N 880 -520 1000 -520 {lab=MIXN}
N 880 -240 800 -240 {lab=VSS}
N 880 -210 880 -150 {lab=SN}
N 900 -120 940 -120 {lab=VSS}
N 940 -120 940 260 {lab=VSS}
N 880 -90 880 -40 {lab=TAIL}
N 320 -40 600 -40 {lab=TAIL}
N 600 -40 720 -40 {lab=TAIL}
N 720 -40 880 -40 {lab=TAIL}
N 600 -40 600 30 {lab=TAIL}
N 480 60 560 60 {lab=VBT}
N 600 90 600 260 {lab=VSS}
N 600 60 660 60 {lab=VSS}
N 660 60 660 260 {lab=VSS}
N -500 260 -400 260 {lab=VSS}
N -400 260 -340 260 {lab=VSS}
N -340 260 80 260 {lab=VSS}
N 80 260 260 260 {lab=VSS}
N 260 260 600 260 {lab=VSS}
N 600 260 660 260 {lab=VSS}
N 660 260 720 260 {lab=VSS}
N 720 260 940 260 {lab=VSS}
N 940 260 1120 260 {lab=VSS}
N 1120 260 1540 260 {lab=VSS}
N 1540 260 1600 260 {lab=VSS}
T {Gate divider} -320 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 -380 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {206 fF series arm, divides the gate drive to 0.70 at tt} -320 -210 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 140 -300 0 1 {name=l2 lab=G1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -380 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {matches C1} 1160 -210 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1060 -300 0 1 {name=l4 lab=G2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -240 0 0 {name=C3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {64 fF shunt arm, with the device Cgs sets the ratio} -320 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -240 0 0 {name=C4 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {matches C3} 1160 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -280 -380 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {21 kohm carries VBM to the gate, corner near 25 MHz} -320 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1480 -380 0 1 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {matches R1} 1160 -160 0 0 0.2 0.2 {}
T {Input pair} 200 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -240 0 0 {name=M1
W=30
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {0.65 mA each at tt, LVT so the gates sit near 1.1 V. 30 um keeps VDSAT near 0.2 V at the hot corners on 1.62 V,
where 20 um left the pair in triode. 7.5 um fingers to stay out of the faulty lvt bin of 5 um at L 0.15} 200 -680 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 320 -180 0 1 {name=l17 lab=SP}
C {devices/lab_pin.sym} 400 -240 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -240 0 1 {name=M2
W=30
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {matches M1} 930 -225 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 880 -180 0 1 {name=l21 lab=SN}
C {devices/lab_pin.sym} 800 -240 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 -120 0 0 {name=R3 W=5.73 L=1.35 model=res_high_po spiceprefix=X mult=1}
T {150 ohm degeneration, sets the
linear range against the tail} 410 -135 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 460 -40 0 1 {name=l24 lab=TAIL}
C {sky130_fd_pr/res_high_po.sym} 880 -120 0 1 {name=R4 W=5.73 L=1.35 model=res_high_po spiceprefix=X mult=1}
T {matches R3} 960 -135 0 0 0.2 0.2 {}
T {Tail} 480 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 60 0 0 {name=M3
W=216
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {1.3 mA at tt, 12 x the VBT reference: 0.82 mA at ss_cold keeps the pair out of clipping at -16 dBm,
and 1.92 mA at ff_hot stays under the 2 mA of the tail row} 480 340 0 0 0.2 0.2 {}

