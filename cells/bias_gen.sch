v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -400 -160 0 0 0.5 0.5 {}
T {Typed out by scripts/bias_gen_schematic.py; edit the script, not this file} -400 -100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=PD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VBCS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VBCG}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VBB}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VBF}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VBM}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VBN}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VBT}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD1P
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
model=pfet_01v8
spiceprefix=X
}
T {PD inverter, drives PMOS switches} 60 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=PDB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MPD1N
W=0.5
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
T {PD inverter} 660 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPD2P
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {restores PD polarity for the NMOS clamps} 1260 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=PDX}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=PDB}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MPD2N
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
T {second inverter} 1860 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=PDX}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MP1
W=40
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {core mirror, 10 uA. LVT and W/L 40, because the replica nodes need a VDSAT near 0.15 V at ff_hot on 1.62 V} 2460 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MP2
W=40
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {core mirror, 10 uA} 3060 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l21 lab=VN}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1
W=10
L=1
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
T {unit device, gm/Id near 17 at 10 uA} 60 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 lab=VN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=VN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN2
W=40
L=1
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
T {four units, sets ln(4) n Vt across RB} 660 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 1 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 lab=VN}
C {devices/lab_pin.sym} 620 330 0 1 {name=l31 lab=NRB}
C {devices/lab_pin.sym} 620 300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=RB W=1.41 L=26.5 model=res_high_po spiceprefix=X mult=1}
T {6.4 kohm sets the 10 uA core current, same width as the replica resistors} 1260 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l33 lab=NRB}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MS1
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {weak pull-up, about 1 uA, off in PD. L=10 because the L=20 bin fails model checks at ss} 1860 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l36 lab=ST}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l37 lab=PDX}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MS2
W=10
L=1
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
T {copy of MN1, sinks 10 uA and holds ST low once the core runs} 2460 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l40 lab=ST}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l41 lab=VN}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MS3
W=2
L=0.5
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
T {pulls VBP down while the core carries no current} 3060 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 270 0 1 {name=l44 lab=VBP}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l45 lab=ST}
C {devices/lab_pin.sym} 3020 330 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 3020 300 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MS4
W=0.42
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
T {holds the start-up off in PD} 60 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 1 {name=l48 lab=ST}
C {devices/lab_pin.sym} -20 600 0 0 {name=l49 lab=PDX}
C {devices/lab_pin.sym} 20 630 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MX1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {PD pull-up of the PMOS gate line} 660 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 630 0 1 {name=l52 lab=VBP}
C {devices/lab_pin.sym} 580 600 0 0 {name=l53 lab=PDB}
C {devices/lab_pin.sym} 620 570 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 620 600 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MX2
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
T {PD pull-down of VN} 1260 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l56 lab=VN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l57 lab=PDX}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MX3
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
T {PD pull-down of VBCSR} 1860 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l60 lab=VBCSR}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l61 lab=PDX}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MX4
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
T {PD pull-down of VBCS} 2460 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l64 lab=VBCS}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l65 lab=PDX}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MX5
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
T {PD pull-down of VBCG} 3060 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 570 0 1 {name=l68 lab=VBCG}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l69 lab=PDX}
C {devices/lab_pin.sym} 3020 630 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 3020 600 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MX6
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
T {PD pull-down of VBB} 60 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 1 {name=l72 lab=VBB}
C {devices/lab_pin.sym} -20 900 0 0 {name=l73 lab=PDX}
C {devices/lab_pin.sym} 20 930 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MX7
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
T {PD pull-down of VBN} 660 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 1 {name=l76 lab=VBN}
C {devices/lab_pin.sym} 580 900 0 0 {name=l77 lab=PDX}
C {devices/lab_pin.sym} 620 930 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 620 900 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MX8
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
T {PD pull-down of VBT} 1260 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l80 lab=VBT}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l81 lab=PDX}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MX9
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
T {PD pull-down of VBF} 1860 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l84 lab=VBF}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l85 lab=PDX}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MX10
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
T {PD pull-down of VBM} 2460 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 870 0 1 {name=l88 lab=VBM}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l89 lab=PDX}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=MX11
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
T {PD pull-down of NCG} 3060 940 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 870 0 1 {name=l92 lab=NCG}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l93 lab=PDX}
C {devices/lab_pin.sym} 3020 930 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 3020 900 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MP10
W=2040
L=3
nf=408
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {loop mirror, one CG finger's current, at the density of the core mirror} 60 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l96 lab=VBQ}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l97 lab=VBQ}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l99 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1200 0 0 {name=MP4
W=2040
L=3
nf=408
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {loop mirror into the replica's diode} 660 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l100 lab=NCG}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l101 lab=VBQ}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l103 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MK1
W=60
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
T {cascode, holds the replica's VDS at its VGS less this device's} 1260 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l104 lab=NCG}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l105 lab=NCG}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l106 lab=NCD1}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MR1
W=5
L=0.18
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
T {CG replica, one finger of the CG device, source at the level of IN} 1860 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l108 lab=NCD1}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l109 lab=NCG}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l110 lab=NCA}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1200 0 0 {name=MK2
W=60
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
T {cascode, copy of MK1, so MR2 sees the VDS of MR1 less I RR} 2460 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l112 lab=VBQ}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l113 lab=NCG}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l114 lab=NCD2}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=MR2
W=20
L=0.18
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
T {CG fingers at a lower density} 3060 1240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1170 0 1 {name=l116 lab=NCD2}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l117 lab=NCG}
C {devices/lab_pin.sym} 3020 1230 0 1 {name=l118 lab=NCB}
C {devices/lab_pin.sym} 3020 1200 0 1 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=RR W=1.41 L=2.6 model=res_high_po spiceprefix=X mult=1}
T {sets gm + gmb of each CG finger, and so of the CG device, at a constant over this resistor} 60 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l120 lab=NCB}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l121 lab=NCA}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1500 0 0 {name=RA W=1.41 L=11.0 model=res_high_po spiceprefix=X mult=1}
T {carries both branches, lifts the replica's source to IN} 660 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 1470 0 1 {name=l123 lab=NCA}
C {devices/lab_pin.sym} 600 1530 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CCG model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {decoupling of the loop node} 1260 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l126 lab=NCG}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 1500 0 0 {name=RG W=0.35 L=99.5 model=res_high_po spiceprefix=X mult=1}
T {filter, 100 kohm into the 3 pF of cg_gate, keeps the loop's noise off the CG gate} 1860 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 1470 0 1 {name=l128 lab=NCG}
C {devices/lab_pin.sym} 1800 1530 0 1 {name=l129 lab=VBCG}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1500 0 0 {name=MS5
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {weak pull-up, as MS1} 2460 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1530 0 1 {name=l131 lab=ST2}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l132 lab=PDX}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 2420 1500 0 1 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1500 0 0 {name=MS6
W=0.42
L=1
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
T {holds ST2 low once the loop runs} 3060 1540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1470 0 1 {name=l135 lab=ST2}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l136 lab=NCG}
C {devices/lab_pin.sym} 3020 1530 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 3020 1500 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MS7
W=2
L=0.5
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
T {pulls VBQ down while the loop carries no current} 60 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l139 lab=VBQ}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l140 lab=ST2}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MS8
W=0.42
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
T {holds the start-up off in PD} 660 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l143 lab=ST2}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l144 lab=PDX}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MX12
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {PD pull-up of the loop's PMOS gate line} 1260 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l147 lab=VBQ}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l148 lab=PDB}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l150 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1800 0 0 {name=MP3
W=2040
L=3
nf=408
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {loop mirror, one CG finger's current} 1860 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l151 lab=VBCSR}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l152 lab=VBQ}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=MC1
W=5
L=0.18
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
T {CG replica, one finger, holds XIN at the level of IN} 2460 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=l155 lab=VBCSR}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=l156 lab=NCG}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=l157 lab=XIN}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1800 0 0 {name=MC2
W=4.17
L=0.18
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
T {CG sink reference 1/24, its VDS copied from IN} 3060 1840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 1770 0 1 {name=l159 lab=XIN}
C {devices/lab_pin.sym} 2980 1800 0 0 {name=l160 lab=VBCSR}
C {devices/lab_pin.sym} 3020 1830 0 1 {name=l161 lab=NCS}
C {devices/lab_pin.sym} 3020 1800 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=RCS W=1.41 L=8.9 model=res_high_po spiceprefix=X mult=1}
T {24 x the sink's 95 ohm} 60 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2070 0 1 {name=l163 lab=NCS}
C {devices/lab_pin.sym} 0 2130 0 1 {name=l164 lab=VSS}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 2100 0 0 {name=RF W=0.35 L=99.5 model=res_high_po spiceprefix=X mult=1}
T {filter, 100 kohm} 660 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2070 0 1 {name=l166 lab=VBCSR}
C {devices/lab_pin.sym} 600 2130 0 1 {name=l167 lab=VBCS}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2100 0 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {filter, 3.6 pF with CF2, tau 0.36 us, so the CG current settles in about 2 us} 1260 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 2070 0 1 {name=l169 lab=VBCS}
C {devices/lab_pin.sym} 1200 2130 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2100 0 0 {name=CF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {filter} 1860 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 2070 0 1 {name=l171 lab=VBCS}
C {devices/lab_pin.sym} 1800 2130 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 2100 0 0 {name=MP5
W=400
L=1
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {10 x core, 0.1 mA} 2460 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 2130 0 1 {name=l173 lab=VBB}
C {devices/lab_pin.sym} 2380 2100 0 0 {name=l174 lab=VBP}
C {devices/lab_pin.sym} 2420 2070 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 2420 2100 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2100 0 0 {name=MB1
W=3.75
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
T {balun replica 1/20} 3060 2140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 2070 0 1 {name=l177 lab=VBB}
C {devices/lab_pin.sym} 2980 2100 0 0 {name=l178 lab=VBB}
C {devices/lab_pin.sym} 3020 2130 0 1 {name=l179 lab=NBB}
C {devices/lab_pin.sym} 3020 2100 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RBB W=1.41 L=16.16 model=res_high_po spiceprefix=X mult=1}
T {4.0 kohm, 20 x RS} 60 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l181 lab=NBB}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l182 lab=VSS}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2400 0 0 {name=CBB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {decoupling, holds the Rbb end at AC ground} 660 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l184 lab=VBB}
C {devices/lab_pin.sym} 600 2430 0 1 {name=l185 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2400 0 0 {name=MP6
W=400
L=1
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {10 x core, 0.1 mA} 1260 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l186 lab=VBN}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l187 lab=VBP}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l188 lab=VDD}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l189 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=MN3
W=4.3
L=0.5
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
T {follower sink reference, 1/20 of each sink} 1860 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l190 lab=VBN}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l191 lab=VBN}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l193 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2400 0 0 {name=CBN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {decoupling} 2460 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 2370 0 1 {name=l194 lab=VBN}
C {devices/lab_pin.sym} 2400 2430 0 1 {name=l195 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 2400 0 0 {name=MP7
W=400
L=1
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {10 x core, 0.1 mA} 3060 2440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 2430 0 1 {name=l196 lab=VBT}
C {devices/lab_pin.sym} 2980 2400 0 0 {name=l197 lab=VBP}
C {devices/lab_pin.sym} 3020 2370 0 1 {name=l198 lab=VDD}
C {devices/lab_pin.sym} 3020 2400 0 1 {name=l199 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MN4
W=18
L=0.5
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
T {mixer tail reference 1/12, 9 um fingers as the tail} 60 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l200 lab=VBT}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l201 lab=VBT}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2700 0 0 {name=CBT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {decoupling} 660 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 2670 0 1 {name=l204 lab=VBT}
C {devices/lab_pin.sym} 600 2730 0 1 {name=l205 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2700 0 0 {name=MP8
W=200
L=1
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {5 x core, 0.05 mA} 1260 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l206 lab=VBF}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l207 lab=VBP}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l209 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 2700 0 0 {name=MF1
W=3
L=0.15
nf=1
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
T {follower replica 1/40, body tied to source} 1860 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2670 0 1 {name=l210 lab=VBF}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l211 lab=VBF}
C {devices/lab_pin.sym} 1820 2730 0 1 {name=l212 lab=NFS}
C {devices/lab_pin.sym} 1820 2700 0 1 {name=l213 lab=NFS}
C {sky130_fd_pr/res_high_po.sym} 2400 2700 0 0 {name=RFS W=1.41 L=43.0 model=res_high_po spiceprefix=X mult=1}
T {10 kohm, stands in for the follower sink at 0.5 V of VDS} 2460 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 2670 0 1 {name=l214 lab=NFS}
C {devices/lab_pin.sym} 2400 2730 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 2380 2700 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2700 0 0 {name=CBF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {decoupling, common point of the follower Rreb pair} 3060 2740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3000 2670 0 1 {name=l217 lab=VBF}
C {devices/lab_pin.sym} 3000 2730 0 1 {name=l218 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=MP9
W=200
L=1
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {5 x core, 0.05 mA} 60 3040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l219 lab=VBM}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l220 lab=VBP}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l222 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 3000 0 0 {name=MF2
W=2.5
L=0.15
nf=1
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
T {pair device replica 1/12} 660 3040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2970 0 1 {name=l223 lab=VBM}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l224 lab=VBM}
C {devices/lab_pin.sym} 620 3030 0 1 {name=l225 lab=NFT}
C {devices/lab_pin.sym} 620 3000 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 3000 0 0 {name=RFT W=1.41 L=24.3 model=res_high_po spiceprefix=X mult=1}
T {5.8 kohm, 12 x the degeneration resistor, over the tail at 0.2 V of VDS, which leaves the pair its VDSAT at 0.64 V on the drains} 1260 3040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1200 2970 0 1 {name=l227 lab=NFT}
C {devices/lab_pin.sym} 1200 3030 0 1 {name=l228 lab=VSS}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3000 0 0 {name=CBM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {decoupling, common point of the pair Rreb pair} 1860 3040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 2970 0 1 {name=l230 lab=VBM}
C {devices/lab_pin.sym} 1800 3030 0 1 {name=l231 lab=VSS}
