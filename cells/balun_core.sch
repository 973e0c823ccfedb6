v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Balun core} -400 -560 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -80 0 1 {name=p1 lab=IN}
C {devices/iopin.sym} 860 -160 0 0 {name=p2 lab=OUTD}
C {devices/iopin.sym} 860 0 0 0 {name=p3 lab=OUTS}
C {devices/iopin.sym} -400 0 0 1 {name=p4 lab=VBCS}
C {devices/iopin.sym} -400 -160 0 1 {name=p5 lab=VBCG}
C {devices/iopin.sym} 180 80 0 1 {name=p6 lab=VBB}
C {devices/iopin.sym} -400 -400 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 300 0 1 {name=p8 lab=VSS}
N -400 -400 0 -400 {lab=VDD}
N 0 -400 480 -400 {lab=VDD}
N 0 -400 0 -330 {lab=VDD}
N 480 -400 480 -270 {lab=VDD}
N 0 -270 0 -230 {lab=cg_drain}
N 0 -230 0 -190 {lab=cg_drain}
N 0 -230 280 -230 {lab=cg_drain}
N 280 -230 280 -190 {lab=cg_drain}
N -400 -160 -40 -160 {lab=VBCG}
N -20 -300 -60 -300 {lab=VSS}
N 0 -130 0 -80 {lab=IN}
N -400 -80 0 -80 {lab=IN}
N 0 -80 0 -30 {lab=IN}
N 0 -160 100 -160 {lab=VSS}
N 100 -160 100 0 {lab=VSS}
N 0 0 100 0 {lab=VSS}
N 100 0 100 300 {lab=VSS}
N -400 0 -40 0 {lab=VBCS}
N 0 30 0 100 {lab=sink_source}
N 0 160 0 300 {lab=VSS}
N -20 130 -60 130 {lab=VSS}
N -60 130 -60 300 {lab=VSS}
N 280 -130 280 -80 {lab=balun_gate}
N 280 -80 440 -80 {lab=balun_gate}
N 280 -80 280 -30 {lab=balun_gate}
N 280 30 280 80 {lab=VBB}
N 280 80 180 80 {lab=VBB}
N 300 0 340 0 {lab=VSS}
N 340 0 340 300 {lab=VSS}
N 460 -240 420 -240 {lab=VSS}
N 480 -210 480 -160 {lab=OUTD}
N 480 -160 480 -110 {lab=OUTD}
N 480 -160 860 -160 {lab=OUTD}
N 480 -80 580 -80 {lab=VSS}
N 480 -50 480 0 {lab=OUTS}
N 480 0 480 30 {lab=OUTS}
N 480 0 660 0 {lab=OUTS}
N 660 0 760 0 {lab=OUTS}
N 760 0 860 0 {lab=OUTS}
N 480 90 480 300 {lab=VSS}
N 460 60 420 60 {lab=VSS}
N 420 60 420 300 {lab=VSS}
N -400 300 -60 300 {lab=VSS}
N -60 300 0 300 {lab=VSS}
N 0 300 100 300 {lab=VSS}
N 100 300 340 300 {lab=VSS}
N 340 300 420 300 {lab=VSS}
N 420 300 480 300 {lab=VSS}
N 480 300 660 300 {lab=VSS}
T {Common gate} -400 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=2.85 L=1.38 model=res_high_po spiceprefix=X mult=1}
T {300 ohm, gain of about 6.5 from the pin,
sized for noise against headroom
at ff_hot on 1.62 V} 100 -345 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 140 -230 0 1 {name=l2 lab=cg_drain}
C {devices/lab_pin.sym} -60 -300 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -20 -160 0 0 {name=M1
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
T {gm+gmb near 26 mS at 2 mA; 120 um rather than 140
trades 0.2 dB of noise figure for 1.5 mS less shunt load on IN,
which S11 at 2.4 GHz needs; L 0.18 keeps ro up for Rin} -400 -300 0 0 0.2 0.2 {}
T {Current sink} -400 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=M2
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
T {VDSAT near 0.15 V at 2 mA under 0.3 V of VDS;
L 0.18 at the same W/L as L 0.25 takes 20 fF off IN} -400 80 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 0 65 0 1 {name=l12 lab=sink_source}
C {sky130_fd_pr/res_high_po.sym} 0 130 0 0 {name=R2 W=10 L=1.8 model=res_high_po spiceprefix=X mult=1}
T {95 ohm degeneration, lowered from 120 ohm so the sink
keeps 0.1 V of saturation margin with the input
peak at ff_hot on 1.62 V} -400 160 0 0 0.2 0.2 {}
T {Interstage} 120 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -160 0 0 {name=C2 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
T {2 pF against about 80 fF at the balun gate,
so the interstage passes 0.96 over the band} 120 160 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 360 -80 0 1 {name=l18 lab=balun_gate}
C {sky130_fd_pr/res_high_po.sym} 280 0 0 1 {name=R3 W=1 L=60.4 model=res_high_po spiceprefix=X mult=1}
T {20 kohm rebias, far above RL} 120 210 0 0 0.2 0.2 {}
T {Balun} 580 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 480 -240 0 0 {name=R4 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
T {RD 200 ohm, 5.73 um wide to match RS} 580 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 -80 0 0 {name=M3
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
T {gm 20 mS at 2 mA, 15 fingers
so drain and source diffusions match} 630 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 580 -80 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 60 0 0 {name=R5 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
T {RS equal to RD for
equal CS and CD gains} 490 110 0 0 0.2 0.2 {}
N 760 0 760 400 {lab=}
N 660 300 720 300 {lab=}
N 720 300 720 1120 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 430 0 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 520 0 0 {name=C5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 900 460 900 470 {lab=}
N 900 470 900 490 {lab=}
N 780 470 900 470 {lab=}
C {sky130_fd_pr/res_high_po.sym} 780 500 0 1 {name=R6 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 800 500 820 500 {lab=}
C {devices/lab_pin.sym} 820 500 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 560 0 1 {name=R7 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 800 560 820 560 {lab=}
C {devices/lab_pin.sym} 820 560 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 620 0 1 {name=R8 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 800 620 820 620 {lab=}
C {devices/lab_pin.sym} 820 620 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 680 0 1 {name=R9 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 800 680 820 680 {lab=}
C {devices/lab_pin.sym} 820 680 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 740 0 1 {name=R10 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 800 740 820 740 {lab=}
C {devices/lab_pin.sym} 820 740 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 800 0 1 {name=R11 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 800 800 820 800 {lab=}
C {devices/lab_pin.sym} 820 800 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 860 0 1 {name=R12 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 800 860 820 860 {lab=}
C {devices/lab_pin.sym} 820 860 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 920 0 1 {name=R13 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 800 920 820 920 {lab=}
C {devices/lab_pin.sym} 820 920 0 1 {name=l107 lab=VSS}
N 780 950 780 1120 {lab=}
N 900 550 900 570 {lab=}
N 900 570 900 760 {lab=}
N 900 570 960 570 {lab=}
C {sky130_fd_pr/res_high_po.sym} 960 600 0 1 {name=R14 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 980 600 1000 600 {lab=}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 660 0 1 {name=R15 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 980 660 1000 660 {lab=}
C {devices/lab_pin.sym} 1000 660 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 720 0 1 {name=R16 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 980 720 1000 720 {lab=}
C {devices/lab_pin.sym} 1000 720 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 780 0 1 {name=R17 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 980 780 1000 780 {lab=}
C {devices/lab_pin.sym} 1000 780 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 840 0 1 {name=R18 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 980 840 1000 840 {lab=}
C {devices/lab_pin.sym} 1000 840 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 900 0 1 {name=R19 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 980 900 1000 900 {lab=}
C {devices/lab_pin.sym} 1000 900 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 960 0 1 {name=R20 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 980 960 1000 960 {lab=}
C {devices/lab_pin.sym} 1000 960 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 1020 0 1 {name=R21 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 980 1020 1000 1020 {lab=}
C {devices/lab_pin.sym} 1000 1020 0 1 {name=l115 lab=VSS}
N 960 1050 960 1120 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 880 790 0 0 {name=M4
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
N 900 820 900 1120 {lab=}
N 900 790 920 790 {lab=}
C {devices/lab_pin.sym} 920 790 0 1 {name=l116 lab=VSS}
N 860 790 820 790 {lab=}
C {devices/iopin.sym} 820 790 0 1 {name=p9 lab=CC0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 430 0 0 {name=C6 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1100 460 1160 460 {lab=}
N 1160 460 1220 460 {lab=}
N 1160 460 1160 760 {lab=}
C {sky130_fd_pr/res_high_po.sym} 1220 490 0 1 {name=R22 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1240 490 1260 490 {lab=}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 550 0 1 {name=R23 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1240 550 1260 550 {lab=}
C {devices/lab_pin.sym} 1260 550 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 610 0 1 {name=R24 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1240 610 1260 610 {lab=}
C {devices/lab_pin.sym} 1260 610 0 1 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 670 0 1 {name=R25 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1240 670 1260 670 {lab=}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 730 0 1 {name=R26 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1240 730 1260 730 {lab=}
C {devices/lab_pin.sym} 1260 730 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 790 0 1 {name=R27 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1240 790 1260 790 {lab=}
C {devices/lab_pin.sym} 1260 790 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 850 0 1 {name=R28 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1240 850 1260 850 {lab=}
C {devices/lab_pin.sym} 1260 850 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1220 910 0 1 {name=R29 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1240 910 1260 910 {lab=}
C {devices/lab_pin.sym} 1260 910 0 1 {name=l124 lab=VSS}
N 1220 940 1220 1120 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1140 790 0 0 {name=M5
W=1.6
L=0.15
nf=2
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
N 1160 820 1160 1120 {lab=}
N 1160 790 1180 790 {lab=}
C {devices/lab_pin.sym} 1180 790 0 1 {name=l125 lab=VSS}
N 1120 790 1080 790 {lab=}
C {devices/iopin.sym} 1080 790 0 1 {name=p10 lab=CC1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 430 0 0 {name=C7 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 430 0 0 {name=C8 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1340 460 1420 460 {lab=}
N 1420 460 1480 460 {lab=}
N 1480 460 1540 460 {lab=}
N 1480 460 1480 760 {lab=}
C {sky130_fd_pr/res_high_po.sym} 1540 490 0 1 {name=R30 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1560 490 1580 490 {lab=}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1540 550 0 1 {name=R31 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1560 550 1580 550 {lab=}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1540 610 0 1 {name=R32 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1560 610 1580 610 {lab=}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1540 670 0 1 {name=R33 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1560 670 1580 670 {lab=}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1540 730 0 1 {name=R34 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1560 730 1580 730 {lab=}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1540 790 0 1 {name=R35 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1560 790 1580 790 {lab=}
C {devices/lab_pin.sym} 1580 790 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1540 850 0 1 {name=R36 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1560 850 1580 850 {lab=}
C {devices/lab_pin.sym} 1580 850 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1540 910 0 1 {name=R37 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 1560 910 1580 910 {lab=}
C {devices/lab_pin.sym} 1580 910 0 1 {name=l133 lab=VSS}
N 1540 940 1540 1120 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1460 790 0 0 {name=M6
W=3.2
L=0.15
nf=4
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
N 1480 820 1480 1120 {lab=}
N 1480 790 1500 790 {lab=}
C {devices/lab_pin.sym} 1500 790 0 1 {name=l134 lab=VSS}
N 1440 790 1400 790 {lab=}
C {devices/iopin.sym} 1400 790 0 1 {name=p11 lab=CC2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 430 0 0 {name=C9 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 430 0 0 {name=C10 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1660 460 1740 460 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 430 0 0 {name=C11 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1740 460 1820 460 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 430 0 0 {name=C12 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1820 460 1900 460 {lab=}
N 1900 460 1960 460 {lab=}
N 1960 460 2020 460 {lab=}
N 1960 460 1960 760 {lab=}
C {sky130_fd_pr/res_high_po.sym} 2020 490 0 1 {name=R38 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2040 490 2060 490 {lab=}
C {devices/lab_pin.sym} 2060 490 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2020 550 0 1 {name=R39 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2040 550 2060 550 {lab=}
C {devices/lab_pin.sym} 2060 550 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2020 610 0 1 {name=R40 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2040 610 2060 610 {lab=}
C {devices/lab_pin.sym} 2060 610 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2020 670 0 1 {name=R41 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2040 670 2060 670 {lab=}
C {devices/lab_pin.sym} 2060 670 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2020 730 0 1 {name=R42 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2040 730 2060 730 {lab=}
C {devices/lab_pin.sym} 2060 730 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2020 790 0 1 {name=R43 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2040 790 2060 790 {lab=}
C {devices/lab_pin.sym} 2060 790 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2020 850 0 1 {name=R44 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2040 850 2060 850 {lab=}
C {devices/lab_pin.sym} 2060 850 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2020 910 0 1 {name=R45 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2040 910 2060 910 {lab=}
C {devices/lab_pin.sym} 2060 910 0 1 {name=l142 lab=VSS}
N 2020 940 2020 1120 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 1940 790 0 0 {name=M7
W=6.4
L=0.15
nf=8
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
N 1960 820 1960 1120 {lab=}
N 1960 790 1980 790 {lab=}
C {devices/lab_pin.sym} 1980 790 0 1 {name=l143 lab=VSS}
N 1920 790 1880 790 {lab=}
C {devices/iopin.sym} 1880 790 0 1 {name=p12 lab=CC3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 430 0 0 {name=C13 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 430 0 0 {name=C14 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2140 460 2220 460 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 430 0 0 {name=C15 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2220 460 2300 460 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 430 0 0 {name=C16 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2300 460 2380 460 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 430 0 0 {name=C17 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2380 460 2460 460 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 430 0 0 {name=C18 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2460 460 2540 460 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 430 0 0 {name=C19 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2540 460 2620 460 {lab=}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 430 0 0 {name=C20 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2620 460 2700 460 {lab=}
N 2700 460 2760 460 {lab=}
N 2760 460 2820 460 {lab=}
N 2760 460 2760 760 {lab=}
C {sky130_fd_pr/res_high_po.sym} 2820 490 0 1 {name=R46 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2840 490 2860 490 {lab=}
C {devices/lab_pin.sym} 2860 490 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2820 550 0 1 {name=R47 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2840 550 2860 550 {lab=}
C {devices/lab_pin.sym} 2860 550 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2820 610 0 1 {name=R48 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2840 610 2860 610 {lab=}
C {devices/lab_pin.sym} 2860 610 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2820 670 0 1 {name=R49 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2840 670 2860 670 {lab=}
C {devices/lab_pin.sym} 2860 670 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2820 730 0 1 {name=R50 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2840 730 2860 730 {lab=}
C {devices/lab_pin.sym} 2860 730 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2820 790 0 1 {name=R51 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2840 790 2860 790 {lab=}
C {devices/lab_pin.sym} 2860 790 0 1 {name=l149 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2820 850 0 1 {name=R52 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2840 850 2860 850 {lab=}
C {devices/lab_pin.sym} 2860 850 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2820 910 0 1 {name=R53 W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
N 2840 910 2860 910 {lab=}
C {devices/lab_pin.sym} 2860 910 0 1 {name=l151 lab=VSS}
N 2820 940 2820 1120 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} 2740 790 0 0 {name=M8
W=12.8
L=0.15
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
N 2760 820 2760 1120 {lab=}
N 2760 790 2780 790 {lab=}
C {devices/lab_pin.sym} 2780 790 0 1 {name=l152 lab=VSS}
N 2720 790 2680 790 {lab=}
C {devices/iopin.sym} 2680 790 0 1 {name=p13 lab=CC4}
N 760 400 900 400 {lab=}
N 900 400 1100 400 {lab=}
N 1100 400 1340 400 {lab=}
N 1340 400 1420 400 {lab=}
N 1420 400 1660 400 {lab=}
N 1660 400 1740 400 {lab=}
N 1740 400 1820 400 {lab=}
N 1820 400 1900 400 {lab=}
N 1900 400 2140 400 {lab=}
N 2140 400 2220 400 {lab=}
N 2220 400 2300 400 {lab=}
N 2300 400 2380 400 {lab=}
N 2380 400 2460 400 {lab=}
N 2460 400 2540 400 {lab=}
N 2540 400 2620 400 {lab=}
N 2620 400 2700 400 {lab=}
N 720 1120 780 1120 {lab=}
N 780 1120 900 1120 {lab=}
N 900 1120 960 1120 {lab=}
N 960 1120 1160 1120 {lab=}
N 1160 1120 1220 1120 {lab=}
N 1220 1120 1480 1120 {lab=}
N 1480 1120 1540 1120 {lab=}
N 1540 1120 1960 1120 {lab=}
N 1960 1120 2020 1120 {lab=}
N 2020 1120 2760 1120 {lab=}
N 2760 1120 2820 1120 {lab=}
T {Cc bank} 900 320 0 0 0.3 0.3 {}
T {No fixed MIM: at code 0 the off groups, their bottom plates and the
wiring of the drawn bank act as about 45 fF, the bottom of the range,
and the reset code 7 acts as the 65 fF of the fixed Cc it replaces} 1340 240 0 0 0.2 0.2 {}
T {LSB, two units
in series} 920 470 0 0 0.2 0.2 {}
T {Units 2 x 2 um, 9.2 fF at tt} 1100 340 0 0 0.2 0.2 {}
T {974 ohm against 4.6 fF:
omega Ron C = 0.068} 820 840 0 0 0.2 0.2 {}
T {641 ohm against 9.2 fF:
omega Ron C = 0.089 at 2.4 GHz, tt} 1080 840 0 0 0.2 0.2 {}
T {2x CC1} 1400 840 0 0 0.2 0.2 {}
T {4x CC1} 1880 840 0 0 0.2 0.2 {}
T {8x CC1} 2680 840 0 0 0.2 0.2 {}
T {Each bottom plate and the LSB's middle node rest at VSS through 107 kohm,
so an off group draws no current. Eight 12.5 um segments split the poly's own
capacitance, which one long resistor would put at the node whole.} 900 1160 0 0 0.2 0.2 {}
T {Switches 0.8 um a finger, wide in step with their groups, so their
drain capacitance in series with an off group keeps CC1 to CC4 binary} 1660 1160 0 0 0.2 0.2 {}
