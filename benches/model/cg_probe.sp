CG device at its operating point, Y parameters at the core's ports
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include op.spice
.include $ROOT/benches/model/core_probe.spice

* One copy a driven port
xin core_probe a_in=1
xcgdrain core_probe a_cgdrain=1
xvbcg core_probe a_vbcg=1

.control
set wr_singlescale
set wr_vecnames
set numdgt=9

* Low frequency, so the real parts are the conductances alone
ac lin 3 1e6 3e6
wrdata core_in.txt i(v.xin.vin) i(v.xin.vcgdrain) i(v.xin.vvbcg)
wrdata core_cgdrain.txt i(v.xcgdrain.vin) i(v.xcgdrain.vcgdrain) i(v.xcgdrain.vvbcg)
wrdata core_vbcg.txt i(v.xvbcg.vin) i(v.xvbcg.vcgdrain) i(v.xvbcg.vvbcg)
.endc
.end
