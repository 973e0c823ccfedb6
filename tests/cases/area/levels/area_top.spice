* Area test top level
.subckt area_top IN OUT VDD VSS
xbias VB VDD VSS bias_leaf
xinput IN MID0 VDD VSS input_leaf
xleft MID0 MID VB VDD VSS amp_leaf
xright MID OUT VB VDD VSS amp_leaf
xcap OUT VSS cap_leaf
.ends area_top
