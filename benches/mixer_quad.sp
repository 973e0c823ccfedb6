Mixer quad IF load resistance
* Both IF outputs are held 0.1 V under VDDIF, so no current crosses the quad
* and each output source reads its own load alone.

vsup VDD 0 {vdd}
vif VDDIF 0 {vdd}
vlo VLO 0 {vdd - 0.28}
rlop LOP VLO 50
rlon LON VLO 50
vifp ifpsrc 0 {vdd - 0.1}
vifn ifnsrc 0 {vdd - 0.1}
vmeasp ifpsrc IFP 0
vmeasn ifnsrc IFN 0
xdut LOP LON MIXP MIXN IFP IFN VLO VDD VDDIF 0 mixer_quad

.control
save i(vmeasp) i(vmeasn)
op
let if_load_p = -0.1 / i(vmeasp)
let if_load_n = -0.1 / i(vmeasn)
echo "if_load_ohm = $&if_load_p"
echo "if_load_ohm = $&if_load_n"
.endc
.end
