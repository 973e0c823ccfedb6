* Receiver top level
.subckt receiver_top RFIN PD LOP LON IFP IFN VDD VDDIF VSS RSTN CSN SCLK SDI SDO

* Balun, quad and trim register
xbalun RFIN PD MIXP MIXN VLO VDD VSS CC0 CC1 CC2 CC3 CC4 balun_top
xquad lopq lonq MIXP MIXN IFP IFN VLO VDD VDDIF VSS mixer_quad
xtrim RSTN CSN SCLK SDI SDO CC0 CC1 CC2 CC3 CC4 VDD VSS trim_reg

* Estimates of the quad that its drawn cell cannot hold
* The models and the C-only extraction carry no gate resistance, so rgatep and rgaten stand for the
* eight 7.5 um fingers on each LO side fed from both ends, in series with LOP and LON on the pin
* side of the coupling capacitors. cwellp and cwelln add the part of each p-well's junction to the
* deep n-well that the extraction does not carry.
rgatep LOP lopq 30
rgaten LON lonq 30
cwellp MIXP VDD 28f
cwelln MIXN VDD 28f
.ends receiver_top
