v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mixer input pair} 0 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=GP}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=GN}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=MIXP}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=MIXN}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=VBT}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
T {Input pair} 120 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -240 0 0 {name=M1
W=20
L=0.15
nf=2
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
T {0.5 mA each, LVT so the gates sit near 1.0 V. 10 um fingers to stay out of the faulty lvt bin of 5 um at L 0.15} 240 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -270 0 1 {name=lM1d lab=MIXP}
C {devices/lab_pin.sym} 180 -240 0 0 {name=lM1g lab=GP}
C {devices/lab_pin.sym} 220 -210 0 1 {name=lM1s lab=TAIL}
C {devices/lab_pin.sym} 220 -240 0 1 {name=lM1b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -240 0 0 {name=M2
W=20
L=0.15
nf=2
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
C {devices/lab_pin.sym} 620 -270 0 1 {name=lM2d lab=MIXN}
C {devices/lab_pin.sym} 580 -240 0 0 {name=lM2g lab=GN}
C {devices/lab_pin.sym} 620 -210 0 1 {name=lM2s lab=TAIL}
C {devices/lab_pin.sym} 620 -240 0 1 {name=lM2b lab=VSS}
T {Tail} 120 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3
W=160
L=0.5
nf=16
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
T {1.0 mA at 0.15 V overdrive, 10 x the VBT reference} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=lM3d lab=TAIL}
C {devices/lab_pin.sym} 180 0 0 0 {name=lM3g lab=VBT}
C {devices/lab_pin.sym} 220 30 0 1 {name=lM3s lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=lM3b lab=VSS}
T {Wire loads} 1000 -330 0 0 0.3 0.3 {}
C {devices/capa.sym} 1000 -240 0 0 {name=Cwire_gp value=3f}
T {gate strap and 10 um of M2} 1040 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=lCwire_gpp lab=GP}
C {devices/lab_pin.sym} 1000 -210 0 1 {name=lCwire_gpm lab=VSS}
C {devices/capa.sym} 1000 -120 0 0 {name=Cwire_gn value=3f}
T {gate strap and 10 um of M2} 1040 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -150 0 1 {name=lCwire_gnp lab=GN}
C {devices/lab_pin.sym} 1000 -90 0 1 {name=lCwire_gnm lab=VSS}
C {devices/capa.sym} 1000 0 0 0 {name=Cwire_mixp value=10f}
T {100 um of M3 to the switching quad} 1040 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=lCwire_mixpp lab=MIXP}
C {devices/lab_pin.sym} 1000 30 0 1 {name=lCwire_mixpm lab=VSS}
C {devices/capa.sym} 1000 120 0 0 {name=Cwire_mixn value=10f}
T {100 um of M3 to the switching quad} 1040 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 90 0 1 {name=lCwire_mixnp lab=MIXN}
C {devices/lab_pin.sym} 1000 150 0 1 {name=lCwire_mixnm lab=VSS}
C {devices/capa.sym} 1000 240 0 0 {name=Cwire_tail value=5f}
T {common source strap, carries the second harmonic} 1040 230 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 210 0 1 {name=lCwire_tailp lab=TAIL}
C {devices/lab_pin.sym} 1000 270 0 1 {name=lCwire_tailm lab=VSS}
