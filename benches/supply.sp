Balun supply rejection on the bare die
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/harness.spice
.param rf_ac=1 rf_amp=0 rf_freq=1e9 rf_delay=0
.param ripple_ac=0

vsup VDD 0 dc {vdd} ac {ripple_ac}
vpd pdsrc 0 0
xdut RFIN PD MIXP MIXN VLO VDD 0 CC0 CC1 CC2 CC3 CC4 balun_top

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save v(RFIN) v(VDD) v(xdut.gp) v(xdut.gn)

* Signal at the pin
ac lin 401 0.4e9 2.4e9
wrdata supply_rf.txt v(RFIN) v(xdut.gp) v(xdut.gn)
destroy

* Ripple between die VDD and die VSS, source quiet
alterparam rf_ac = 0
alterparam ripple_ac = 1
reset
ac lin 401 0.4e9 2.4e9
wrdata supply_ripple.txt v(VDD) v(xdut.gp) v(xdut.gn)
.endc
.end
