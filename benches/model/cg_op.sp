CG device operating point in the whole circuit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/harness.spice
.param rf_ac=0 rf_amp=0 rf_freq=1e9 rf_delay=0

vsup VDD 0 {vdd}
vpd pdsrc 0 0
xdut RFIN PD MIXP MIXN VLO VDD 0 CC0 CC1 CC2 CC3 CC4 balun_top

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
op
wrdata op.txt v(xdut.in) v(xdut.outd) v(xdut.outs) v(xdut.vbcs) v(xdut.cgg) v(xdut.vbb) v(xdut.xcore.balun_gate) v(xdut.xcore.cg_drain) v(xdut.gp0) v(xdut.gn0) v(xdut.fp) v(xdut.vbn) v(xdut.vbf)
.endc
.end
