* balun_core, extracted by Magic
.subckt balun_core IN OUTD OUTS VBCS VBCG VBB VDD VSS CC0 CC1 CC2 CC3 CC4
X0 OUTD balun_gate OUTS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 VSS OUTS VSS sky130_fd_pr__res_high_po_5p73 l=2.25
X2 VDD OUTD VSS sky130_fd_pr__res_high_po_5p73 l=2.25
X4 OUTS lsb_middle sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 lsb_middle bottom_0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 lsb_middle VSS VSS sky130_fd_pr__res_high_po w=0.35 l=55
X7 bottom_0 CC0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X8 VSS CC0 bottom_0 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X9 bottom_0 pulldown_0 VSS sky130_fd_pr__res_high_po w=0.35 l=55
X10 pulldown_0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=55
X11 OUTS bottom_1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X12 bottom_1 CC1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X13 VSS CC1 bottom_1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X14 bottom_1 pulldown_1 VSS sky130_fd_pr__res_high_po w=0.35 l=55
X15 pulldown_1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=55
X16 OUTS bottom_2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X17 OUTS bottom_2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X18 bottom_2 CC2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X19 VSS CC2 bottom_2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X20 bottom_2 pulldown_2 VSS sky130_fd_pr__res_high_po w=0.35 l=55
X21 pulldown_2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=55
X22 OUTS bottom_3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X23 OUTS bottom_3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X24 OUTS bottom_3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X25 OUTS bottom_3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X26 bottom_3 CC3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X27 VSS CC3 bottom_3 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X28 bottom_3 pulldown_3 VSS sky130_fd_pr__res_high_po w=0.35 l=55
X29 pulldown_3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=55
X30 OUTS bottom_4 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X31 OUTS bottom_4 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X32 OUTS bottom_4 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X33 OUTS bottom_4 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X34 OUTS bottom_4 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X35 OUTS bottom_4 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X36 OUTS bottom_4 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X37 OUTS bottom_4 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X38 bottom_4 CC4 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X39 VSS CC4 bottom_4 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X40 bottom_4 pulldown_4 VSS sky130_fd_pr__res_high_po w=0.35 l=55
X41 pulldown_4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=55
Cw0 bottom_0 VSS 1.2e-15
Cw1 OUTS bottom_4 5e-16
Cw2 lsb_middle VSS 3e-16
Cw3 OUTD OUTS 1.5e-14
.ends balun_core
