Balun supply and power-down current
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/harness.spice
.param rf_ac=0 rf_amp=0 rf_freq=1e9 rf_delay=0

vsup VDD 0 {vdd}
xdut RFIN PD MIXP MIXN VDD 0 CC0 CC1 CC2 CC3 CC4 balun_top

* Powered from 0 to 4 us, then PD asserted with a 1 ns edge
vpd pdsrc 0 pwl(0 0 4u 0 4.001u {vdd})

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save v(VDD) i(vsup) i(vmixp) i(vmixn)
tran 1n 10u 0 10n
wrdata power.txt v(VDD) i(vsup) i(vmixp) i(vmixn)
.endc
.end
