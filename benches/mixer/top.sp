Receiver top level with its trim register in reset
.include $ROOT/cells/balun_top.spice
.include $ROOT/cells/receiver_top.spice

* Quiet RF and LO sources, IF supply, and the register's pins with RSTN asserted
vsup VDD 0 {vdd}
vif VDDIF 0 {vdd}
rsrc RFIN 0 50
rpd 0 PD 10k
rlop LOP 0 50
rlon LON 0 50
vrstn RSTN 0 0
vcsn CSN 0 {vdd}
vsclk SCLK 0 0
vsdi SDI 0 0
xdut RFIN PD LOP LON IFP IFN VDD VDDIF 0 RSTN CSN SCLK SDI SDO receiver_top

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save v(VDD) v(IFP) v(IFN) v(SDO) v(xdut.cc0) v(xdut.cc1) v(xdut.cc2) v(xdut.cc3) v(xdut.cc4) i(vsup) i(vif)

* A transient rather than an operating point, so the register's flops start from a known state
tran 100p 50n
wrdata top.txt v(VDD) v(IFP) v(IFN) v(SDO) v(xdut.cc0) v(xdut.cc1) v(xdut.cc2) v(xdut.cc3) v(xdut.cc4) i(vsup) i(vif)
.endc
.end
