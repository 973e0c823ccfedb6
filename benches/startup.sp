Balun bias start-up from zero volts
.include $ROOT/benches/fixture/harness.spice
.param rf_ac=0 rf_amp=0 rf_freq=1e9 rf_delay=0
.param ramp=1u pd_on=0

* Supply ramp, with an ammeter on each block's supply
vsup VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vbias VDD vdd_bias 0
vcore VDD vdd_core 0
vfollowp VDD vdd_followp 0
vfollown VDD vdd_follown 0
vpd pdsrc 0 {pd_on * vdd}

* The top level, block by block
xbias PD VBCS VBCG VBB VBF VBM VBN VBT VLO vdd_bias 0 bias_gen
xinput RFIN IN VDD 0 rf_input
xgate VBCG CGG 0 cg_gate
xcore IN OUTD OUTS VBCS CGG VBB vdd_core 0 CC0 CC1 CC2 CC3 CC4 balun_core
xcouple OUTD OUTS GP0 GN0 VBF 0 ac_couple
xfollowp GP0 FP PD VBN vdd_followp 0 follower
xfollown GN0 FN PD VBN vdd_follown 0 follower
xcouplepair FP FN GP GN VBM 0 ac_couple
xpair GP GN MIXP MIXN VBT 0 mixer_pair

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
save v(vdd_core) v(xcore.cg_drain) v(OUTS) v(VBCG) v(VBCS) v(VBB) v(VBF) v(VBM) v(VBN) v(VBT) v(VLO) v(xbias.vbp) v(xbias.vbq) v(xbias.ncg) v(xbias.nlo) i(vbias) i(vcore) i(vfollowp) i(vfollown) i(vmixp) i(vmixn)

* Operating point at full supply
op
wrdata startup_op.txt v(vdd_core) v(xcore.cg_drain) v(OUTS) v(VBCG) v(VLO) i(vbias) i(vcore) i(vfollowp) i(vfollown) i(vmixp) i(vmixn)
destroy

* Fast ramp, 1 us
tran 1n 31u 0 10n
wrdata startup_fast.txt v(vdd_core) v(xcore.cg_drain) v(OUTS) v(VBCG) v(VLO) i(vbias) i(vcore) i(vfollowp) i(vfollown) i(vmixp) i(vmixn)
destroy

* Slow ramp, 10 ms, kept from just before its end
alterparam ramp = 10m
reset
tran 1u 10.03m 9.99m 0.2u
wrdata startup_slow.txt v(vdd_core) v(xcore.cg_drain) v(OUTS) v(VBCG) v(VLO) i(vbias) i(vcore) i(vfollowp) i(vfollown) i(vmixp) i(vmixn)
destroy

* Power-down at full supply, every bias line at its off rail
alterparam pd_on = 1
reset
op
wrdata startup_pd.txt v(vdd_bias) v(VBCS) v(VBCG) v(VBB) v(VBF) v(VBM) v(VBN) v(VBT) v(VLO) v(xbias.vbp) v(xbias.vbq) v(xbias.ncg) v(xbias.nlo)
.endc
.end
