Balun in the whole circuit for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture/harness.spice
.param rf_ac=1 rf_amp=0 rf_freq=1e9 rf_delay=0
.param cc_step=0

vsup VDD 0 {vdd}
vpd pdsrc 0 0

* The top level of balun_top, with ammeters into each coupling capacitor and follower
xbias PD VBCS VBCG VBB VBF VBM VBN VBT VLO VDD 0 bias_gen
xinput RFIN IN VDD 0 rf_input
xgate VBCG CGG 0 cg_gate
xcore IN OUTD OUTS VBCS CGG VBB VDD 0 CC0 CC1 CC2 CC3 CC4 balun_core
vloadd OUTD LOADD 0
vloads OUTS LOADS 0
xcouple LOADD LOADS GP0 GN0 VBF 0 ac_couple
vfollowp GP0 FOLLOWP 0
vfollown GN0 FOLLOWN 0
xfollowp FOLLOWP FP PD VBN VDD 0 follower
xfollown FOLLOWN FN PD VBN VDD 0 follower
xcouplepair FP FN GP GN VBM 0 ac_couple
xpair GP GN MIXP MIXN VBT 0 mixer_pair

* Cc steps on top of the drawn capacitor, negative below it
cstep OUTS 0 {cc_step}

.control
set wr_singlescale
set wr_vecnames
set numdgt=9

* Operating point at the block ports
op
wrdata op.txt v(IN) v(OUTD) v(OUTS) v(VBCS) v(CGG) v(VBB) v(VDD) v(xcore.balun_gate) v(xcore.cg_drain) v(GP0) v(GN0) v(FP) v(FN) v(VBN) v(PD) v(VBF)
destroy

* Band sweep of the circuit as drawn
ac lin 21 0.4e9 2.4e9
wrdata circuit.txt v(rfsrc) v(RFIN) v(IN) v(xcore.balun_gate) v(OUTD) v(OUTS) v(GP0) v(GN0) v(GP) v(GN) i(vrf) i(vloadd) i(vloads) i(vfollowp) i(vfollown)
destroy

* Cc added at 2.4 GHz in 20 fF steps from 60 fF below the drawn value
let index = 0
while index <= 22
  let step = -60e-15 + index * 20e-15
  alter @cstep[capacitance] = step
  ac lin 1 2.4e9 2.4e9
  let cc_step_ff = 0 * frequency + step * 1e15
  set table = ccstep_{$&index}.txt
  wrdata $table v(OUTD) v(OUTS) cc_step_ff
  destroy
  let index = index + 1
end
alter @cstep[capacitance] = 0

* Noise figure on the pair gates, as in the noise bench
noise v(GP, GN) vrf lin 1 1e9 1e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
