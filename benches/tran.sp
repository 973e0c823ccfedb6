Balun release from power-down with a 1 GHz tone
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/harness.spice

* -30 dBm available, starting at 4 us
.param rf_ac=0 rf_amp=0.02 rf_freq=1e9 rf_delay=4u

vsup VDD 0 {vdd}
xdut RFIN PD MIXP MIXN VLO VDD 0 CC0 CC1 CC2 CC3 CC4 balun_top

* PD released at 0.2 us with a 1 ns edge
vpd pdsrc 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save v(RFIN) v(xdut.gp) v(xdut.gn) i(vmixp) i(vmixn)
tran 2p 4.03u 4.005u 20p
wrdata tran.txt v(RFIN) v(xdut.gp) v(xdut.gn) i(vmixp) i(vmixn)
.endc
.end
