Balun blocks at their operating point, for the model's Y parameters
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include op.spice
.include cc.spice

.include $ROOT/benches/model/core_probe.spice

* Follower with its gate, output and sink bias held
.subckt follower_probe a_in=0 a_out=0
xf in out pd vbn vdd 0 follower
vin in 0 dc {v_gp0} ac {a_in}
vout out 0 dc {v_fp} ac {a_out}
vvbn vbn 0 dc {v_vbn}
vpd pd 0 dc 0
vvdd vdd 0 dc {vdd}
hout sense_out 0 vout 1
.ends

* Coupling pair with the follower side of one half and the rebias line held
.subckt couple_probe a_ind=0 a_gp0=0
xa ind ins gp0 gn0 vbf 0 ac_couple
vind ind 0 dc {v_outd} ac {a_ind}
vins ins 0 dc {v_outs}
vgp0 gp0 0 dc {v_gp0} ac {a_gp0}
vgn0 gn0 0 dc {v_gn0}
vvbf vbf 0 dc {v_vbf}
.ends

* One copy a driven port
xgate core_probe a_gate=1
xdrain core_probe a_drain=1
xsource core_probe a_source=1
xbulk core_probe a_bulk=1
xin core_probe a_in=1
xcgdrain core_probe a_cgdrain=1
xvbcg core_probe a_vbcg=1
xcind couple_probe a_ind=1
xcgp0 couple_probe a_gp0=1
xfin follower_probe a_in=1
xfout follower_probe a_out=1

* Cc as drawn, alone
vcc ccnode 0 dc {v_outs} ac 1
xcc ccnode 0 cc_drawn

.control
set wr_singlescale
set wr_vecnames
set numdgt=9
ac lin 21 0.4e9 2.4e9
wrdata core_gate.txt i(v.xgate.vgate) i(v.xgate.vdrain) i(v.xgate.vsource) i(v.xgate.vbulk) i(v.xgate.vin) i(v.xgate.vcgdrain) i(v.xgate.vvbcg)
wrdata core_drain.txt i(v.xdrain.vgate) i(v.xdrain.vdrain) i(v.xdrain.vsource) i(v.xdrain.vbulk) i(v.xdrain.vin) i(v.xdrain.vcgdrain) i(v.xdrain.vvbcg)
wrdata core_source.txt i(v.xsource.vgate) i(v.xsource.vdrain) i(v.xsource.vsource) i(v.xsource.vbulk) i(v.xsource.vin) i(v.xsource.vcgdrain) i(v.xsource.vvbcg)
wrdata core_bulk.txt i(v.xbulk.vgate) i(v.xbulk.vdrain) i(v.xbulk.vsource) i(v.xbulk.vbulk) i(v.xbulk.vin) i(v.xbulk.vcgdrain) i(v.xbulk.vvbcg)
wrdata core_in.txt i(v.xin.vgate) i(v.xin.vdrain) i(v.xin.vsource) i(v.xin.vbulk) i(v.xin.vin) i(v.xin.vcgdrain) i(v.xin.vvbcg)
wrdata core_cgdrain.txt i(v.xcgdrain.vgate) i(v.xcgdrain.vdrain) i(v.xcgdrain.vsource) i(v.xcgdrain.vbulk) i(v.xcgdrain.vin) i(v.xcgdrain.vcgdrain) i(v.xcgdrain.vvbcg)
wrdata core_vbcg.txt i(v.xvbcg.vgate) i(v.xvbcg.vdrain) i(v.xvbcg.vsource) i(v.xvbcg.vbulk) i(v.xvbcg.vin) i(v.xvbcg.vcgdrain) i(v.xvbcg.vvbcg)
wrdata couple_ind.txt i(v.xcind.vind) i(v.xcind.vgp0)
wrdata couple_gp0.txt i(v.xcgp0.vind) i(v.xcgp0.vgp0)
wrdata follower_in.txt i(v.xfin.vin) i(v.xfin.vout)
wrdata follower_out.txt i(v.xfout.vin) i(v.xfout.vout)
wrdata cc.txt i(vcc)

* Noise current into each held port, in A/rtHz
noise v(xgate.sense_drain) v.xgate.vgate lin 1 1e9 1e9
wrdata noise_drain.txt onoise_spectrum
noise v(xgate.sense_in) v.xgate.vgate lin 1 1e9 1e9
wrdata noise_in.txt onoise_spectrum
noise v(xgate.sense_cgdrain) v.xgate.vgate lin 1 1e9 1e9
wrdata noise_cgdrain.txt onoise_spectrum
noise v(xfin.sense_out) v.xfin.vin lin 1 1e9 1e9
wrdata noise_follower.txt onoise_spectrum
.endc
.end
