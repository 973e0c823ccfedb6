Balun supply and power-down current
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/harness.spice
.param rf_ac=0 rf_amp=0 rf_freq=1e9 rf_delay=0

vsup VDD 0 {vdd}
xdut RFIN PD MIXP MIXN VLO VDD 0 CC0 CC1 CC2 CC3 CC4 balun_top

* Trim register on the same supply, reset at power-up and then idle with CSN high
* Its code outputs are left open: the bank's switch gates draw no static current, and the
* harness already holds them at the reset code.
vrstn rstn 0 pwl(0 0 100n 0 101n {vdd})
vreg VDD vddreg 0
xreg rstn VDD 0 0 sdo regcc0 regcc1 regcc2 regcc3 regcc4 vddreg 0 trim_reg

* Powered from 0 to 4 us, then PD asserted with a 1 ns edge
vpd pdsrc 0 pwl(0 0 4u 0 4.001u {vdd})

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save v(VDD) i(vsup) i(vmixp) i(vmixn) i(vreg)
tran 1n 10u 0 10n
wrdata power.txt v(VDD) i(vsup) i(vmixp) i(vmixn) i(vreg)
.endc
.end
