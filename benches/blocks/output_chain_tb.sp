Output chain testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/ac_couple.spice
.include ../../build/netlist/follower.spice
.include ../../build/netlist/mixer_pair.spice

.param supply=1.8
.param bias_f=1.2 bias_m=1.05 bias_n=0.93 bias_t=0.772 bias_lo=1.5

* supplies
vdd vdd 0 {supply}
vddq vddq 0 {supply}

* balun outputs at their DC levels, 200 ohm each, opposite phases
vdrain drain_source 0 dc 1.4 ac 0.5 0
vsrc source_source 0 dc 0.4 ac 0.5 180
xrdrain drain_source drain_out 0 sky130_fd_pr__res_high_po W=5.73 L=2.0
xrsrc source_source ins 0 sky130_fd_pr__res_high_po W=5.73 L=2.0
vprobed drain_out ind 0

* bias lines
vbf bf_set 0 {bias_f}
rbf bf_set vbf 1k
vbn bn_set 0 {bias_n}
rbn bn_set vbn 1k
vbt bt_set 0 {bias_t}
rbt bt_set vbt 1k
vbm bm_set 0 {bias_m}
rbm bm_set vbm 1k

* chain under test, with probes at the follower gates and the pair drains
xcouple ind ins gp0 gn0 vbf 0 ac_couple
vprobep gp0 gate_p 0
vproben gn0 gate_n 0
xfollowp gate_p fp 0 vbn vdd 0 follower
xfollown gate_n fn 0 vbn vdd 0 follower
xcouplepair fp fn gp gn vbm 0 ac_couple
xpair gp gn mixp mixn vbt 0 mixer_pair
vmixp quad_p mixp 0
vmixn quad_n mixn 0

* static switching quad, both LO phases at one level
vlo lo 0 {bias_lo}
xq1 load_p lo quad_p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xq2 load_n lo quad_p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xq3 load_p lo quad_n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xq4 load_n lo quad_n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
xrloadp vddq load_p 0 sky130_fd_pr__res_high_po W=2.85 L=5.4
xrloadn vddq load_n 0 sky130_fd_pr__res_high_po W=2.85 L=5.4

.control
set num_threads=1
set units=degrees
save vdd ind ins gp0 gn0 gp gn vbf mixp mixn xpair.tail vdd#branch vprobed#branch vprobep#branch vproben#branch vmixp#branch vmixn#branch
save @m.xfollowp.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xfollown.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xfollowp.xm2.msky130_fd_pr__nfet_01v8[id] @m.xfollown.xm2.msky130_fd_pr__nfet_01v8[id]
save @m.xfollowp.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xfollowp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xpair.xm3.msky130_fd_pr__nfet_01v8[id] @m.xpair.xm3.msky130_fd_pr__nfet_01v8[vdsat]

* operating point
echo "running operating point"
op
let v_bf = v(vbf)
let v_follower_p = v(gp)
let v_follower_n = v(gn)
let v_tail = v(xpair.tail)
let v_mixp = v(mixp)
let tail_margin = v(xpair.tail) - @m.xpair.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin = v(mixp) - v(xpair.tail) - @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sink_margin = v(gp) - @m.xfollowp.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let follower_headroom = v(vdd) - v(gp)
let id_follower_p_ma = 1000*@m.xfollowp.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let id_follower_n_ma = 1000*@m.xfollown.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let id_sink_p_ma = 1000*@m.xfollowp.xm2.msky130_fd_pr__nfet_01v8[id]
let id_sink_n_ma = 1000*@m.xfollown.xm2.msky130_fd_pr__nfet_01v8[id]
let id_pair_p_ma = 1000*@m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let id_pair_n_ma = 1000*@m.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let id_tail_ma = 1000*@m.xpair.xm3.msky130_fd_pr__nfet_01v8[id]
let supply_ma = -1000*i(vdd)
let gm_follower_ms = 1000*@m.xfollowp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_pair_ms = 1000*@m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
echo "v_bf = $&v_bf"
echo "v_follower_p = $&v_follower_p"
echo "v_follower_n = $&v_follower_n"
echo "v_tail = $&v_tail"
echo "v_mixp = $&v_mixp"
echo "tail_margin = $&tail_margin"
echo "pair_margin = $&pair_margin"
echo "sink_margin = $&sink_margin"
echo "follower_headroom = $&follower_headroom"
echo "id_follower_p_ma = $&id_follower_p_ma"
echo "id_follower_n_ma = $&id_follower_n_ma"
echo "id_sink_p_ma = $&id_sink_p_ma"
echo "id_sink_n_ma = $&id_sink_n_ma"
echo "id_pair_p_ma = $&id_pair_p_ma"
echo "id_pair_n_ma = $&id_pair_n_ma"
echo "id_tail_ma = $&id_tail_ma"
echo "supply_ma = $&supply_ma"
echo "gm_follower_ms = $&gm_follower_ms"
echo "gm_pair_ms = $&gm_pair_ms"

* figures at 1 GHz
echo "running AC at 1 GHz"
ac lin 1 1g 1g
let gain = mag((v(gp) - v(gn))/(v(ind) - v(ins)))
let gain_db = db(gain)
let cin_follower_ff = 1e15*imag(i(vprobep)/v(gp0))/(2*pi*1e9)
let rin_follower_kohm = 1e-3/real(i(vprobep)/v(gp0))
let cload_balun_ff = 1e15*imag(i(vprobed)/v(ind))/(2*pi*1e9)
let mix_current_per_volt_ms = 1000*mag((i(vmixp) - i(vmixn))/(v(ind) - v(ins)))
let mix_gm_ms = 1000*mag((i(vmixp) - i(vmixn))/(v(gp) - v(gn)))
echo "gain = $&gain"
echo "gain_db = $&gain_db"
echo "cin_follower_ff = $&cin_follower_ff"
echo "rin_follower_kohm = $&rin_follower_kohm"
echo "cload_balun_ff = $&cload_balun_ff"
echo "mix_current_per_volt_ms = $&mix_current_per_volt_ms"
echo "mix_gm_ms = $&mix_gm_ms"

* balance across the band, against each side's own input
echo "running AC from 0.4 to 2.4 GHz"
ac lin 201 0.4g 2.4g
let ratio = (v(gp)/v(ind))/(v(gn)/v(ins))
let phase_error = cph(ratio)
let amplitude_error = db(ratio)
let phase_error_max_deg = vecmax(abs(phase_error))
let amplitude_error_max_db = vecmax(abs(amplitude_error))
let gain_band = mag((v(gp) - v(gn))/(v(ind) - v(ins)))
let gain_min_db = db(vecmin(gain_band))
let gain_max_db = db(vecmax(gain_band))
echo "phase_error_max_deg = $&phase_error_max_deg"
echo "amplitude_error_max_db = $&amplitude_error_max_db"
echo "gain_min_db = $&gain_min_db"
echo "gain_max_db = $&gain_max_db"
.endc

.end
