v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -400 -460 0 0 0.5 0.5 {}
T {Typed out by scripts/bias_gen_schematic.py; edit the script, not this file} -400 -400 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=PD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VBCS}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=VBCG}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=VBB}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=VBF}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VBM}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=VBN}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=VBT}
C {devices/iopin.sym} -400 20 0 0 {name=p9 lab=VLO}
C {devices/iopin.sym} -400 60 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=VSS}
T {PD inverters} -220 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 220 0 0 {name=MPD1N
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
T {PD inverter} 130 190 0 0 0.2 0.2 {}
N 0 250 0 390 {lab=VSS}
N -40 220 -80 220 {lab=PD}
N 0 220 20 220 {lab=VSS}
N 20 220 20 250 {lab=VSS}
N 20 250 0 250 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -20 0 0 0 {name=MPD1P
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
T {PD inverter, drives PMOS switches} 130 -30 0 0 0.2 0.2 {}
N 0 30 0 190 {lab=PDB}
N 0 -30 0 -80 {lab=VDD}
N -40 0 -60 0 {lab=PD}
N 0 0 20 0 {lab=VDD}
N 20 0 20 -30 {lab=VDD}
N 20 -30 0 -30 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=MPD2N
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
T {second inverter} 570 190 0 0 0.2 0.2 {}
N 440 250 440 390 {lab=VSS}
N 400 220 360 220 {lab=PDB}
N 440 220 460 220 {lab=VSS}
N 460 220 460 250 {lab=VSS}
N 460 250 440 250 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MPD2P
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
T {restores PD polarity for the NMOS
clamps} 570 -30 0 0 0.2 0.2 {}
N 440 30 440 190 {lab=PDX}
N 440 -30 440 -80 {lab=VDD}
N 400 0 380 0 {lab=PDB}
N 440 0 460 0 {lab=VDD}
N 460 0 460 -30 {lab=VDD}
N 460 -30 440 -30 {lab=VDD}
N -220 -80 0 -80 {lab=VDD}
N 0 -80 440 -80 {lab=VDD}
N 440 -80 480 -80 {lab=VDD}
C {devices/lab_pin.sym} -220 -80 0 0 {name=l1 lab=VDD}
N -220 390 0 390 {lab=VSS}
N 0 390 440 390 {lab=VSS}
N 440 390 480 390 {lab=VSS}
C {devices/lab_pin.sym} -220 390 0 0 {name=l2 lab=VSS}
T {Beta multiplier and start-up} 820 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1040 420 0 0 {name=RB W=1.41 L=26.5 model=res_high_po spiceprefix=X mult=1}
T {6.4 kohm sets the 10 uA core
current, same width as the replica
resistors} 1170 390 0 0 0.2 0.2 {}
N 1040 450 1040 590 {lab=VSS}
N 1020 420 940 420 {lab=VSS}
N 940 420 940 590 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 220 0 0 {name=MN2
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
T {four units, sets ln(4) n Vt across
RB} 1170 190 0 0 0.2 0.2 {}
N 1040 250 1040 390 {lab=NRB}
N 1000 220 960 220 {lab=VN}
N 1040 220 1060 220 {lab=VSS}
N 1060 220 1060 590 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 0 0 0 {name=MP1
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
T {core mirror, 10 uA. LVT and W/L 40,
because the replica nodes need a
VDSAT near 0.15 V at ff_hot on 1.62
V} 1170 -30 0 0 0.2 0.2 {}
N 1040 30 1040 190 {lab=VBP}
N 1040 -30 1040 -80 {lab=VDD}
N 1000 0 980 0 {lab=VBP}
N 1040 0 1060 0 {lab=VDD}
N 1060 0 1060 -30 {lab=VDD}
N 1060 -30 1040 -30 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 220 0 0 {name=MN1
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
T {unit device, gm/Id near 17 at 10 uA} 1610 190 0 0 0.2 0.2 {}
N 1480 250 1480 590 {lab=VSS}
N 1440 220 1400 220 {lab=VN}
N 1480 220 1500 220 {lab=VSS}
N 1500 220 1500 250 {lab=VSS}
N 1500 250 1480 250 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 0 0 0 {name=MP2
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
T {core mirror, 10 uA} 1610 -30 0 0 0.2 0.2 {}
N 1480 30 1480 190 {lab=VN}
N 1480 -30 1480 -80 {lab=VDD}
N 1440 0 1420 0 {lab=VBP}
N 1480 0 1500 0 {lab=VDD}
N 1500 0 1500 -30 {lab=VDD}
N 1500 -30 1480 -30 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 220 0 0 {name=MS2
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
T {copy of MN1, sinks 10 uA and holds
ST low once the core runs} 2050 190 0 0 0.2 0.2 {}
N 1920 250 1920 590 {lab=VSS}
N 1880 220 1840 220 {lab=VN}
N 1920 220 1940 220 {lab=VSS}
N 1940 220 1940 250 {lab=VSS}
N 1940 250 1920 250 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MS1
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
T {weak pull-up, about 1 uA, off in PD.
L=10 because the L=20 bin fails
model checks at ss} 2050 -30 0 0 0.2 0.2 {}
N 1920 30 1920 190 {lab=ST}
N 1920 -30 1920 -80 {lab=VDD}
N 1880 0 1860 0 {lab=PDX}
N 1920 0 1940 0 {lab=VDD}
N 1940 0 1940 -30 {lab=VDD}
N 1940 -30 1920 -30 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2340 220 0 0 {name=MS3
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
T {pulls VBP down while the core
carries no current} 2490 190 0 0 0.2 0.2 {}
N 2360 250 2360 590 {lab=VSS}
N 2320 220 2280 220 {lab=ST}
N 2360 220 2380 220 {lab=VSS}
N 2380 220 2380 250 {lab=VSS}
N 2380 250 2360 250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2780 220 0 0 {name=MS4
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
T {holds the start-up off in PD} 2930 190 0 0 0.2 0.2 {}
N 2800 250 2800 590 {lab=VSS}
N 2760 220 2720 220 {lab=PDX}
N 2800 220 2820 220 {lab=VSS}
N 2820 220 2820 250 {lab=VSS}
N 2820 250 2800 250 {lab=VSS}
N 820 -80 1040 -80 {lab=VDD}
N 1040 -80 1480 -80 {lab=VDD}
N 1480 -80 1920 -80 {lab=VDD}
N 1920 -80 2840 -80 {lab=VDD}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l3 lab=VDD}
N 820 590 940 590 {lab=VSS}
N 940 590 1040 590 {lab=VSS}
N 1040 590 1060 590 {lab=VSS}
N 1060 590 1480 590 {lab=VSS}
N 1480 590 1920 590 {lab=VSS}
N 1920 590 2360 590 {lab=VSS}
N 2360 590 2800 590 {lab=VSS}
N 2800 590 2840 590 {lab=VSS}
C {devices/lab_pin.sym} 820 590 0 0 {name=l4 lab=VSS}
T {PD clamps} 3180 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3380 0 0 0 {name=MX1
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
T {PD pull-up of the PMOS gate line} 3530 -30 0 0 0.2 0.2 {}
N 3400 -30 3400 -80 {lab=VDD}
N 3360 0 3340 0 {lab=PDB}
N 3400 0 3420 0 {lab=VDD}
N 3420 0 3420 -30 {lab=VDD}
N 3420 -30 3400 -30 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3820 220 0 0 {name=MX2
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
T {PD pull-down of VN} 3970 190 0 0 0.2 0.2 {}
N 3840 250 3840 390 {lab=VSS}
N 3800 220 3760 220 {lab=PDX}
N 3840 220 3860 220 {lab=VSS}
N 3860 220 3860 250 {lab=VSS}
N 3860 250 3840 250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4260 220 0 0 {name=MX3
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
T {PD pull-down of VBCSR} 4410 190 0 0 0.2 0.2 {}
N 4280 250 4280 390 {lab=VSS}
N 4240 220 4200 220 {lab=PDX}
N 4280 220 4300 220 {lab=VSS}
N 4300 220 4300 250 {lab=VSS}
N 4300 250 4280 250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4700 220 0 0 {name=MX4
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
T {PD pull-down of VBCS} 4850 190 0 0 0.2 0.2 {}
N 4720 250 4720 390 {lab=VSS}
N 4680 220 4640 220 {lab=PDX}
N 4720 220 4740 220 {lab=VSS}
N 4740 220 4740 250 {lab=VSS}
N 4740 250 4720 250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5140 220 0 0 {name=MX5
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
T {PD pull-down of VBCG} 5290 190 0 0 0.2 0.2 {}
N 5160 250 5160 390 {lab=VSS}
N 5120 220 5080 220 {lab=PDX}
N 5160 220 5180 220 {lab=VSS}
N 5180 220 5180 250 {lab=VSS}
N 5180 250 5160 250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5580 220 0 0 {name=MX6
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
T {PD pull-down of VBB} 5730 190 0 0 0.2 0.2 {}
N 5600 250 5600 390 {lab=VSS}
N 5560 220 5520 220 {lab=PDX}
N 5600 220 5620 220 {lab=VSS}
N 5620 220 5620 250 {lab=VSS}
N 5620 250 5600 250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6020 220 0 0 {name=MX7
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
T {PD pull-down of VBN} 6170 190 0 0 0.2 0.2 {}
N 6040 250 6040 390 {lab=VSS}
N 6000 220 5960 220 {lab=PDX}
N 6040 220 6060 220 {lab=VSS}
N 6060 220 6060 250 {lab=VSS}
N 6060 250 6040 250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6460 220 0 0 {name=MX8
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
T {PD pull-down of VBT} 6610 190 0 0 0.2 0.2 {}
N 6480 250 6480 390 {lab=VSS}
N 6440 220 6400 220 {lab=PDX}
N 6480 220 6500 220 {lab=VSS}
N 6500 220 6500 250 {lab=VSS}
N 6500 250 6480 250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6900 220 0 0 {name=MX9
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
T {PD pull-down of VBF} 7050 190 0 0 0.2 0.2 {}
N 6920 250 6920 390 {lab=VSS}
N 6880 220 6840 220 {lab=PDX}
N 6920 220 6940 220 {lab=VSS}
N 6940 220 6940 250 {lab=VSS}
N 6940 250 6920 250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7340 220 0 0 {name=MX10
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
T {PD pull-down of VBM} 7490 190 0 0 0.2 0.2 {}
N 7360 250 7360 390 {lab=VSS}
N 7320 220 7280 220 {lab=PDX}
N 7360 220 7380 220 {lab=VSS}
N 7380 220 7380 250 {lab=VSS}
N 7380 250 7360 250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7780 220 0 0 {name=MX11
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
T {PD pull-down of NCG} 7930 190 0 0 0.2 0.2 {}
N 7800 250 7800 390 {lab=VSS}
N 7760 220 7720 220 {lab=PDX}
N 7800 220 7820 220 {lab=VSS}
N 7820 220 7820 250 {lab=VSS}
N 7820 250 7800 250 {lab=VSS}
N 3180 -80 3400 -80 {lab=VDD}
N 3400 -80 7840 -80 {lab=VDD}
C {devices/lab_pin.sym} 3180 -80 0 0 {name=l5 lab=VDD}
N 3180 390 3840 390 {lab=VSS}
N 3840 390 4280 390 {lab=VSS}
N 4280 390 4720 390 {lab=VSS}
N 4720 390 5160 390 {lab=VSS}
N 5160 390 5600 390 {lab=VSS}
N 5600 390 6040 390 {lab=VSS}
N 6040 390 6480 390 {lab=VSS}
N 6480 390 6920 390 {lab=VSS}
N 6920 390 7360 390 {lab=VSS}
N 7360 390 7800 390 {lab=VSS}
N 7800 390 7840 390 {lab=VSS}
C {devices/lab_pin.sym} 3180 390 0 0 {name=l6 lab=VSS}
T {CG bias loop and start-up} 8180 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 8400 820 0 0 {name=RA W=5.73 L=11.122 model=res_high_po spiceprefix=X mult=1}
T {carries both branches, lifts the
replica's sources to IN} 8530 790 0 0 0.2 0.2 {}
N 8400 850 8400 990 {lab=VSS}
N 8380 820 8260 820 {lab=VSS}
N 8260 820 8260 990 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 8400 620 0 0 {name=RR W=5.73 L=2.584 model=res_high_po spiceprefix=X mult=1}
T {sets gm + gmb of the four MR1
fingers, and so of the CG device, at
a constant over this resistor} 8530 590 0 0 0.2 0.2 {}
N 8400 650 8400 790 {lab=NCA}
N 8380 620 8280 620 {lab=VSS}
N 8280 620 8280 990 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 8380 420 0 0 {name=MR2
W=80
L=0.18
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
T {CG fingers at a quarter of the
density, in common centroid with MR1} 8530 390 0 0 0.2 0.2 {}
N 8400 450 8400 590 {lab=NCB}
N 8360 420 8300 420 {lab=NCG}
N 8400 420 8420 420 {lab=VSS}
N 8420 420 8420 990 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8380 220 0 0 {name=MK2
W=240
L=0.15
nf=48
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
T {cascode, copy of MK1, so MR2 sees
the VDS of MR1 less I RR} 8530 190 0 0 0.2 0.2 {}
N 8400 250 8400 390 {lab=NCD2}
N 8360 220 8320 220 {lab=NCG}
N 8400 220 8420 220 {lab=VSS}
N 8420 220 8420 420 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8380 0 0 0 {name=MP10
W=4080
L=1.5
nf=104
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
T {loop mirror, the current of the four
MR1 fingers at half the core
mirror's density for a low VDSAT. L
1.5 keeps the gate area small, in
fingers of about 40 um} 8530 -30 0 0 0.2 0.2 {}
N 8400 30 8400 190 {lab=VBQ}
N 8400 -30 8400 -80 {lab=VDD}
N 8360 0 8340 0 {lab=VBQ}
N 8400 0 8420 0 {lab=VDD}
N 8420 0 8420 -30 {lab=VDD}
N 8420 -30 8400 -30 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 8820 420 0 0 {name=MR1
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
T {CG replica, four fingers of the CG
device at its current density,
source at the level of IN. One
finger's offset spread S11 at ss_hot
by 0.27 dB rms} 8970 390 0 0 0.2 0.2 {}
N 8800 420 8740 420 {lab=NCG}
N 8840 420 8860 420 {lab=VSS}
N 8860 420 8860 990 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8820 220 0 0 {name=MK1
W=240
L=0.15
nf=48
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
T {cascode, holds the replica's VDS at
its VGS less this device's} 8970 190 0 0 0.2 0.2 {}
N 8840 250 8840 390 {lab=NCD1}
N 8800 220 8760 220 {lab=NCG}
N 8840 220 8860 220 {lab=VSS}
N 8860 220 8860 420 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8820 0 0 0 {name=MP4
W=4080
L=1.5
nf=104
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
T {loop mirror into the replica's
diode, copy of MP10} 8970 -30 0 0 0.2 0.2 {}
N 8840 30 8840 190 {lab=NCG}
N 8840 -30 8840 -80 {lab=VDD}
N 8800 0 8780 0 {lab=VBQ}
N 8840 0 8860 0 {lab=VDD}
N 8860 0 8860 -30 {lab=VDD}
N 8860 -30 8840 -30 {lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9280 820 0 0 {name=CCG model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {decoupling of the loop node} 9410 790 0 0 0.2 0.2 {}
N 9280 850 9280 990 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 9720 220 0 0 {name=RG W=0.35 L=99.5 model=res_high_po spiceprefix=X mult=1}
T {filter, 100 kohm into the 3 pF of
cg_gate, keeps the loop's noise off
the CG gate} 9850 190 0 0 0.2 0.2 {}
N 9700 220 9640 220 {lab=VSS}
N 9640 220 9640 990 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 10140 220 0 0 {name=MS6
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
T {holds ST2 low once the loop runs} 10290 190 0 0 0.2 0.2 {}
N 10160 250 10160 990 {lab=VSS}
N 10120 220 10080 220 {lab=NCG}
N 10160 220 10180 220 {lab=VSS}
N 10180 220 10180 250 {lab=VSS}
N 10180 250 10160 250 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 10140 0 0 0 {name=MS5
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
T {weak pull-up, as MS1} 10290 -30 0 0 0.2 0.2 {}
N 10160 30 10160 190 {lab=ST2}
N 10160 -30 10160 -80 {lab=VDD}
N 10120 0 10100 0 {lab=PDX}
N 10160 0 10180 0 {lab=VDD}
N 10180 0 10180 -30 {lab=VDD}
N 10180 -30 10160 -30 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 10580 220 0 0 {name=MS7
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
T {pulls VBQ down while the loop
carries no current} 10730 190 0 0 0.2 0.2 {}
N 10600 250 10600 990 {lab=VSS}
N 10560 220 10520 220 {lab=ST2}
N 10600 220 10620 220 {lab=VSS}
N 10620 220 10620 250 {lab=VSS}
N 10620 250 10600 250 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 11020 220 0 0 {name=MS8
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
T {holds the start-up off in PD} 11170 190 0 0 0.2 0.2 {}
N 11040 250 11040 990 {lab=VSS}
N 11000 220 10960 220 {lab=PDX}
N 11040 220 11060 220 {lab=VSS}
N 11060 220 11060 250 {lab=VSS}
N 11060 250 11040 250 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 11460 0 0 0 {name=MX12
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
T {PD pull-up of the loop's PMOS gate
line} 11610 -30 0 0 0.2 0.2 {}
N 11480 -30 11480 -80 {lab=VDD}
N 11440 0 11420 0 {lab=PDB}
N 11480 0 11500 0 {lab=VDD}
N 11500 0 11500 -30 {lab=VDD}
N 11500 -30 11480 -30 {lab=VDD}
N 8180 -80 8400 -80 {lab=VDD}
N 8400 -80 8840 -80 {lab=VDD}
N 8840 -80 10160 -80 {lab=VDD}
N 10160 -80 11480 -80 {lab=VDD}
N 11480 -80 11520 -80 {lab=VDD}
C {devices/lab_pin.sym} 8180 -80 0 0 {name=l7 lab=VDD}
N 8180 990 8260 990 {lab=VSS}
N 8260 990 8280 990 {lab=VSS}
N 8280 990 8400 990 {lab=VSS}
N 8400 990 8420 990 {lab=VSS}
N 8420 990 8860 990 {lab=VSS}
N 8860 990 9280 990 {lab=VSS}
N 9280 990 9640 990 {lab=VSS}
N 9640 990 10160 990 {lab=VSS}
N 10160 990 10600 990 {lab=VSS}
N 10600 990 11040 990 {lab=VSS}
N 11040 990 11520 990 {lab=VSS}
C {devices/lab_pin.sym} 8180 990 0 0 {name=l8 lab=VSS}
T {VBCS} 11860 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 12080 620 0 0 {name=RCS W=1.41 L=8.9 model=res_high_po spiceprefix=X mult=1}
T {24 x the sink's 95 ohm} 12210 590 0 0 0.2 0.2 {}
N 12080 650 12080 790 {lab=VSS}
N 12060 620 11960 620 {lab=VSS}
N 11960 620 11960 790 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 12060 420 0 0 {name=MC2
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
T {CG sink reference 1/24, its VDS
copied from IN} 12210 390 0 0 0.2 0.2 {}
N 12080 450 12080 590 {lab=NCS}
N 12040 420 11980 420 {lab=VBCSR}
N 12080 420 12100 420 {lab=VSS}
N 12100 420 12100 790 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 12060 220 0 0 {name=MC1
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
T {CG replica, one finger, holds XIN at
the level of IN} 12210 190 0 0 0.2 0.2 {}
N 12080 250 12080 390 {lab=XIN}
N 12040 220 12000 220 {lab=NCG}
N 12080 220 12100 220 {lab=VSS}
N 12100 220 12100 420 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 12060 0 0 0 {name=MP3
W=1020
L=1.5
nf=26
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
T {loop mirror, one CG finger's
current, a quarter of MP10} 12210 -30 0 0 0.2 0.2 {}
N 12080 30 12080 190 {lab=VBCSR}
N 12080 -30 12080 -80 {lab=VDD}
N 12040 0 12020 0 {lab=VBQ}
N 12080 0 12100 0 {lab=VDD}
N 12100 0 12100 -30 {lab=VDD}
N 12100 -30 12080 -30 {lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 12520 420 0 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {filter, 3.6 pF with CF2, tau 0.36
us, so the CG current settles in
about 2 us} 12650 390 0 0 0.2 0.2 {}
N 12520 450 12520 790 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 12520 220 0 0 {name=RF W=0.35 L=99.5 model=res_high_po spiceprefix=X mult=1}
T {filter, 100 kohm} 12650 190 0 0 0.2 0.2 {}
N 12520 250 12520 390 {lab=VBCS}
N 12500 220 12440 220 {lab=VSS}
N 12440 220 12440 790 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 12960 620 0 0 {name=CF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {filter} 13090 590 0 0 0.2 0.2 {}
N 12960 650 12960 790 {lab=VSS}
N 11860 -80 12080 -80 {lab=VDD}
N 12080 -80 13000 -80 {lab=VDD}
C {devices/lab_pin.sym} 11860 -80 0 0 {name=l9 lab=VDD}
N 11860 790 11960 790 {lab=VSS}
N 11960 790 12080 790 {lab=VSS}
N 12080 790 12100 790 {lab=VSS}
N 12100 790 12440 790 {lab=VSS}
N 12440 790 12520 790 {lab=VSS}
N 12520 790 12960 790 {lab=VSS}
N 12960 790 13000 790 {lab=VSS}
C {devices/lab_pin.sym} 11860 790 0 0 {name=l10 lab=VSS}
T {VBB} 13340 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 13560 420 0 0 {name=RBB W=1.41 L=16.16 model=res_high_po spiceprefix=X mult=1}
T {4.0 kohm, 20 x RS} 13690 390 0 0 0.2 0.2 {}
N 13560 450 13560 590 {lab=VSS}
N 13540 420 13460 420 {lab=VSS}
N 13460 420 13460 590 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 13540 220 0 0 {name=MB1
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
T {balun replica 1/20} 13690 190 0 0 0.2 0.2 {}
N 13560 250 13560 390 {lab=NBB}
N 13520 220 13480 220 {lab=VBB}
N 13560 220 13580 220 {lab=VSS}
N 13580 220 13580 590 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 13540 0 0 0 {name=MP5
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
T {10 x core, 0.1 mA} 13690 -30 0 0 0.2 0.2 {}
N 13560 30 13560 190 {lab=VBB}
N 13560 -30 13560 -80 {lab=VDD}
N 13520 0 13500 0 {lab=VBP}
N 13560 0 13580 0 {lab=VDD}
N 13580 0 13580 -30 {lab=VDD}
N 13580 -30 13560 -30 {lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 14000 420 0 0 {name=CBB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {decoupling, holds the Rbb end at AC
ground} 14130 390 0 0 0.2 0.2 {}
N 14000 450 14000 590 {lab=VSS}
N 13340 -80 13560 -80 {lab=VDD}
N 13560 -80 14040 -80 {lab=VDD}
C {devices/lab_pin.sym} 13340 -80 0 0 {name=l11 lab=VDD}
N 13340 590 13460 590 {lab=VSS}
N 13460 590 13560 590 {lab=VSS}
N 13560 590 13580 590 {lab=VSS}
N 13580 590 14000 590 {lab=VSS}
N 14000 590 14040 590 {lab=VSS}
C {devices/lab_pin.sym} 13340 590 0 0 {name=l12 lab=VSS}
T {VBN} 14380 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 14580 220 0 0 {name=MN3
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
T {follower sink reference, 1/20 of
each sink} 14730 190 0 0 0.2 0.2 {}
N 14600 250 14600 390 {lab=VSS}
N 14560 220 14520 220 {lab=VBN}
N 14600 220 14620 220 {lab=VSS}
N 14620 220 14620 250 {lab=VSS}
N 14620 250 14600 250 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 14580 0 0 0 {name=MP6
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
T {10 x core, 0.1 mA} 14730 -30 0 0 0.2 0.2 {}
N 14600 30 14600 190 {lab=VBN}
N 14600 -30 14600 -80 {lab=VDD}
N 14560 0 14540 0 {lab=VBP}
N 14600 0 14620 0 {lab=VDD}
N 14620 0 14620 -30 {lab=VDD}
N 14620 -30 14600 -30 {lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 15040 220 0 0 {name=CBN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {decoupling} 15170 190 0 0 0.2 0.2 {}
N 15040 250 15040 390 {lab=VSS}
N 14380 -80 14600 -80 {lab=VDD}
N 14600 -80 15080 -80 {lab=VDD}
C {devices/lab_pin.sym} 14380 -80 0 0 {name=l13 lab=VDD}
N 14380 390 14600 390 {lab=VSS}
N 14600 390 15040 390 {lab=VSS}
N 15040 390 15080 390 {lab=VSS}
C {devices/lab_pin.sym} 14380 390 0 0 {name=l14 lab=VSS}
T {VBT} 15420 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 15620 220 0 0 {name=MN4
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
T {mixer tail reference 1/12, 9 um
fingers as the tail} 15770 190 0 0 0.2 0.2 {}
N 15640 250 15640 390 {lab=VSS}
N 15600 220 15560 220 {lab=VBT}
N 15640 220 15660 220 {lab=VSS}
N 15660 220 15660 250 {lab=VSS}
N 15660 250 15640 250 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 15620 0 0 0 {name=MP7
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
T {10 x core, 0.1 mA} 15770 -30 0 0 0.2 0.2 {}
N 15640 30 15640 190 {lab=VBT}
N 15640 -30 15640 -80 {lab=VDD}
N 15600 0 15580 0 {lab=VBP}
N 15640 0 15660 0 {lab=VDD}
N 15660 0 15660 -30 {lab=VDD}
N 15660 -30 15640 -30 {lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 16080 220 0 0 {name=CBT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {decoupling} 16210 190 0 0 0.2 0.2 {}
N 16080 250 16080 390 {lab=VSS}
N 15420 -80 15640 -80 {lab=VDD}
N 15640 -80 16120 -80 {lab=VDD}
C {devices/lab_pin.sym} 15420 -80 0 0 {name=l15 lab=VDD}
N 15420 390 15640 390 {lab=VSS}
N 15640 390 16080 390 {lab=VSS}
N 16080 390 16120 390 {lab=VSS}
C {devices/lab_pin.sym} 15420 390 0 0 {name=l16 lab=VSS}
T {VBF} 16460 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 16680 420 0 0 {name=RFS W=1.41 L=43.0 model=res_high_po spiceprefix=X mult=1}
T {10 kohm, stands in for the follower
sink at 0.5 V of VDS} 16810 390 0 0 0.2 0.2 {}
N 16680 450 16680 590 {lab=VSS}
N 16660 420 16580 420 {lab=VSS}
N 16580 420 16580 590 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 16660 220 0 0 {name=MF1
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
T {follower replica 1/40, body tied to
source} 16810 190 0 0 0.2 0.2 {}
N 16680 250 16680 390 {lab=NFS}
N 16640 220 16600 220 {lab=VBF}
N 16680 220 16700 220 {lab=NFS}
N 16700 220 16700 250 {lab=NFS}
N 16700 250 16680 250 {lab=NFS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 16660 0 0 0 {name=MP8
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
T {5 x core, 0.05 mA} 16810 -30 0 0 0.2 0.2 {}
N 16680 30 16680 190 {lab=VBF}
N 16680 -30 16680 -80 {lab=VDD}
N 16640 0 16620 0 {lab=VBP}
N 16680 0 16700 0 {lab=VDD}
N 16700 0 16700 -30 {lab=VDD}
N 16700 -30 16680 -30 {lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 17120 420 0 0 {name=CBF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {decoupling, common point of the
follower Rreb pair} 17250 390 0 0 0.2 0.2 {}
N 17120 450 17120 590 {lab=VSS}
N 16460 -80 16680 -80 {lab=VDD}
N 16680 -80 17160 -80 {lab=VDD}
C {devices/lab_pin.sym} 16460 -80 0 0 {name=l17 lab=VDD}
N 16460 590 16580 590 {lab=VSS}
N 16580 590 16680 590 {lab=VSS}
N 16680 590 17120 590 {lab=VSS}
N 17120 590 17160 590 {lab=VSS}
C {devices/lab_pin.sym} 16460 590 0 0 {name=l18 lab=VSS}
T {VBM} 17500 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 17720 420 0 0 {name=RFT W=1.41 L=24.3 model=res_high_po spiceprefix=X mult=1}
T {5.8 kohm, 12 x the degeneration
resistor, over the tail at 0.2 V of
VDS, which leaves the pair its VDSAT
at 0.64 V on the drains} 17850 390 0 0 0.2 0.2 {}
N 17720 450 17720 590 {lab=VSS}
N 17700 420 17620 420 {lab=VSS}
N 17620 420 17620 590 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 17700 220 0 0 {name=MF2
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
T {pair device replica 1/12} 17850 190 0 0 0.2 0.2 {}
N 17720 250 17720 390 {lab=NFT}
N 17680 220 17640 220 {lab=VBM}
N 17720 220 17740 220 {lab=VSS}
N 17740 220 17740 590 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 17700 0 0 0 {name=MP9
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
T {5 x core, 0.05 mA} 17850 -30 0 0 0.2 0.2 {}
N 17720 30 17720 190 {lab=VBM}
N 17720 -30 17720 -80 {lab=VDD}
N 17680 0 17660 0 {lab=VBP}
N 17720 0 17740 0 {lab=VDD}
N 17740 0 17740 -30 {lab=VDD}
N 17740 -30 17720 -30 {lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 18160 420 0 0 {name=CBM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {decoupling, common point of the pair
Rreb pair} 18290 390 0 0 0.2 0.2 {}
N 18160 450 18160 590 {lab=VSS}
N 17500 -80 17720 -80 {lab=VDD}
N 17720 -80 18200 -80 {lab=VDD}
C {devices/lab_pin.sym} 17500 -80 0 0 {name=l19 lab=VDD}
N 17500 590 17620 590 {lab=VSS}
N 17620 590 17720 590 {lab=VSS}
N 17720 590 17740 590 {lab=VSS}
N 17740 590 18160 590 {lab=VSS}
N 18160 590 18200 590 {lab=VSS}
C {devices/lab_pin.sym} 17500 590 0 0 {name=l20 lab=VSS}
T {VLO} 18540 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 18740 420 0 0 {name=MLS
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
T {sink, copy of the tail reference,
carries the replica and the follower} 18890 390 0 0 0.2 0.2 {}
N 18760 450 18760 590 {lab=VSS}
N 18720 420 18660 420 {lab=VBT}
N 18760 420 18780 420 {lab=VSS}
N 18780 420 18780 450 {lab=VSS}
N 18780 450 18760 450 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 18740 220 0 0 {name=MLQ
W=7.5
L=0.2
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
T {quad replica, one 7.5 um finger of a
quad device at its L of 0.2 um, LVT
in deep n-well with its body on its
source} 18890 190 0 0 0.2 0.2 {}
N 18760 250 18760 390 {lab=NLO}
N 18720 220 18680 220 {lab=VLO}
N 18760 220 18780 220 {lab=NLO}
N 18780 220 18780 250 {lab=NLO}
N 18780 250 18760 250 {lab=NLO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 18740 0 0 0 {name=MP11
W=300
L=1
nf=60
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
T {7.5 x core, 75 uA, 3/4 of what one
quad finger carries at the zero
crossing (tail / 12), which sets VLO
a little low and keeps the quad
saturated at ff_hot} 18890 -30 0 0 0.2 0.2 {}
N 18760 30 18760 190 {lab=VLO}
N 18760 -30 18760 -80 {lab=VDD}
N 18720 0 18700 0 {lab=VBP}
N 18760 0 18780 0 {lab=VDD}
N 18780 0 18780 -30 {lab=VDD}
N 18780 -30 18760 -30 {lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 19180 420 0 0 {name=MX14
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
T {PD pull-down of the replica's well} 19330 390 0 0 0.2 0.2 {}
N 19200 450 19200 590 {lab=VSS}
N 19160 420 19100 420 {lab=PDX}
N 19200 420 19220 420 {lab=VSS}
N 19220 420 19220 450 {lab=VSS}
N 19220 450 19200 450 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 19180 220 0 0 {name=MLF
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
T {pair-gate follower, LVT in deep
n-well, puts NLO one body-free VGS
under the pair gates, so MIXP and
MIXN sit the pair's body effect
above its saturation edge} 19330 190 0 0 0.2 0.2 {}
N 19200 250 19200 390 {lab=NLO}
N 19200 190 19200 -80 {lab=VDD}
N 19160 220 19120 220 {lab=VBM}
N 19200 220 19220 220 {lab=NLO}
N 19220 220 19220 250 {lab=NLO}
N 19220 250 19200 250 {lab=NLO}
C {sky130_fd_pr/nfet_01v8.sym} 19620 220 0 0 {name=MX13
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
T {PD pull-down of VLO} 19770 190 0 0 0.2 0.2 {}
N 19640 250 19640 590 {lab=VSS}
N 19600 220 19560 220 {lab=PDX}
N 19640 220 19660 220 {lab=VSS}
N 19660 220 19660 250 {lab=VSS}
N 19660 250 19640 250 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20080 420 0 0 {name=CLO model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {decoupling, common point of the
quad's rebias resistors} 20210 390 0 0 0.2 0.2 {}
N 20080 450 20080 590 {lab=VSS}
N 18540 -80 18760 -80 {lab=VDD}
N 18760 -80 19200 -80 {lab=VDD}
N 19200 -80 20120 -80 {lab=VDD}
C {devices/lab_pin.sym} 18540 -80 0 0 {name=l21 lab=VDD}
N 18540 590 18760 590 {lab=VSS}
N 18760 590 19200 590 {lab=VSS}
N 19200 590 19640 590 {lab=VSS}
N 19640 590 20080 590 {lab=VSS}
N 20080 590 20120 590 {lab=VSS}
C {devices/lab_pin.sym} 18540 590 0 0 {name=l22 lab=VSS}
N 0 50 360 50 {lab=PDB}
N 360 50 380 50 {lab=PDB}
N 380 50 3340 50 {lab=PDB}
N 3340 50 11420 50 {lab=PDB}
N 380 0 380 50 {lab=PDB}
N 360 220 360 50 {lab=PDB}
N 3340 0 3340 50 {lab=PDB}
N 11420 0 11420 50 {lab=PDB}
N -130 50 -80 50 {lab=PD}
N -80 50 -60 50 {lab=PD}
C {devices/lab_pin.sym} -130 50 0 0 {name=l23 lab=PD}
N -60 0 -60 50 {lab=PD}
N -80 220 -80 50 {lab=PD}
N 440 70 1860 70 {lab=PDX}
N 1860 70 2720 70 {lab=PDX}
N 2720 70 3760 70 {lab=PDX}
N 3760 70 4200 70 {lab=PDX}
N 4200 70 4640 70 {lab=PDX}
N 4640 70 5080 70 {lab=PDX}
N 5080 70 5520 70 {lab=PDX}
N 5520 70 5960 70 {lab=PDX}
N 5960 70 6400 70 {lab=PDX}
N 6400 70 6840 70 {lab=PDX}
N 6840 70 7280 70 {lab=PDX}
N 7280 70 7720 70 {lab=PDX}
N 7720 70 10100 70 {lab=PDX}
N 10100 70 10960 70 {lab=PDX}
N 10960 70 19100 70 {lab=PDX}
N 19100 70 19560 70 {lab=PDX}
N 1860 0 1860 70 {lab=PDX}
N 2720 220 2720 70 {lab=PDX}
N 3760 220 3760 70 {lab=PDX}
N 4200 220 4200 70 {lab=PDX}
N 4640 220 4640 70 {lab=PDX}
N 5080 220 5080 70 {lab=PDX}
N 5520 220 5520 70 {lab=PDX}
N 5960 220 5960 70 {lab=PDX}
N 6400 220 6400 70 {lab=PDX}
N 6840 220 6840 70 {lab=PDX}
N 7280 220 7280 70 {lab=PDX}
N 7720 220 7720 70 {lab=PDX}
N 10100 0 10100 70 {lab=PDX}
N 10960 220 10960 70 {lab=PDX}
N 19100 420 19100 70 {lab=PDX}
N 19560 220 19560 70 {lab=PDX}
N 930 90 980 90 {lab=VBP}
N 980 90 1040 90 {lab=VBP}
N 1040 90 1420 90 {lab=VBP}
N 1420 90 2360 90 {lab=VBP}
N 2360 90 3400 90 {lab=VBP}
N 3400 90 13500 90 {lab=VBP}
N 13500 90 14540 90 {lab=VBP}
N 14540 90 15580 90 {lab=VBP}
N 15580 90 16620 90 {lab=VBP}
N 16620 90 17660 90 {lab=VBP}
N 17660 90 18700 90 {lab=VBP}
C {devices/lab_pin.sym} 930 90 0 0 {name=l24 lab=VBP}
N 980 0 980 90 {lab=VBP}
N 1420 0 1420 90 {lab=VBP}
N 2360 190 2360 90 {lab=VBP}
N 3400 30 3400 90 {lab=VBP}
N 13500 0 13500 90 {lab=VBP}
N 14540 0 14540 90 {lab=VBP}
N 15580 0 15580 90 {lab=VBP}
N 16620 0 16620 90 {lab=VBP}
N 17660 0 17660 90 {lab=VBP}
N 18700 0 18700 90 {lab=VBP}
N 960 110 1400 110 {lab=VN}
N 1400 110 1480 110 {lab=VN}
N 1480 110 1840 110 {lab=VN}
N 1840 110 3840 110 {lab=VN}
N 960 220 960 110 {lab=VN}
N 1400 220 1400 110 {lab=VN}
N 1840 220 1840 110 {lab=VN}
N 3840 190 3840 110 {lab=VN}
N 1920 130 2280 130 {lab=ST}
N 2280 130 2800 130 {lab=ST}
N 2280 220 2280 130 {lab=ST}
N 2800 190 2800 130 {lab=ST}
N 4280 110 11980 110 {lab=VBCSR}
N 11980 110 12080 110 {lab=VBCSR}
N 12080 110 12520 110 {lab=VBCSR}
N 4280 190 4280 110 {lab=VBCSR}
N 11980 420 11980 110 {lab=VBCSR}
N 12520 190 12520 110 {lab=VBCSR}
N 4670 130 4720 130 {lab=VBCS}
C {devices/lab_pin.sym} 4670 130 0 0 {name=l25 lab=VBCS}
N 4720 190 4720 130 {lab=VBCS}
N 5110 130 5160 130 {lab=VBCG}
C {devices/lab_pin.sym} 5110 130 0 0 {name=l26 lab=VBCG}
N 5160 190 5160 130 {lab=VBCG}
N 5550 130 5600 130 {lab=VBB}
C {devices/lab_pin.sym} 5550 130 0 0 {name=l27 lab=VBB}
N 5600 190 5600 130 {lab=VBB}
N 5990 130 6040 130 {lab=VBN}
C {devices/lab_pin.sym} 5990 130 0 0 {name=l28 lab=VBN}
N 6040 190 6040 130 {lab=VBN}
N 6430 130 6480 130 {lab=VBT}
C {devices/lab_pin.sym} 6430 130 0 0 {name=l29 lab=VBT}
N 6480 190 6480 130 {lab=VBT}
N 6870 130 6920 130 {lab=VBF}
C {devices/lab_pin.sym} 6870 130 0 0 {name=l30 lab=VBF}
N 6920 190 6920 130 {lab=VBF}
N 7310 130 7360 130 {lab=VBM}
C {devices/lab_pin.sym} 7310 130 0 0 {name=l31 lab=VBM}
N 7360 190 7360 130 {lab=VBM}
N 7750 130 7800 130 {lab=NCG}
N 7800 130 8300 130 {lab=NCG}
N 8300 130 8320 130 {lab=NCG}
N 8320 130 8740 130 {lab=NCG}
N 8740 130 8760 130 {lab=NCG}
N 8760 130 8840 130 {lab=NCG}
N 8840 130 9280 130 {lab=NCG}
N 9280 130 9720 130 {lab=NCG}
N 9720 130 10080 130 {lab=NCG}
N 10080 130 12000 130 {lab=NCG}
C {devices/lab_pin.sym} 7750 130 0 0 {name=l32 lab=NCG}
N 7800 190 7800 130 {lab=NCG}
N 8320 220 8320 130 {lab=NCG}
N 8300 420 8300 130 {lab=NCG}
N 8760 220 8760 130 {lab=NCG}
N 8740 420 8740 130 {lab=NCG}
N 9280 790 9280 130 {lab=NCG}
N 9720 190 9720 130 {lab=NCG}
N 10080 220 10080 130 {lab=NCG}
N 12000 220 12000 130 {lab=NCG}
N 8290 150 8340 150 {lab=VBQ}
N 8340 150 8400 150 {lab=VBQ}
N 8400 150 8780 150 {lab=VBQ}
N 8780 150 10600 150 {lab=VBQ}
N 10600 150 11480 150 {lab=VBQ}
N 11480 150 12020 150 {lab=VBQ}
C {devices/lab_pin.sym} 8290 150 0 0 {name=l33 lab=VBQ}
N 8340 0 8340 150 {lab=VBQ}
N 8780 0 8780 150 {lab=VBQ}
N 10600 190 10600 150 {lab=VBQ}
N 11480 30 11480 150 {lab=VBQ}
N 12020 0 12020 150 {lab=VBQ}
N 8400 670 8840 670 {lab=NCA}
N 8840 450 8840 670 {lab=NCA}
N 9670 270 9720 270 {lab=VBCG}
C {devices/lab_pin.sym} 9670 270 0 0 {name=l34 lab=VBCG}
N 9720 250 9720 270 {lab=VBCG}
N 10160 170 10520 170 {lab=ST2}
N 10520 170 11040 170 {lab=ST2}
N 10520 220 10520 170 {lab=ST2}
N 11040 190 11040 170 {lab=ST2}
N 12470 270 12520 270 {lab=VBCS}
N 12520 270 12960 270 {lab=VBCS}
C {devices/lab_pin.sym} 12470 270 0 0 {name=l35 lab=VBCS}
N 12960 590 12960 270 {lab=VBCS}
N 13430 50 13480 50 {lab=VBB}
N 13480 50 13560 50 {lab=VBB}
N 13560 50 14000 50 {lab=VBB}
C {devices/lab_pin.sym} 13430 50 0 0 {name=l36 lab=VBB}
N 13480 220 13480 50 {lab=VBB}
N 14000 390 14000 50 {lab=VBB}
N 14470 50 14520 50 {lab=VBN}
N 14520 50 14600 50 {lab=VBN}
N 14600 50 15040 50 {lab=VBN}
C {devices/lab_pin.sym} 14470 50 0 0 {name=l37 lab=VBN}
N 14520 220 14520 50 {lab=VBN}
N 15040 190 15040 50 {lab=VBN}
N 15510 50 15560 50 {lab=VBT}
N 15560 50 15640 50 {lab=VBT}
N 15640 50 16080 50 {lab=VBT}
C {devices/lab_pin.sym} 15510 50 0 0 {name=l38 lab=VBT}
N 15560 220 15560 50 {lab=VBT}
N 16080 190 16080 50 {lab=VBT}
N 16550 50 16600 50 {lab=VBF}
N 16600 50 16680 50 {lab=VBF}
N 16680 50 17120 50 {lab=VBF}
C {devices/lab_pin.sym} 16550 50 0 0 {name=l39 lab=VBF}
N 16600 220 16600 50 {lab=VBF}
N 17120 390 17120 50 {lab=VBF}
N 17590 50 17640 50 {lab=VBM}
N 17640 50 17720 50 {lab=VBM}
N 17720 50 18160 50 {lab=VBM}
C {devices/lab_pin.sym} 17590 50 0 0 {name=l40 lab=VBM}
N 17640 220 17640 50 {lab=VBM}
N 18160 390 18160 50 {lab=VBM}
N 18630 110 18680 110 {lab=VLO}
N 18680 110 18760 110 {lab=VLO}
N 18760 110 19640 110 {lab=VLO}
N 19640 110 20080 110 {lab=VLO}
C {devices/lab_pin.sym} 18630 110 0 0 {name=l41 lab=VLO}
N 18680 220 18680 110 {lab=VLO}
N 19640 190 19640 110 {lab=VLO}
N 20080 390 20080 110 {lab=VLO}
N 18710 270 18760 270 {lab=NLO}
N 18760 270 19200 270 {lab=NLO}
C {devices/lab_pin.sym} 18710 270 0 0 {name=l42 lab=NLO}
N 18610 50 18660 50 {lab=VBT}
C {devices/lab_pin.sym} 18610 50 0 0 {name=l43 lab=VBT}
N 18660 420 18660 50 {lab=VBT}
N 19070 50 19120 50 {lab=VBM}
C {devices/lab_pin.sym} 19070 50 0 0 {name=l44 lab=VBM}
N 19120 220 19120 50 {lab=VBM}
