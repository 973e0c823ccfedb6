v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RF input capacitor} 0 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} -300 -260 0 0 {name=p2 lab=IN}
C {devices/iopin.sym} -300 -220 0 0 {name=p3 lab=VSS}
T {Input capacitor} 120 -330 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -240 0 0 {name=C1 model=cap_mim_m3_1 W=123 L=123 MF=1 spiceprefix=X}
T {30 pF, 15 ohm at 0.4 GHz at low capacitance, M3 plate on IN} 240 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -270 0 1 {name=lC1p lab=RFIN}
C {devices/lab_pin.sym} 200 -210 0 1 {name=lC1m lab=IN}
T {Wire loads} 1000 -330 0 0 0.3 0.3 {}
C {devices/capa.sym} 1000 -240 0 0 {name=Cwire_rfin value=35f}
T {bond pad 60 x 60 um on metal5 alone, 23 fF area and 9 fF edge, and its route} 1040 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=lCwire_rfinp lab=RFIN}
C {devices/lab_pin.sym} 1000 -210 0 1 {name=lCwire_rfinm lab=VSS}
C {devices/capa.sym} 1000 -120 0 0 {name=Cwire_in value=215f}
T {M3 plate to substrate 188 fF area and 22 fF edge, 5 fF route} 1040 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -150 0 1 {name=lCwire_inp lab=IN}
C {devices/lab_pin.sym} 1000 -90 0 1 {name=lCwire_inm lab=VSS}
