v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Balun core} 0 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=OUTD}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=OUTS}
C {devices/iopin.sym} -300 -180 0 0 {name=p4 lab=VBCS}
C {devices/iopin.sym} -300 -140 0 0 {name=p5 lab=VBCG}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=VBB}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 -20 0 0 {name=p8 lab=VSS}
T {Common gate} 120 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R1 W=2.85 L=1.38 model=res_high_po spiceprefix=X mult=1}
T {300 ohm, gain of about 6.5 from the pin, sized for noise against headroom at ff_hot on 1.62 V} 240 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l2 lab=cg_drain}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
W=120
L=0.18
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
T {gm+gmb near 26 mS at 2 mA; 120 um rather than 140 trades 0.2 dB of noise figure for 1.5 mS less shunt load on IN, which S11 at 2.4 GHz needs; L 0.18 keeps ro up for Rin} 240 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l4 lab=cg_drain}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=VBCG}
C {devices/lab_pin.sym} 220 30 0 1 {name=l6 lab=IN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l7 lab=VSS}
T {Current sink} 120 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2
W=100
L=0.18
nf=20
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
T {VDSAT near 0.15 V at 2 mA under 0.3 V of VDS; L 0.18 at the same W/L as L 0.25 takes 20 fF off IN} 240 210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=l10 lab=IN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l11 lab=VBCS}
C {devices/lab_pin.sym} 220 230 0 1 {name=l12 lab=sink_source}
C {devices/lab_pin.sym} 220 200 0 1 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=R2 W=10 L=1.8 model=res_high_po spiceprefix=X mult=1}
T {95 ohm degeneration, lowered from 120 ohm so the sink keeps 0.1 V of saturation margin with the input peak at ff_hot on 1.62 V} 240 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 370 0 1 {name=l14 lab=sink_source}
C {devices/lab_pin.sym} 200 430 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 180 400 0 0 {name=l16 lab=VSS}
T {Interstage} 520 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
T {2 pF against about 80 fF at the balun gate, so the interstage passes 0.96 over the band} 640 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l17 lab=cg_drain}
C {devices/lab_pin.sym} 600 30 0 1 {name=l18 lab=balun_gate}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R3 W=1 L=60.4 model=res_high_po spiceprefix=X mult=1}
T {20 kohm rebias, far above RL} 640 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 170 0 1 {name=l19 lab=balun_gate}
C {devices/lab_pin.sym} 600 230 0 1 {name=l20 lab=VBB}
C {devices/lab_pin.sym} 580 200 0 0 {name=l21 lab=VSS}
T {Balun} 920 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -200 0 0 {name=R4 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
T {RD 200 ohm, 5.73 um wide to match RS} 1040 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l23 lab=OUTD}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M3
W=75
L=0.15
nf=15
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
T {gm 20 mS at 2 mA, 15 fingers so drain and source diffusions match} 1040 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l25 lab=OUTD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l26 lab=balun_gate}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l27 lab=OUTS}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R5 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
T {RS equal to RD for equal CS and CD gains} 1040 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l29 lab=OUTS}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 980 200 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C3 model=cap_mim_m3_1 W=5.55 L=5.55 MF=1 spiceprefix=X}
T {65 fF balances the phase at 2.4 GHz in the tt sweep} 1440 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l32 lab=OUTS}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l33 lab=VSS}
