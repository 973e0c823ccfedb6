* Balun core probe

* Cc bank code, held at the reset code through 10 kohm from the supply
.param cc_code=7

* Core with every port held at its operating point, the gate and the CG drain too
.subckt core_probe a_gate=0 a_drain=0 a_source=0 a_bulk=0 a_in=0 a_cgdrain=0 a_vbcg=0
xc in outd outs vbcs vbcg vbb vdd bulk cc0 cc1 cc2 cc3 cc4 balun_core
vcc0 ccsrc0 0 {vdd*(cc_code - 2*floor(cc_code/2))}
vcc1 ccsrc1 0 {vdd*(floor(cc_code/2) - 2*floor(cc_code/4))}
vcc2 ccsrc2 0 {vdd*(floor(cc_code/4) - 2*floor(cc_code/8))}
vcc3 ccsrc3 0 {vdd*(floor(cc_code/8) - 2*floor(cc_code/16))}
vcc4 ccsrc4 0 {vdd*(floor(cc_code/16) - 2*floor(cc_code/32))}
rcc0 ccsrc0 cc0 10k
rcc1 ccsrc1 cc1 10k
rcc2 ccsrc2 cc2 10k
rcc3 ccsrc3 cc3 10k
rcc4 ccsrc4 cc4 10k
vgate xc.balun_gate 0 dc {v_gate} ac {a_gate}
vdrain outd 0 dc {v_outd} ac {a_drain}
vsource outs 0 dc {v_outs} ac {a_source}
vbulk bulk 0 dc 0 ac {a_bulk}
vin in 0 dc {v_in} ac {a_in}
vcgdrain xc.cg_drain 0 dc {v_cgdrain} ac {a_cgdrain}
vvbcs vbcs 0 dc {v_vbcs}
vvbcg vbcg 0 dc {v_cgg} ac {a_vbcg}
vvbb vbb 0 dc {v_vbb}
vvdd vdd 0 dc {vdd}
hdrain sense_drain 0 vdrain 1
hin sense_in 0 vin 1
hcgdrain sense_cgdrain 0 vcgdrain 1
.ends
