Balun in its package
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/harness.spice
.include $ROOT/benches/fixture/package.spice
.param rf_ac=1 rf_amp=0 rf_freq=1e9 rf_delay=0
.param ripple_ac=0

* Source, quad, PD and supply on the board; the die behind the package
vsup VDD 0 dc {vdd} ac {ripple_ac}
vpd pdsrc 0 0
xpackage RFIN VDD 0 rfin_die vdd_die vss_die balun_package
xdut rfin_die PD MIXP MIXN VLO vdd_die vss_die CC0 CC1 CC2 CC3 CC4 balun_top

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save v(RFIN) v(VDD) v(vss_die) v(xdut.gp) v(xdut.gn)

* Signal from the board's 50 ohm source
ac lin 401 0.4e9 2.4e9
wrdata package_rf.txt v(RFIN) v(xdut.gp) v(xdut.gn) v(vss_die)
destroy

* Ripple on the board's supply, source quiet
alterparam rf_ac = 0
alterparam ripple_ac = 1
reset
ac lin 401 0.4e9 2.4e9
wrdata package_ripple.txt v(VDD) v(xdut.gp) v(xdut.gn) v(vss_die)
.endc
.end
