v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF input: ESD diodes, DC level and input capacitor} -400 -480 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p2 lab=RFIN}
C {devices/iopin.sym} -400 100 0 0 {name=p3 lab=VSS}
C {devices/iopin.sym} 800 -20 0 0 {name=p4 lab=IN}
N -400 -300 -200 -300 {lab=VDD}
N -400 -200 -200 -200 {lab=RFIN}
N -200 -200 0 -200 {lab=RFIN}
N 0 -200 200 -200 {lab=RFIN}
N 200 -200 400 -200 {lab=RFIN}
N -400 100 -200 100 {lab=VSS}
N -200 100 -60 100 {lab=VSS}
N -60 100 0 100 {lab=VSS}
N 0 100 200 100 {lab=VSS}
N 200 100 600 100 {lab=VSS}
N -200 -300 -200 -280 {lab=VDD}
N -200 -220 -200 -200 {lab=RFIN}
N -200 -200 -200 -130 {lab=RFIN}
N -200 -70 -200 100 {lab=VSS}
N 0 -200 0 -130 {lab=RFIN}
N 0 -70 0 100 {lab=VSS}
N -20 -100 -60 -100 {lab=VSS}
N -60 -100 -60 100 {lab=VSS}
N 200 -200 200 -130 {lab=RFIN}
N 200 -70 200 100 {lab=VSS}
N 400 -140 400 -20 {lab=IN}
N 400 -20 600 -20 {lab=IN}
N 600 -20 800 -20 {lab=IN}
N 600 -20 600 0 {lab=IN}
N 600 60 600 100 {lab=VSS}
T {ESD to VDD} -380 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} -200 -250 0 0 {name=D2 model=diode_pd2nw_05v5 area=50 perim=102 spiceprefix=X}
T {One stripe, 50 x 1 um, as in the PDK's minimum-ESD analog pad. About 30 fF at 1.8 V reverse bias.} -180 -270 0 0 0.15 0.15 {}
T {ESD to VSS} -380 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} -200 -100 0 0 {name=D1 model=diode_pw2nd_05v5_nvt area=50 perim=102 spiceprefix=X}
T {Native-VT N+ to P-well, one stripe of 50 x 1 um. About 52 fF at 0 V against 71 fF for diode_pw2nd_05v5,} -180 -40 0 0 0.15 0.15 {}
T {whose model aborts the P1dB transient at this pin (doc/notes/rf_input-esd-device.md).} -180 -25 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {DC level for a board that blocks DC. About 18 kohm, 0.01 dB of noise figure and no visible S11 change.} 20 -60 0 0 0.15 0.15 {}
T {Input capacitor} 380 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -170 0 0 {name=C1 model=cap_mim_m3_1 W=123 L=123 MF=1 spiceprefix=X}
T {30 pF, 15 ohm at 0.4 GHz at low capacitance, M3 plate on IN} 430 -180 0 0 0.2 0.2 {}
T {Wire loads} 180 -300 0 0 0.3 0.3 {}
C {devices/capa.sym} 200 -100 0 0 {name=Cwire_rfin value=35f}
T {bond pad 60 x 60 um on metal5 alone, 23 fF area and 9 fF edge, and its route} 220 -260 0 0 0.15 0.15 {}
C {devices/capa.sym} 600 30 0 0 {name=Cwire_in value=215f}
T {M3 plate to substrate 188 fF area and 22 fF edge, 5 fF route} 620 20 0 0 0.15 0.15 {}
