Receiver LO leakage at RFIN
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/receiver.spice
.include $ROOT/benches/fixture/receiver_package.spice
.param rf_ac=0 rf_amp=0 rf_freq=1e9 rf_delay=0

* Sources and terminations on the board; the die behind the package
vsup VDD 0 {vdd}
vpd pdsrc 0 0
xpackage RFIN LOP LON VDD VDDIF 0 rfin_die lop_die lon_die vdd_die vddif_die vss_die receiver_package
xroutes rfin_die lop_die lon_die receiver_routes
xbalun rfin_die PD MIXP MIXN VLO vdd_die vss_die CC0 CC1 CC2 CC3 CC4 balun_top
xquad lopq lonq MIXP MIXN IFP IFN VLO vdd_die vddif_die vss_die mixer_quad
xestimates lop_die lon_die MIXP MIXN vdd_die lopq lonq quad_estimates

* The bond wires ring near 15 GHz once the LO starts, with little loss in the model, and the
* ringing leaks into the LO bins. Gear integration at 10 ps damps it, where the trapezoidal
* rule keeps it going.
.options method=gear

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save v(RFIN) v(LOP) v(LON)

* LO alone, 20 LO cycles after 10 ns
tran 10p 30.3n 9.9n 10p
wrdata leakage.txt v(RFIN) v(LOP) v(LON)
.endc
.end
