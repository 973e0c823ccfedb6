* Receiver top level
.subckt receiver_top RFIN PD LOP LON IFP IFN VDD VDDIF VSS RSTN CSN SCLK SDI SDO

* Balun, quad and trim register
xbalun RFIN PD MIXP MIXN VLO VDD VSS CC0 CC1 CC2 CC3 CC4 balun_top
xquad LOP LON MIXP MIXN IFP IFN VLO VDD VDDIF VSS mixer_quad
xtrim RSTN CSN SCLK SDI SDO CC0 CC1 CC2 CC3 CC4 VDD VSS trim_reg
.ends receiver_top
