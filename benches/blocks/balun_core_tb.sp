balun_core block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/balun_core.spice

.param supply=1.8
.param bias_cs=1.146 bias_cg=1.449 bias_b=1.29 bias_f=1.3

* supplies
vdd vdd 0 {supply}
vddf vddf 0 {supply}

* pin drive
vsource source 0 dc 0 ac 1
rsource source rfin 50
xcin rfin in sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1

* bias lines
vbcs bcs_set 0 {bias_cs}
rbcs bcs_set vbcs 10k
xcbcs vbcs 0 sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1
vbcg bcg_set 0 {bias_cg}
rbcg bcg_set vbcg 2k
vbb bb_set 0 {bias_b}
rbb bb_set vbb 5k
vbf vbf 0 {bias_f}

xdut in outd outs vbcs vbcg vbb vdd 0 balun_core

* drain side load
xcacd outd gated sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xrrebd gated vbf 0 sky130_fd_pr__res_high_po W=1 L=60.4
xfold vddf gated followd followd sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.0097 nrs=0.0097
ifold followd 0 1.5m
cpaird followd 0 30f

* source side load
xcacs outs gates sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xrrebs gates vbf 0 sky130_fd_pr__res_high_po W=1 L=60.4
xfols vddf gates follows follows sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.0097 nrs=0.0097
ifols follows 0 1.5m
cpairs follows 0 30f

.control
set num_threads=1
set units=degrees
save rfin in outd outs xdut.cg_drain xdut.balun_gate xdut.sink_source vdd#branch
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]

* operating point
echo "running operating point"
op
let id_cg_ma = 1000*@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
let id_sink_ma = 1000*@m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]
let id_balun_ma = 1000*@m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]
let supply_ma = -1000*i(vdd)
let v_in = v(in)
let v_cg_drain = v(xdut.cg_drain)
let v_balun_gate = v(xdut.balun_gate)
let v_outd = v(outd)
let v_outs = v(outs)
let margin_cg = v(xdut.cg_drain) - v(in) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_sink = v(in) - v(xdut.sink_source) - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let margin_balun = v(outd) - v(outs) - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
echo "id_cg_ma = $&id_cg_ma"
echo "id_sink_ma = $&id_sink_ma"
echo "id_balun_ma = $&id_balun_ma"
echo "supply_ma = $&supply_ma"
echo "v_in = $&v_in"
echo "v_cg_drain = $&v_cg_drain"
echo "v_balun_gate = $&v_balun_gate"
echo "v_outd = $&v_outd"
echo "v_outs = $&v_outs"
echo "margin_cg = $&margin_cg"
echo "margin_sink = $&margin_sink"
echo "margin_balun = $&margin_balun"

* band figures at the drawn Cc
echo "running AC at the drawn Cc"
ac dec 50 0.3g 3g
let s11 = db(2*v(rfin) - 1)
let gain = db((v(outd) - v(outs))/v(rfin))
let phase_error = ph(-v(outd)/v(outs))
let phase_error_abs = abs(phase_error)
let amplitude_error = abs(db(v(outd)/v(outs)))

* preset each figure so that a failed meas cannot leave an old value
let found_s11_max_db = 999
let found_gain_db = -999
let found_phase_error_deg = 999
let found_amplitude_error_db = 999
let found_phase_error_2g4 = 999
meas ac found_s11_max_db max s11 from=0.4g to=2.4g
meas ac found_gain_db find gain at=1g
meas ac found_phase_error_deg max phase_error_abs from=0.4g to=2.4g
meas ac found_amplitude_error_db max amplitude_error from=0.4g to=2.4g
meas ac found_phase_error_2g4 find phase_error at=2.4g
echo "s11_max_db = $&found_s11_max_db"
echo "gain_db = $&found_gain_db"
echo "phase_error_deg = $&found_phase_error_deg"
echo "amplitude_error_db = $&found_amplitude_error_db"
echo "phase_error_2g4 = $&found_phase_error_2g4"

* Cc sweep
echo "running Cc sweep"
echo "cc_ff phase_2g4_deg phase_worst_deg amplitude_worst_db"
foreach cc 1e-18 10e-15 20e-15 30e-15 40e-15 50e-15 60e-15 65e-15 70e-15 80e-15 100e-15 120e-15 150e-15 200e-15
  alter @c.xdut.xc3.c1[capacitance] = $cc
  ac dec 50 0.3g 3g
  let phase_error = ph(-v(outd)/v(outs))
  let phase_error_abs = abs(phase_error)
  let amplitude_error = abs(db(v(outd)/v(outs)))
  let sweep_2g4 = 999
  let sweep_worst = 999
  let sweep_amplitude = 999
  meas ac sweep_2g4 find phase_error at=2.4g
  meas ac sweep_worst max phase_error_abs from=0.4g to=2.4g
  meas ac sweep_amplitude max amplitude_error from=0.4g to=2.4g
  let cc_ff = 1e15*$cc
  echo "$&cc_ff $&sweep_2g4 $&sweep_worst $&sweep_amplitude"
end
.endc
.end
