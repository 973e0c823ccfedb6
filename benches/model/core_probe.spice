* Balun core probe

* Core with every port held at its operating point, the gate and the CG drain too
.subckt core_probe a_gate=0 a_drain=0 a_source=0 a_bulk=0 a_in=0 a_cgdrain=0 a_vbcg=0
xc in outd outs vbcs vbcg vbb vdd bulk balun_core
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
