Balun die in its package at the reset code, driven from the board source, the board supply and OUTS
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.temp $TEMP
.include die.spice

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(rfin_die) v(vdd_die) v(vss_die) v(xdut.outs) v(xdut.gp) v(xdut.gn) i(vrfin) i(vvdd)

* Drive from the board source
ac lin $POINTS 0.4e9 2.4e9
wrdata die_source.txt v(rfin_die) v(vdd_die) v(xdut.outs) v(vss_die) v(xdut.gp) v(xdut.gn) i(vrfin) i(vvdd)
destroy

* Ripple the board supply
alterparam rf_ac = 0
alterparam ripple_ac = 1
reset
ac lin $POINTS 0.4e9 2.4e9
wrdata die_supply.txt v(rfin_die) v(vdd_die) v(xdut.outs) v(vss_die) v(xdut.gp) v(xdut.gn) i(vrfin) i(vvdd)
destroy

* Push current into OUTS
alterparam ripple_ac = 0
alterparam inject_ac = 1
reset
ac lin $POINTS 0.4e9 2.4e9
wrdata die_outs.txt v(rfin_die) v(vdd_die) v(xdut.outs) v(vss_die) v(xdut.gp) v(xdut.gn) i(vrfin) i(vvdd)
.endc
.end
