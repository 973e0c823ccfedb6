Receiver input compression at IF
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/receiver.spice
.param rf_ac=0 rf_amp=0.02 rf_freq=1e9 rf_delay=0

vsup VDD 0 {vdd}
vpd pdsrc 0 0
xbalun RFIN PD MIXP MIXN VLO VDD 0 CC0 CC1 CC2 CC3 CC4 balun_top
xquad lopq lonq MIXP MIXN IFP IFN VLO VDD VDDIF 0 mixer_quad
xestimates LOP LON MIXP MIXN VDD lopq lonq quad_estimates

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save v(RFIN) v(IFP) v(IFN)

* Step the available power, each step a transient from the operating point over one IF period
* after 10 ns, which holds a whole number of RF and LO cycles
set index = 0
foreach power -30 -20 -18 -16 -15 -14 -13 -12 -11 -10 -8 -6
  echo "step $index at $power dBm"
  let emf = sqrt(8 * 50 * 1e-3 * 10^($power / 10))
  alterparam rf_amp = $&emf
  reset
  tran 40p 110n 9.9n 40p
  let pin_dbm = 0 * time + $power
  set table = compression_{$index}.txt
  wrdata $table v(RFIN) v(IFP) v(IFN) pin_dbm
  destroy all
  let next = $index + 1
  set index = $&next
end
.endc
.end
