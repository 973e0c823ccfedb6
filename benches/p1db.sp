Balun input compression
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/harness.spice
.param rf_ac=0 rf_amp=0.02 rf_freq=1e9 rf_delay=0

vsup VDD 0 {vdd}
vpd pdsrc 0 0
xdut RFIN PD MIXP MIXN VLO VDD 0 CC0 CC1 CC2 CC3 CC4 balun_top

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save v(RFIN) v(xdut.gp) v(xdut.gn) i(vmixp) i(vmixn)

* Step the available power from -30 to -5 dBm
let power = -30
let index = 0
while power <= -5
  let emf = sqrt(8 * 50 * 1e-3 * 10^(power / 10))
  alterparam rf_amp = $&emf
  reset
  tran 2p 20n 9n 10p
  let pin_dbm = 0 * time + power
  set table = p1db_{$&index}.txt
  wrdata $table v(RFIN) v(xdut.gp) v(xdut.gn) i(vmixp) i(vmixn) pin_dbm
  destroy
  let power = power + 1
  let index = index + 1
end
.endc
.end
