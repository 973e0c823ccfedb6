Balun core phase balance on its own
.include $ROOT/build/netlist/bias_gen.spice
.include $ROOT/build/netlist/rf_input.spice
.include $ROOT/build/netlist/cg_gate.spice
.include $ROOT/build/netlist/ac_couple.spice
.include $ROOT/build/netlist/follower.spice
.include $ROOT/build/netlist/mixer_pair.spice

* Pin driven from 50 ohm through the input capacitor, bias from the bias generator
vsup VDD 0 {vdd}
vpd PD 0 0
vrf rfsrc 0 dc 0 ac 1
rsrc rfsrc RFIN 50
xbias PD VBCS VBCG VBB VBF VBM VBN VBT VLO VDD 0 bias_gen
xinput RFIN IN VDD 0 rf_input
xgate VBCG CGG 0 cg_gate
xcore IN OUTD OUTS VBCS CGG VBB VDD 0 CC0 CC1 CC2 CC3 CC4 balun_core

* Cc bank code, held at the reset code through 10 kohm from the bench supply
.param cc_code=7
vcc0 ccsrc0 0 {vdd*(cc_code - 2*floor(cc_code/2))}
vcc1 ccsrc1 0 {vdd*(floor(cc_code/2) - 2*floor(cc_code/4))}
vcc2 ccsrc2 0 {vdd*(floor(cc_code/4) - 2*floor(cc_code/8))}
vcc3 ccsrc3 0 {vdd*(floor(cc_code/8) - 2*floor(cc_code/16))}
vcc4 ccsrc4 0 {vdd*(floor(cc_code/16) - 2*floor(cc_code/32))}
rcc0 ccsrc0 CC0 10k
rcc1 ccsrc1 CC1 10k
rcc2 ccsrc2 CC2 10k
rcc3 ccsrc3 CC3 10k
rcc4 ccsrc4 CC4 10k

* Next stages as in the top level, mixer drains held at the supply
xcouple OUTD OUTS GP0 GN0 VBF 0 ac_couple
xfollowp GP0 FP PD VBN VDD 0 follower
xfollown GN0 FN PD VBN VDD 0 follower
xcouplepair FP FN GP GN VBM 0 ac_couple
xpair GP GN VDD VDD VBT 0 mixer_pair

.control
set units=degrees
save v(RFIN) v(OUTD) v(OUTS)

* Linear sweep, so that both band edges are points of the table
ac lin 201 0.4e9 2.4e9
let phase_error = abs(ph(-v(OUTD) / v(OUTS)))
let amplitude_error = abs(db(v(OUTD) / v(OUTS)))
let band_start_ghz = frequency[0] / 1e9
let band_stop_ghz = frequency[length(frequency) - 1] / 1e9
echo "band_start_ghz = $&band_start_ghz"
echo "band_stop_ghz = $&band_stop_ghz"

* Preset each figure so that a failed measure cannot pass
let found_phase = 999
let found_amplitude = 999
meas ac found_phase max phase_error from=0.4e9 to=2.4e9
meas ac found_amplitude max amplitude_error from=0.4e9 to=2.4e9
echo "core_phase_error_deg = $&found_phase"
echo "core_amplitude_error_db = $&found_amplitude"
.endc
.end
