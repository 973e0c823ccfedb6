* Balun top level
.subckt balun_top RFIN PD MIXP MIXN VLO VDD VSS CC0 CC1 CC2 CC3 CC4

* Bias
xbias PD VBCS VBCG VBB VBF VBM VBN VBT VLO VDD VSS bias_gen

* Input match and split
xinput RFIN IN VDD VSS rf_input
xgate VBCG CGG VSS cg_gate
xcore IN OUTD OUTS VBCS CGG VBB VDD VSS CC0 CC1 CC2 CC3 CC4 balun_core

* Followers, AC coupled on both sides so the pair and tail stack stays off the follower
xcouple OUTD OUTS GP0 GN0 VBF VSS ac_couple
xfollowp GP0 FP PD VBN VDD VSS follower
xfollown GN0 FN PD VBN VDD VSS follower
xcouplepair FP FN GP GN VBM VSS ac_couple

* Mixer input pair
xpair GP GN MIXP MIXN VBT VSS mixer_pair
.ends balun_top
