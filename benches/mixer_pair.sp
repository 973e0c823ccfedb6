Mixer pair transconductance at 1 GHz
.include $ROOT/build/netlist/bias_gen.spice

* Bias lines from the bias generator, drains held at 0.63 V
vsup VDD 0 {vdd}
vpd PD 0 0
xbias PD VBCS VBCG VBB VBF VBM VBN VBT VLO VDD 0 bias_gen
vgp GP VBM dc 0 ac 0.5
vgn GN VBM dc 0 ac 0.5 180
vdrain drain 0 0.63
vmixp drain MIXP 0
vmixn drain MIXN 0
xdut GP GN MIXP MIXN VBT 0 mixer_pair

.control
save v(GP) v(GN) i(vmixp) i(vmixn) i(vdrain)

* Tail current at the operating point
op
let tail_ma = -1000 * i(vdrain)
echo "tail_ma = $&tail_ma"

* Differential transconductance and drain balance at 1 GHz
ac lin 1 1e9 1e9
let gm = mag(i(vmixp) - i(vmixn)) / mag(v(GP) - v(GN))
let pair_gm_ms = 1000 * gm
let pair_balance_db = abs(db(i(vmixp) / i(vmixn)))
let pair_balance = pair_balance_db
echo "pair_gm_ms = $&pair_gm_ms"
echo "pair_balance_db = $&pair_balance"
.endc
.end
