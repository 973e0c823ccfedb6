bias_gen block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/bias_gen.spice

.param vdd=1.8 tramp=1u tpdon=40u tpdoff=70u

* Supplies: bias, loads, mixer load rail
vddb vddb 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vddl vddl 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vmix vmix 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* PD from a 1.8 V CMOS pin through 10 kohm
vpd pds 0 pwl(0 0 {tpdon} 0 {tpdon+2n} 1.8 {tpdoff} 1.8 {tpdoff+2n} 0)
xrpd pds pd 0 sky130_fd_pr__res_high_po W=0.35 L=9.08

xbias pd vbcs vbcg vbb vbf vbm vbn vbt vddb 0 bias_gen

* CG sink with 75 ohm degeneration, CG device, RL, local VBCG decoupling, at the first-cut
* balun_core sizes; the cell has since moved (sink W=120 L=0.25 over 120 ohm, CG W=140 L=0.18)
xsink in vbcs nsd 0 sky130_fd_pr__nfet_01v8 W=240 L=0.5 nf=48 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xrsd nsd 0 0 sky130_fd_pr__res_high_po W=10 L=1.0
xcg cgd vbcg in 0 sky130_fd_pr__nfet_01v8 W=100 L=0.25 nf=20 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xrl rlt cgd 0 sky130_fd_pr__res_high_po W=2.85 L=0.94
vicg vddl rlt 0
xccg vbcg 0 sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6 MF=1

* Balun device with RD, RS and Rbb from VBB
xrbb vbb bg 0 sky130_fd_pr__res_high_po W=1 L=60.4
xbal outd bg outs 0 sky130_fd_pr__nfet_01v8 W=75 L=0.15 nf=15 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xrd rdt outd 0 sky130_fd_pr__res_high_po W=5.73 L=2.25
xrs outs 0 0 sky130_fd_pr__res_high_po W=5.73 L=2.25
vibl vddl rdt 0

* Followers with Rreb from VBF, body tied to source, and their VBN sinks, driving the pair
* directly as in the first cut (the top level now couples them through a second ac_couple)
xrreb1 vbf gp0 0 sky130_fd_pr__res_high_po W=1.41 L=85
xrreb2 vbf gn0 0 sky130_fd_pr__res_high_po W=1.41 L=85
xfol1 fd1 gp0 gp gp sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 nf=18 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xfol2 fd2 gn0 gn gn sky130_fd_pr__nfet_01v8_lvt W=90 L=0.15 nf=18 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
vif1 vddl fd1 0
vif2 vddl fd2 0
xfs1 gp vbn 0 0 sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xfs2 gn vbn 0 0 sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=12 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

* Mixer pair and tail, drains to kit resistors on the mixer rail
xpp mixp gp tail 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xpn mixn gn tail 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xtail tail vbt 0 0 sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=16 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
xrmp mpt mixp 0 sky130_fd_pr__res_high_po W=2.85 L=8
xrmn mnt mixn 0 sky130_fd_pr__res_high_po W=2.85 L=8
vimp vmix mpt 0
vimn vmix mnt 0

.save v(vbcs) v(vbcg) v(vbb) v(vbf) v(vbn) v(vbt) v(in) v(tail) v(gp) v(pd) v(vddb)
.save i(vddb) i(vddl) i(vmix) i(vicg) i(vibl) i(vif1) i(vif2) i(vimp) i(vimn)
.save @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xms1.msky130_fd_pr__pfet_01v8[id]
.save @m.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xsink.msky130_fd_pr__nfet_01v8[vdsat] @m.xtail.msky130_fd_pr__nfet_01v8[vds] @m.xtail.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1

* Solve the operating point at tt and check that the core is on
op
let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let ok = iref gt 2e-6
let iref_ua = iref*1e6
echo "op_core_on = $&ok"
echo "iref_ua = $&iref_ua"
let istart = abs(@m.xbias.xms1.msky130_fd_pr__pfet_01v8[id])*1e6
echo "istartup_ua = $&istart"
let vin = v(in)
let vtail = v(tail)
let vgp = v(gp)
echo "vbcs = $&v(vbcs)"
echo "vbcg = $&v(vbcg)"
echo "vbb = $&v(vbb)"
echo "vbf = $&v(vbf)"
echo "vbn = $&v(vbn)"
echo "vbt = $&v(vbt)"
echo "v_in = $&vin"
echo "v_follower_out = $&vgp"
echo "v_tail = $&vtail"
let icg = i(vicg)*1e3
let ibal = i(vibl)*1e3
let if1 = i(vif1)*1e3
let if2 = i(vif2)*1e3
let itail = (i(vimp) + i(vimn))*1e3
let ibias = -i(vddb)*1e3
echo "i_cg_ma = $&icg"
echo "i_balun_ma = $&ibal"
echo "i_follower1_ma = $&if1"
echo "i_follower2_ma = $&if2"
echo "i_tail_ma = $&itail"
echo "i_bias_op_ma = $&ibias"
let mcs = @m.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let mtail = @m.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xtail.msky130_fd_pr__nfet_01v8[vdsat]
echo "sink_margin_v = $&mcs"
echo "tail_margin_v = $&mtail"

