Balun phase balance against Cc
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
save v(RFIN) v(xdut.gp) v(xdut.gn)

* Step the capacitance of Cc from 0 to 200 fF
let index = 0
while index <= 20
  let step = index * 10e-15
  alter @c.xdut.xcore.xc3.c1[capacitance] = step
  ac lin 401 0.4e9 2.4e9
  let cc_ff = 0 * frequency + step * 1e15
  set table = cc_{$&index}.txt
  wrdata $table v(RFIN) v(xdut.gp) v(xdut.gn) cc_ff
  destroy
  let index = index + 1
end
.endc
.end
