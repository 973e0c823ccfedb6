Balun noise figure
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/harness.spice
.param rf_ac=1 rf_amp=0 rf_freq=1e9 rf_delay=0

vsup VDD 0 {vdd}
vpd pdsrc 0 0
xdut RFIN PD MIXP MIXN VLO VDD 0 CC0 CC1 CC2 CC3 CC4 balun_top

.control
set wr_singlescale
set wr_vecnames
set numdgt=9

* Keep each device's term, so the source resistor's own noise can be read back
noise v(xdut.gp, xdut.gn) vrf lin 1 1e9 1e9 1
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum onoise_rsrc
.endc
.end
