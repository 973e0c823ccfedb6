v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower} -340 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} -340 -240 0 1 {name=p1 lab=IN}
C {devices/iopin.sym} 960 -140 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 600 0 0 1 {name=p3 lab=PD}
C {devices/iopin.sym} -100 0 0 1 {name=p6 lab=VBN}
C {devices/iopin.sym} -340 -360 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -340 120 0 1 {name=p5 lab=VSS}
N -340 -360 20 -360 {lab=VDD}
N 20 -360 300 -360 {lab=VDD}
N 20 -360 20 -270 {lab=VDD}
N 300 -360 300 -270 {lab=VDD}
N -340 -240 -220 -240 {lab=IN}
N -220 -240 -20 -240 {lab=IN}
N -220 -240 -220 -180 {lab=IN}
N 20 -210 20 -140 {lab=OUT}
N 20 -240 140 -240 {lab=OUT}
N 140 -240 140 -140 {lab=OUT}
N 20 -140 140 -140 {lab=OUT}
N 140 -140 300 -140 {lab=OUT}
N 300 -140 720 -140 {lab=OUT}
N 720 -140 960 -140 {lab=OUT}
N 300 -210 300 -140 {lab=OUT}
N 20 -140 20 -30 {lab=OUT}
N 300 -140 300 -30 {lab=OUT}
N 720 -140 720 -30 {lab=OUT}
N -100 0 -20 0 {lab=VBN}
N 600 0 680 0 {lab=PD}
N -340 120 -220 120 {lab=VSS}
N -220 120 20 120 {lab=VSS}
N 20 120 140 120 {lab=VSS}
N 140 120 300 120 {lab=VSS}
N 300 120 720 120 {lab=VSS}
N 720 120 820 120 {lab=VSS}
N -220 -120 -220 120 {lab=VSS}
N 20 30 20 120 {lab=VSS}
N 20 0 140 0 {lab=VSS}
N 140 0 140 120 {lab=VSS}
N 300 30 300 120 {lab=VSS}
N 720 30 720 120 {lab=VSS}
N 720 0 820 0 {lab=VSS}
N 820 0 820 120 {lab=VSS}
T {Follower in deep n-well} -340 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -240 0 0 {name=M1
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
T {LVT and wide for VGS near 0.68 V at 2 mA, which leaves the sink about 0.5 V under VBF. 10 um fingers, because the lvt bin of 5 um fingers at L 0.15 gives a false operating point when the device is off} -340 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -240 0 0 {name=Cwell_out value=80f}
T {p-well to deep n-well junction of M1, a 23 x 9 um well at 0 V bias.
An estimate, because the kit's diode model stalls the transient when the well nears VDD} 360 -250 0 0 0.2 0.2 {}
T {Current sink} 40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2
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
T {20 x the VBN reference, 2 mA, which halves
the follower noise against 1.5 mA} 40 -90 0 0 0.2 0.2 {}
T {Wire loads} -340 -200 0 0 0.3 0.3 {}
C {devices/capa.sym} -220 -150 0 0 {name=Cwire_in value=3f}
T {gate strap and 20 um of M2
from the coupling cap} -200 -100 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 0 0 0 {name=Cwire_out value=6f}
T {40 um of M2 to the pair coupling cap} 320 50 0 0 0.2 0.2 {}
T {Power-down clamp} 640 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M3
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
T {Holds OUT at VSS in power-down, when the follower
and its sink are both off and OUT would float} 850 -10 0 0 0.2 0.2 {}
