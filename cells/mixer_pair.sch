v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixer input pair} 0 -720 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=GP}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=GN}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=MIXP}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=MIXN}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=VBT}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
T {Gate divider} 120 -630 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -540 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {206 fF series arm, divides the gate drive to 0.70 at tt} 240 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -570 0 1 {name=l1 lab=GP}
C {devices/lab_pin.sym} 200 -510 0 1 {name=l2 lab=G1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -540 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {matches C1} 640 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -570 0 1 {name=l3 lab=GN}
C {devices/lab_pin.sym} 600 -510 0 1 {name=l4 lab=G2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -420 0 0 {name=C3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {64 fF shunt arm, with the device Cgs sets the ratio} 240 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -450 0 1 {name=l5 lab=G1}
C {devices/lab_pin.sym} 200 -390 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -420 0 0 {name=C4 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
T {matches C3} 640 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -450 0 1 {name=l7 lab=G2}
C {devices/lab_pin.sym} 600 -390 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 -540 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {21 kohm carries VBM to the gate, corner near 25 MHz} 1040 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -570 0 1 {name=l9 lab=GP}
C {devices/lab_pin.sym} 1000 -510 0 1 {name=l10 lab=G1}
C {devices/lab_pin.sym} 980 -540 0 0 {name=l11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 -540 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {matches R1} 1440 -600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 -570 0 1 {name=l12 lab=GN}
C {devices/lab_pin.sym} 1400 -510 0 1 {name=l13 lab=G2}
C {devices/lab_pin.sym} 1380 -540 0 0 {name=l14 lab=VSS}
T {Input pair} 120 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -240 0 0 {name=M1
W=30
L=0.15
nf=3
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
T {0.65 mA each at tt, LVT so the gates sit near 1.1 V. 30 um keeps VDSAT near 0.2 V at the hot corners on 1.62 V, where 20 um left the pair in triode. 10 um fingers to stay out of the faulty lvt bin of 5 um at L 0.15} 240 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l15 lab=MIXP}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l16 lab=G1}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l17 lab=SP}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -240 0 0 {name=M2
W=30
L=0.15
nf=3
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
T {matches M1} 640 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l19 lab=MIXN}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l20 lab=G2}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l21 lab=SN}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -120 0 0 {name=R3 W=5.73 L=1.35 model=res_high_po spiceprefix=X mult=1}
T {150 ohm degeneration, sets the linear range against the tail} 240 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -150 0 1 {name=l23 lab=SP}
C {devices/lab_pin.sym} 200 -90 0 1 {name=l24 lab=TAIL}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -120 0 0 {name=R4 W=5.73 L=1.35 model=res_high_po spiceprefix=X mult=1}
T {matches R3} 640 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -150 0 1 {name=l26 lab=SN}
C {devices/lab_pin.sym} 600 -90 0 1 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l28 lab=VSS}
T {Tail} 120 -30 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M3
W=216
L=0.5
nf=24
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
T {1.3 mA at tt, 12 x the VBT reference: 0.82 mA at ss_cold keeps the pair out of clipping at -16 dBm, and 1.92 mA at ff_hot stays under the 2 mA of the tail row} 240 0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 30 0 1 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 180 60 0 0 {name=l30 lab=VBT}
C {devices/lab_pin.sym} 220 90 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 60 0 1 {name=l32 lab=VSS}
T {Wire loads} 1000 -330 0 0 0.3 0.3 {}
C {devices/capa.sym} 1000 -240 0 0 {name=Cwire_gp value=3f}
T {gate strap and 10 um of M2} 1040 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l33 lab=GP}
C {devices/lab_pin.sym} 1000 -210 0 1 {name=l34 lab=VSS}
C {devices/capa.sym} 1000 -120 0 0 {name=Cwire_gn value=3f}
T {gate strap and 10 um of M2} 1040 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -150 0 1 {name=l35 lab=GN}
C {devices/lab_pin.sym} 1000 -90 0 1 {name=l36 lab=VSS}
C {devices/capa.sym} 1000 0 0 0 {name=Cwire_mixp value=10f}
T {100 um of M3 to the switching quad} 1040 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l37 lab=MIXP}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l38 lab=VSS}
C {devices/capa.sym} 1000 120 0 0 {name=Cwire_mixn value=10f}
T {100 um of M3 to the switching quad} 1040 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 90 0 1 {name=l39 lab=MIXN}
C {devices/lab_pin.sym} 1000 150 0 1 {name=l40 lab=VSS}
C {devices/capa.sym} 1000 240 0 0 {name=Cwire_tail value=5f}
T {common source strap, carries the second harmonic} 1040 180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 210 0 1 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l42 lab=VSS}
