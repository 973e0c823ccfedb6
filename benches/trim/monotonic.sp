Balun in its package at 2.4 GHz, every code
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
  ac lin 1 2.4e9 2.4e9
  wrdata monotonic_{$code}.txt v(xdut.gp) v(xdut.gn) v(vss_die)
  destroy
end
.endc
.end
