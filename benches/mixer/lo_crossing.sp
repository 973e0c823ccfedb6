Pair saturation margin at the LO zero crossing
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/receiver.spice
.param rf_ac=0 rf_amp=0 rf_freq=1e9 rf_delay=0

vsup VDD 0 {vdd}
vpd pdsrc 0 0
xbalun RFIN PD MIXP MIXN VLO VDD 0 CC0 CC1 CC2 CC3 CC4 balun_top
xquad lopq lonq MIXP MIXN IFP IFN VLO VDD VDDIF 0 mixer_quad
xestimates LOP LON MIXP MIXN VDD lopq lonq quad_estimates

.control
save v(MIXP) v(MIXN) v(VLO) v(IFP) v(IFN)

* The LO sources rest at their common mode, so both quad gates sit at VLO
op
let margin_p = 1000 * (abs(@m.xbalun.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbalun.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_n = 1000 * (abs(@m.xbalun.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbalun.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin = (margin_p + margin_n - abs(margin_p - margin_n)) / 2
echo "margin_pair_p_mv = $&margin_p"
echo "margin_pair_n_mv = $&margin_n"
echo "pair_margin_mv = $&margin"

* Levels of the stack
let mixp = v(MIXP)
let mixn = v(MIXN)
let vlo = v(VLO)
let ifp = v(IFP)
echo "mixp_v = $&mixp"
echo "mixn_v = $&mixn"
echo "vlo_v = $&vlo"
echo "ifp_v = $&ifp"
.endc
.end
