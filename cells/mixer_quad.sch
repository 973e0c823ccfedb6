v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switching quad} -200 -900 0 0 0.5 0.5 {}
C {devices/iopin.sym} -200 -40 0 1 {name=p1 lab=LOP}
C {devices/iopin.sym} 1500 -40 0 0 {name=p2 lab=LON}
C {devices/iopin.sym} 520 -100 0 0 {name=p3 lab=MIXP}
C {devices/iopin.sym} 980 -100 0 0 {name=p4 lab=MIXN}
C {devices/iopin.sym} 200 -460 0 1 {name=p5 lab=IFP}
C {devices/iopin.sym} 1300 -460 0 0 {name=p6 lab=IFN}
C {devices/iopin.sym} -200 -680 0 1 {name=p7 lab=VLO}
C {devices/iopin.sym} -200 -640 0 1 {name=p8 lab=VDD}
C {devices/iopin.sym} 1300 -640 0 0 {name=p9 lab=VDDIF}
C {devices/iopin.sym} -200 -600 0 1 {name=p10 lab=VSS}
N 300 -620 420 -620 {lab=VDDIF}
N 420 -620 1080 -620 {lab=VDDIF}
N 1080 -620 1200 -620 {lab=VDDIF}
N 1200 -620 1300 -620 {lab=VDDIF}
N 1300 -620 1300 -640 {lab=VDDIF}
C {sky130_fd_pr/res_high_po.sym} 420 -560 0 0 {name=R1 W=2.85 L=6.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1080 -560 0 1 {name=R2 W=2.85 L=6.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -560 2 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -560 2 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 420 -620 420 -590 {lab=VDDIF}
N 1080 -620 1080 -590 {lab=VDDIF}
N 300 -620 300 -590 {lab=VDDIF}
N 1200 -620 1200 -590 {lab=VDDIF}
C {devices/lab_pin.sym} 400 -560 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 1100 -560 0 0 {name=l2 lab=VSS}
N 420 -530 420 -460 {lab=IFP}
N 300 -530 300 -460 {lab=IFP}
N 200 -460 300 -460 {lab=IFP}
N 300 -460 420 -460 {lab=IFP}
N 420 -460 880 -460 {lab=IFP}
N 1080 -530 1080 -430 {lab=IFN}
N 1200 -530 1200 -430 {lab=IFN}
N 1080 -430 1200 -430 {lab=IFN}
N 1200 -430 1300 -430 {lab=IFN}
N 1300 -430 1300 -460 {lab=IFN}
N 620 -430 1080 -430 {lab=IFN}
T {IF loads and filters} 200 -820 0 0 0.3 0.3 {}
T {R1, R2: about 920 ohm at tt, enough conversion gain at ff_hot, where the res corner is low,
and no more, so that the quad stays in saturation under the IF swing at -16 dBm on 1.62 V} 200 -780 0 0 0.2 0.2 {}
T {C1, C2: 1 pF, with the load a pole near 200 MHz that takes the RF and LO products off the IF.
Top plates on IFP and IFN, bottom plates on the quiet IF supply} 200 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -360 0 0 {name=M1
W=30
L=0.2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -360 0 1 {name=M2
W=30
L=0.2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -360 0 0 {name=M3
W=30
L=0.2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -360 0 1 {name=M4
W=30
L=0.2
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
N 420 -360 440 -360 {lab=MIXP}
N 440 -360 440 -330 {lab=MIXP}
N 440 -330 420 -330 {lab=MIXP}
N 620 -360 600 -360 {lab=MIXP}
N 600 -360 600 -330 {lab=MIXP}
N 600 -330 620 -330 {lab=MIXP}
N 880 -360 900 -360 {lab=MIXN}
N 900 -360 900 -330 {lab=MIXN}
N 900 -330 880 -330 {lab=MIXN}
N 1080 -360 1060 -360 {lab=MIXN}
N 1060 -360 1060 -330 {lab=MIXN}
N 1060 -330 1080 -330 {lab=MIXN}
N 420 -390 420 -460 {lab=IFP}
N 880 -390 880 -460 {lab=IFP}
N 620 -390 620 -430 {lab=IFN}
N 1080 -390 1080 -430 {lab=IFN}
N 420 -330 420 -280 {lab=MIXP}
N 620 -330 620 -280 {lab=MIXP}
N 420 -280 520 -280 {lab=MIXP}
N 520 -280 620 -280 {lab=MIXP}
N 880 -330 880 -280 {lab=MIXN}
N 1080 -330 1080 -280 {lab=MIXN}
N 880 -280 980 -280 {lab=MIXN}
N 980 -280 1080 -280 {lab=MIXN}
N 520 -280 520 -180 {lab=MIXP}
N 520 -180 520 -100 {lab=MIXP}
N 980 -280 980 -180 {lab=MIXN}
N 980 -180 980 -100 {lab=MIXN}
T {Quad in deep n-well} 480 -560 0 0 0.3 0.3 {}
T {M1 to M4: LVT, each pair's p-well on its own source, so no body effect lifts VGS over the
pair's drains. 30 um in 7.5 um fingers, in the lvt bin from 7 um up as the VLO replica is.
L 0.2 rather than 0.15 for output resistance, which the conversion gain at ff_hot needs} 480 -520 0 0 0.2 0.2 {}
N 660 -360 750 -360 {lab=GLON}
N 750 -360 840 -360 {lab=GLON}
N 750 -360 750 -300 {lab=GLON}
N 100 -360 220 -360 {lab=GLOP}
N 220 -360 340 -360 {lab=GLOP}
N 340 -360 380 -360 {lab=GLOP}
N 340 -360 340 -240 {lab=GLOP}
N 340 -240 1160 -240 {lab=GLOP}
N 1160 -240 1160 -360 {lab=GLOP}
N 1160 -360 1120 -360 {lab=GLOP}
C {devices/lab_wire.sym} 160 -360 0 0 {name=l3 lab=GLOP}
C {devices/lab_wire.sym} 1000 -300 0 0 {name=l4 lab=GLON}
N 100 -220 100 -360 {lab=GLOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -190 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 100 -160 100 -40 {lab=LOP}
N 100 -40 -200 -40 {lab=LOP}
C {sky130_fd_pr/res_high_po.sym} 220 -300 0 0 {name=R3 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
N 220 -360 220 -330 {lab=GLOP}
N 220 -270 220 -200 {lab=VLO}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l6 lab=VLO}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l7 lab=VSS}
N 1400 -220 1400 -300 {lab=GLON}
N 1400 -300 1280 -300 {lab=GLON}
N 1280 -300 750 -300 {lab=GLON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -190 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 1400 -160 1400 -40 {lab=LON}
N 1400 -40 1500 -40 {lab=LON}
C {sky130_fd_pr/res_high_po.sym} 1280 -240 0 1 {name=R4 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
N 1280 -300 1280 -270 {lab=GLON}
N 1280 -210 1280 -160 {lab=VLO}
C {devices/lab_pin.sym} 1280 -160 0 0 {name=l9 lab=VLO}
C {devices/lab_pin.sym} 1300 -240 0 0 {name=l10 lab=VSS}
T {LO coupling and rebias} -200 -520 0 0 0.3 0.3 {}
T {C3, C4: 1 pF against about 0.1 pF of gates on each side, so the gates take 0.9 of the LO.
Top plates on the gates, bottom plates on the driven pin side} -200 -480 0 0 0.2 0.2 {}
T {R3, R4: 20 kohm to VLO, corner near 8 MHz, far above the 50 ohm LO source} -200 -440 0 0 0.2 0.2 {}
T {Gate resistance} -200 60 0 0 0.3 0.3 {}
T {The models carry no gate resistance and the C-only extraction adds none. Its estimate, 30 ohm
on each LO side (eight 7.5 um fingers fed from both ends), sits outside this cell in series with
LOP and LON, as rgatep and rgaten in the bench harnesses and in receiver_top} -200 100 0 0 0.2 0.2 {}
