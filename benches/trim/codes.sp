Balun at each listed code, in its package and on the bare die
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.temp $TEMP
.include die.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(vss_die) v(xdut.gp) v(xdut.gn)
foreach code $CODES
  alterparam cc_code = $code
  reset
  ac lin $POINTS 0.4e9 2.4e9
  wrdata $RUN_package_{$code}.txt v(xdut.gp) v(xdut.gn) v(vss_die)
  destroy

  * Short every bond wire for the bare die
  alter l.xpackage.lrfin = 1e-15
  alter r.xpackage.rrfin = 1e-6
  alter l.xpackage.lvdd = 1e-15
  alter r.xpackage.rvdd = 1e-6
  alter l.xpackage.lvss = 1e-15
  alter r.xpackage.rvss = 1e-6
  ac lin $POINTS 0.4e9 2.4e9
  wrdata $RUN_bare_{$code}.txt v(xdut.gp) v(xdut.gn) v(vss_die)
  destroy
end
.endc
.end
