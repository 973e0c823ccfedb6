Cc code written through the serial port with the balun running
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/balun_top.spice
.include $ROOT/benches/fixture/harness.spice

* Drive RFIN with -30 dBm available at 2 GHz
.param rf_ac=0 rf_amp=0.02 rf_freq=2e9 rf_delay=0

* Set the serial timing, SCLK at 25 MHz with 1 ns edges. The read frame follows the write at once.
.param tclk=40n tedge=1n
.param t_reset=5n t_write=40n t_read={t_write+17.5*tclk} t_stop={t_read+17*tclk}
.csparam stop_time={t_stop}

* Set the code written and its bits on SDI
.param write_code=$CODE
.func code_bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

vsup VDD 0 {vdd}
vpd pdsrc 0 0
xdut RFIN PD MIXP MIXN VLO VDD 0 ccp0 ccp1 ccp2 ccp3 ccp4 balun_top

* Pulse RSTN low, so that the register sees a falling edge after the operating point
vrstn rstn_src 0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+tedge} 0 {t_reset+10n} 0 {t_reset+10n+tedge} {vdd})

* Hold CSN low for each frame, with half a period of setup and hold around its 16 SCLK pulses
vcsn csn_src 0 pwl(0 {vdd} {t_write} {vdd} {t_write+tedge} 0 {t_write+16.5*tclk} 0 {t_write+16.5*tclk+tedge} {vdd}
+ {t_read} {vdd} {t_read+tedge} 0 {t_read+16.5*tclk} 0 {t_read+16.5*tclk+tedge} {vdd})

* Clock one burst per frame, the two bursts in series
vsclkw sclk_write 0 pulse(0 {vdd} {t_write+tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk} 16)
vsclkr sclk_src sclk_write pulse(0 {vdd} {t_read+tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk} 16)

* Change SDI on falling SCLK. The write frame is 0, address 0x00, data 000 and the code,
* and the read frame is 1, address 0x00, with SDI low through the data.
vsdi sdi_src 0 pwl(0 0 {t_write+11*tclk} 0 {t_write+11*tclk+tedge} {vdd*code_bit(write_code, 4)}
+ {t_write+12*tclk} {vdd*code_bit(write_code, 4)} {t_write+12*tclk+tedge} {vdd*code_bit(write_code, 3)}
+ {t_write+13*tclk} {vdd*code_bit(write_code, 3)} {t_write+13*tclk+tedge} {vdd*code_bit(write_code, 2)}
+ {t_write+14*tclk} {vdd*code_bit(write_code, 2)} {t_write+14*tclk+tedge} {vdd*code_bit(write_code, 1)}
+ {t_write+15*tclk} {vdd*code_bit(write_code, 1)} {t_write+15*tclk+tedge} {vdd*code_bit(write_code, 0)}
+ {t_write+16*tclk} {vdd*code_bit(write_code, 0)} {t_write+16*tclk+tedge} 0
+ {t_read} 0 {t_read+tedge} {vdd} {t_read+tclk} {vdd} {t_read+tclk+tedge} 0)

* Drive the register's inputs from the host
rrstn rstn_src rstn 50
rcsn csn_src csn 50
rsclk sclk_src sclk 50
rsdi sdi_src sdi 50
crstn rstn 0 2f
ccsn csn 0 2f
csclk sclk 0 2f
csdi sdi 0 2f

* Run the register in Icarus between bridges at half the supply, driving the code pins directly
aport [rstn csn sclk sdi] [d_rstn d_csn d_sclk d_sdi] port_in
.model port_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
areg [d_rstn d_csn d_sclk d_sdi] [d_sdo d_cc4 d_cc3 d_cc2 d_cc1 d_cc0] trim_reg
.model trim_reg d_cosim simulation="ivlng" sim_args=["$VVP"]
aout [d_sdo d_cc4 d_cc3 d_cc2 d_cc1 d_cc0] [sdo ccp4 ccp3 ccp2 ccp1 ccp0] port_out
.model port_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
rsdo sdo 0 1meg

.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* Reset, write and read back with the tone running
save v(xdut.gp) v(xdut.gn) v(rstn) v(csn) v(sclk) v(sdo) v(ccp0) v(ccp1) v(ccp2) v(ccp3) v(ccp4)
tran 2p $&stop_time 0 $MAX_STEP
wrdata trim_write_tran.txt v(xdut.gp) v(xdut.gn) v(rstn) v(csn) v(sclk) v(sdo) v(ccp0) v(ccp1) v(ccp2) v(ccp3) v(ccp4)
.endc
.end
