Receiver conversion gain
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
save v(RFIN) v(IFP) v(IFN) v(LOP) v(LON)
tran 20p 220n 19.9n 20p
wrdata gain.txt v(RFIN) v(IFP) v(IFN) v(LOP) v(LON)
.endc
.end