* Follow these currents in the transients
set signals = ( iref icg ibal ifol itail )

* Start up at 27 C with a 1 us ramp, then hold PD high from 40 us to 70 us
tran 20n 110u
let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let icg = i(vicg)
let ibal = i(vibl)
let ifol = i(vif1)
let itail = i(vimp) + i(vimn)
meas tran ibias_mean avg i(vddb) from=30u to=40u
let ibias_ma = -ibias_mean*1e3
echo "ibias_mean_ma = $&ibias_ma"
let pbias = ibias_ma*1.8
echo "pbias_mw = $&pbias"
foreach sig $signals
  let x = $sig
  let xfinal = 0
  meas tran xfinal find x at=39u
  let bad = (abs(x - xfinal) gt 0.01*abs(xfinal)) * (time lt 39u)
  let ts = vecmax(time*bad)*1e6
  echo "settle_us_27c_1us_$sig = $&ts"
end
meas tran ipd_bias find i(vddb) at=68u
meas tran ipd_load find i(vddl) at=68u
meas tran ipd_mix find i(vmix) at=68u
let ipd_bias_ua = abs(ipd_bias)*1e6
let ipd_total_ua = (abs(ipd_bias) + abs(ipd_load) + abs(ipd_mix))*1e6
echo "ipd_bias_ua = $&ipd_bias_ua"
echo "ipd_total_ua = $&ipd_total_ua"
foreach sig $signals
  let x = $sig
  meas tran xpd find x at=68u
  let xpd_ua = xpd*1e6
  echo "ipd_ua_$sig = $&xpd_ua"
end
foreach line vbcs vbcg vbb vbf vbn vbt
  meas tran vpd find v($line) at=68u
  echo "vpd_$line = $&vpd"
end
foreach sig $signals
  let x = $sig
  let xfinal = 0
  meas tran xfinal find x at=109u
  let bad = (abs(x - xfinal) gt 0.01*abs(xfinal)) * (time gt 70u)
  let ts = vecmax(time*bad)*1e6 - 70
  echo "return_us_$sig = $&ts"
end

* Start up with a 1 us ramp at both temperature ends
alterparam tpdon=1
alterparam tpdoff=2
reset
foreach tc -40 85
  option temp=$tc
  tran 20n 30u
  let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
  let icg = i(vicg)
  let ibal = i(vibl)
  let ifol = i(vif1)
  let itail = i(vimp) + i(vimn)
  foreach sig $signals
    let x = $sig
    let xfinal = 0
    meas tran xfinal find x at=29.9u
    let bad = abs(x - xfinal) gt 0.01*abs(xfinal)
    let ts = vecmax(time*bad)*1e6
    echo "settle_us_{$tc}c_1us_$sig = $&ts"
  end
  let xf = iref[length(iref)-1]*1e6
  echo "iref_ua_{$tc}c = $&xf"
end

* Start up with a 10 ms ramp at both temperature ends
* Settling is timed from the end of the ramp, so a negative figure means the currents
* were already within 1 % while VDD was still rising.
alterparam tramp=10m
reset
foreach tc -40 85
  option temp=$tc
  tran 2u 10.03m 0 5u
  let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
  let icg = i(vicg)
  let ibal = i(vibl)
  let ifol = i(vif1)
  let itail = i(vimp) + i(vimn)
  foreach sig $signals
    let x = $sig
    let xfinal = 0
    meas tran xfinal find x at=10.029m
    let bad = abs(x - xfinal) gt 0.01*abs(xfinal)
    let ts = vecmax(time*bad)*1e6 - 10000
    echo "settle_us_{$tc}c_10ms_$sig = $&ts"
  end
  let vdd_on = 0
  meas tran vdd_on find v(vddb) when iref=1e-6 rise=1
  echo "core_on_vdd_{$tc}c_10ms = $&vdd_on"
end
.endc
.end
