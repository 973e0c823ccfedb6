Balun ESD diode capacitance at rest
vsup VDD 0 {vdd}
vrf RFIN 0 0
xinput RFIN IN VDD 0 rf_input
rin IN 0 1e9

.control
op
let c_vss_ff = 1e15 * @d.xinput.xd1.dsky130_fd_pr__diode_pw2nd_05v5_nvt[cd]
let c_vdd_ff = 1e15 * @d.xinput.xd2.dsky130_fd_pr__diode_pd2nw_05v5[cd]
echo "esd_vss_ff = $&c_vss_ff"
echo "esd_vdd_ff = $&c_vdd_ff"
.endc
.end
