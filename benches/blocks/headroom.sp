Balun saturation margins of every block
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/harness.spice
.param rf_ac=1 rf_amp=0 rf_freq=1e9 rf_delay=0

vsup VDD 0 {vdd}
vpd pdsrc 0 0
xdut RFIN PD MIXP MIXN VLO VDD 0 CC0 CC1 CC2 CC3 CC4 balun_top

.control
save v(xdut.in) v(MIXP)

* Margin of each stage's current source and signal device, |VDS| - |VDSAT| in mV
op
let margin = 1000 * (abs(@m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_bias_mp3_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_bias_mp4_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmp5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_bias_mp5_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xbias.xmp6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmp6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_bias_mp6_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xbias.xmp7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmp7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_bias_mp7_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xbias.xmp8.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmp8.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_bias_mp8_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xbias.xmp9.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmp9.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "margin_bias_mp9_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xbias.xmr1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmr1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_bias_mr1_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xmr2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_bias_mr2_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xbias.xmk2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmk2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_bias_mk2_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_core_cg_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_core_sink_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_core_balun_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xfollowp.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xfollowp.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_followp_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xfollowp.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfollowp.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_followp_sink_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xfollown.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xfollown.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_follown_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xfollown.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xfollown.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_follown_sink_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_pair_p_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "margin_pair_n_mv = $&margin"
let margin = 1000 * (abs(@m.xdut.xpair.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xpair.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_pair_tail_mv = $&margin"

* Level that the static quad holds on the pair's drains
let mixp = v(MIXP)
echo "mixp_v = $&mixp"

* Peak on IN at -16 dBm available, against the sink's margin
ac lin 1 1e9 1e9
let emf = sqrt(8 * 50 * 1e-3 * 10^(-16 / 10))
let in_peak = 1000 * emf * mag(v(xdut.in))
echo "in_peak_m16dbm_mv = $&in_peak"
let swing_margin = 1000 * (abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat])) - in_peak
echo "sink_swing_margin_mv = $&swing_margin"
.endc
.end
