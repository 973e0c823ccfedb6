Balun bias wake-up from power-down at full supply
.include $ROOT/benches/fixture/harness.spice
.param rf_ac=0 rf_amp=0 rf_freq=1e9 rf_delay=0

* Integrate with gear, because trap leaves bias_gen's supply current ringing by several
* percent after the release at -40 C while its bias lines already sit at the operating point
.options method=gear

* Full supply, with an ammeter on each block's supply
vsup VDD 0 {vdd}
vbias VDD vdd_bias 0
vcore VDD vdd_core 0
vfollowp VDD vdd_followp 0
vfollown VDD vdd_follown 0

* PD low for the operating point, asserted from 0 in the transient and released at 1 us with a 1 ns edge
vpd pdsrc 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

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
save v(pdsrc) v(vdd_core) v(xcore.cg_drain) v(OUTS) v(VBCS) v(VBCG) v(VBB) v(VBF) v(VBM) v(VBN) v(VBT) v(VLO) v(xbias.vbp) v(xbias.vbq) v(xbias.ncg) i(vbias) i(vcore) i(vfollowp) i(vfollown) i(vmixp) i(vmixn)

* Operating point at full supply with PD low
op
wrdata wake_op.txt v(vdd_core) v(xcore.cg_drain) v(OUTS) v(VBCS) v(VBCG) v(VBB) v(VBF) v(VBM) v(VBN) v(VBT) v(VLO) v(xbias.vbp) v(xbias.vbq) v(xbias.ncg) i(vbias) i(vcore) i(vfollowp) i(vfollown) i(vmixp) i(vmixn)
destroy

* Release, then 30 us to settle
tran 1n 31u 0 10n
wrdata wake.txt v(pdsrc) v(VBCS) v(VBCG) v(VBB) v(VBF) v(VBM) v(VBN) v(VBT) v(VLO) v(xbias.vbp) v(xbias.vbq) v(xbias.ncg) i(vbias) i(vcore) i(vfollowp) i(vfollown) i(vmixp) i(vmixn)
.endc
.end
