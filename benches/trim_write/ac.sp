Balun at 2 GHz with the code pins held at the reset code and at the written code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/harness.spice
.param rf_ac=1 rf_amp=0 rf_freq=2e9 rf_delay=0

vsup VDD 0 {vdd}
vpd pdsrc 0 0
xdut RFIN PD MIXP MIXN VLO VDD 0 ccp0 ccp1 ccp2 ccp3 ccp4 balun_top

* Hold the code pins as the register's output bridges drive them
vhold0 ccp0 0 0
vhold1 ccp1 0 0
vhold2 ccp2 0 0
vhold3 ccp3 0 0
vhold4 ccp4 0 0
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save v(xdut.gp) v(xdut.gn) v(ccp0) v(ccp1) v(ccp2) v(ccp3) v(ccp4)

* Hold the reset code, then the written code, and record the pins and the pair gates
set held = $RESET_CODE
foreach name reset written
  foreach bit 0 1 2 3 4
    let level = supply * (floor($held / 2^$bit) - 2 * floor($held / 2^($bit + 1)))
    alter vhold$bit dc = level
  end
  op
  wrdata trim_write_pins_{$name}.txt v(ccp0) v(ccp1) v(ccp2) v(ccp3) v(ccp4)
  destroy
  ac lin 1 2e9 2e9
  wrdata trim_write_ac_{$name}.txt v(xdut.gp) v(xdut.gn)
  destroy
  set held = $CODE
end
.endc
.end
