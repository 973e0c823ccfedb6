* Balun die in its package

.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/harness.spice
.include $ROOT/benches/fixture/package.spice
.param rf_ac=1 rf_amp=0 rf_freq=1e9 rf_delay=0
.param ripple_ac=0 inject_ac=0

* Place the die behind the package, with ammeters on its RFIN and VDD
vsup VDD 0 dc {vdd} ac {ripple_ac}
vpd pdsrc 0 0
xpackage RFIN VDD 0 rfin_bond vdd_bond vss_die balun_package
vrfin rfin_bond rfin_die 0
vvdd vdd_bond vdd_die 0
xdut rfin_die PD MIXP MIXN VLO vdd_die vss_die CC0 CC1 CC2 CC3 CC4 balun_top

* Inject a test current into OUTS from the die's VSS
iinject vss_die xdut.outs dc 0 ac {inject_ac}
