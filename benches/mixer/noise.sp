Receiver noise figure estimate from held LO phases
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/receiver.spice
.param rf_ac=1 rf_amp=0 rf_freq=1e9 rf_delay=0
.param lo_hold=0 gate_short=1e-18 inject_ac=0

vsup VDD 0 {vdd}
vpd pdsrc 0 0
xbalun RFIN PD MIXP MIXN VLO VDD 0 CC0 CC1 CC2 CC3 CC4 balun_top
xquad lopq lonq MIXP MIXN IFP IFN VLO VDD VDDIF 0 mixer_quad
xestimates LOP LON MIXP MIXN VDD lopq lonq quad_estimates

* Hold the quad gates at VLO plus and minus the LO's gate level through 1 H, which is open
* at IF and at RF, so the rebias and coupling still load the gates as in operation
vholdp holdp VLO dc {lo_hold}
vholdn holdn VLO dc {-lo_hold}
lholdp holdp xquad.glop 1
lholdn holdn xquad.glon 1

* Test current into the pair's gates, and a short of their baseband noise for the IF run
igatep 0 xbalun.xpair.g1 dc 0 ac {inject_ac}
igaten 0 xbalun.xpair.g2 dc 0 ac {inject_ac} 180
cshortp xbalun.xpair.g1 0 {gate_short}
cshortn xbalun.xpair.g2 0 {gate_short}

.control
set wr_singlescale
set wr_vecnames
set numdgt=9

* Find the LO amplitude at the quad gates
alterparam rf_ac = 0
alterparam lo_ac = 1
reset
ac lin 1 0.99e9 0.99e9
let lo_gate = mag(v(xquad.glop) - v(xquad.glon)) / 2
set gate_amplitude = $&lo_gate
wrdata noise_lo.txt v(LOP) v(LON) v(xquad.glop) v(xquad.glon)
destroy all

* Step the held LO phase over half a period; the other half repeats it
foreach phase 0 1 2 3 4 5 6 7
  let hold = $gate_amplitude * cos(pi * ($phase + 0.5) / 8)
  echo "held state $phase, gates at VLO plus and minus $&hold V"
  alterparam lo_hold = $&hold
  alterparam lo_ac = 0
  alterparam inject_ac = 0
  alterparam gate_short = 1e-18
  alterparam rf_ac = 1
  reset

  * RF-band noise at the pair's gates, and the gain to them from the pin
  noise v(xbalun.xpair.g1, xbalun.xpair.g2) vrf lin 1 1e9 1e9 1
  setplot noise1
  set table = noise_rf_{$phase}.txt
  wrdata $table inoise_spectrum onoise_spectrum
  destroy all
  ac lin 1 1e9 1e9
  set table = noise_pin_{$phase}.txt
  wrdata $table v(RFIN) v(xbalun.xpair.g1) v(xbalun.xpair.g2)
  destroy all

  * Held gain from the pair's gates to IF
  alterparam rf_ac = 0
  alterparam inject_ac = 1
  reset
  ac lin 1 10e6 10e6
  set table = noise_held_{$phase}.txt
  wrdata $table v(xbalun.xpair.g1) v(xbalun.xpair.g2) v(IFP) v(IFN)
  destroy all

  * IF noise with the gates' baseband noise shorted
  alterparam rf_ac = 1
  alterparam inject_ac = 0
  alterparam gate_short = 1e-6
  reset
  noise v(IFP, IFN) vrf lin 1 10e6 10e6 1
  setplot noise1
  set table = noise_if_{$phase}.txt
  wrdata $table onoise_spectrum
  destroy all
end
.endc
.end
