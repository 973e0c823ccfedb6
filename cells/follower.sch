v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower} 0 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=PD}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=VSS}
T {Follower in deep n-well} 120 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -240 0 0 {name=M1
W=120
L=0.15
nf=12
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
T {LVT and wide for VGS near 0.68 V at 2 mA, which leaves the sink about 0.5 V under VBF. 10 um fingers, because the lvt bin of 5 um fingers at L 0.15 gives a false operating point when the device is off} 240 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l4 lab=OUT}
C {devices/capa.sym} 600 -240 0 0 {name=Cwell_out value=80f}
T {p-well to deep n-well junction of M1, a 23 x 9 um well at 0 V bias. An estimate, because the kit's diode model stalls the transient when the well nears VDD} 640 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 600 -210 0 1 {name=l6 lab=OUT}
T {Current sink} 120 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
W=85
L=0.5
nf=17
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
T {20 x the VBN reference, 2 mA, which halves the follower noise against 1.5 mA} 240 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=OUT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l8 lab=VBN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l10 lab=VSS}
T {Wire loads} 600 -90 0 0 0.3 0.3 {}
C {devices/capa.sym} 600 0 0 0 {name=Cwire_in value=3f}
T {gate strap and 20 um of M2 from the coupling cap} 640 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l11 lab=IN}
C {devices/lab_pin.sym} 600 30 0 1 {name=l12 lab=VSS}
C {devices/capa.sym} 600 120 0 0 {name=Cwire_out value=6f}
T {40 um of M2 to the pair coupling cap} 640 110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 90 0 1 {name=l13 lab=OUT}
C {devices/lab_pin.sym} 600 150 0 1 {name=l14 lab=VSS}
T {Power-down clamp} 120 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M3
W=1
L=0.15
nf=1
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
T {Holds OUT at VSS in power-down, when the follower and its sink are both off and OUT would float} 240 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 180 200 0 0 {name=l16 lab=PD}
C {devices/lab_pin.sym} 220 230 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l18 lab=VSS}
