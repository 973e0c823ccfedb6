Pair saturation margin at the LO zero crossing
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/receiver.spice
.param rf_ac=0 rf_amp=0 rf_freq=1e9 rf_delay=0

vsup VDD 0 {vdd}
vpd pdsrc 0 0
xbalun RFIN PD MIXP MIXN VLO VDD 0 CC0 CC1 CC2 CC3 CC4 balun_top
xquad lopq lonq MIXP MIXN IFP IFN VLO VDD VDDIF 0 mixer_quad
xestimates LOP LON MIXP MIXN VDD lopq lonq quad_estimates

* Probe copies of the pair devices, their terminals held by sources that follow the pair's own
* nodes. The drawn pair's devices are renumbered by extraction, so their own operating points
* cannot be named, and the sources draw nothing from the circuit.
eprobe_gp probe_gp 0 xbalun.xpair.g1 0 1
eprobe_dp probe_dp 0 MIXP 0 1
eprobe_sp probe_sp 0 xbalun.xpair.sp 0 1
eprobe_gn probe_gn 0 xbalun.xpair.g2 0 1
eprobe_dn probe_dn 0 MIXN 0 1
eprobe_sn probe_sn 0 xbalun.xpair.sn 0 1
xprobep probe_dp probe_gp probe_sp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xproben probe_dn probe_gn probe_sn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

.control
save v(MIXP) v(MIXN) v(VLO) v(IFP) v(IFN)

* The LO sources rest at their common mode, so both quad gates sit at VLO
op
let margin_p = 1000 * (abs(@m.xprobep.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xprobep.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_n = 1000 * (abs(@m.xproben.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xproben.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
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
