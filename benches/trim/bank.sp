Cc bank elements, each alone at 2.4 GHz
.include $SIGNOFF_HEADER
.temp $TEMP
.include bank_elements.spice

* Drive the plates and pull-downs
vfixed fixed 0 ac 1
xfixed fixed 0 bank_fixed
vunit unit 0 ac 1
xunit unit 0 bank_unit
vpulldown0 pulldown0 0 ac 1
xpulldown0 pulldown0 0 bank_pulldown_0
vpulldown1 pulldown1 0 ac 1
xpulldown1 pulldown1 0 bank_pulldown_1
vpulldown2 pulldown2 0 ac 1
xpulldown2 pulldown2 0 bank_pulldown_2
vpulldown3 pulldown3 0 ac 1
xpulldown3 pulldown3 0 bank_pulldown_3
vpulldown4 pulldown4 0 ac 1
xpulldown4 pulldown4 0 bank_pulldown_4
vpulldownm pulldownm 0 ac 1
xpulldownm pulldownm 0 bank_pulldown_middle

* Drive each switch with its drain at rest on VSS, gate on or off
von0 on0 0 dc 0 ac 1
xon0 on0 bank_switch_on_0
voff0 off0 0 dc 0 ac 1
xoff0 off0 bank_switch_off_0
von1 on1 0 dc 0 ac 1
xon1 on1 bank_switch_on_1
voff1 off1 0 dc 0 ac 1
xoff1 off1 bank_switch_off_1
von2 on2 0 dc 0 ac 1
xon2 on2 bank_switch_on_2
voff2 off2 0 dc 0 ac 1
xoff2 off2 bank_switch_off_2
von3 on3 0 dc 0 ac 1
xon3 on3 bank_switch_on_3
voff3 off3 0 dc 0 ac 1
xoff3 off3 bank_switch_off_3
von4 on4 0 dc 0 ac 1
xon4 on4 bank_switch_on_4
voff4 off4 0 dc 0 ac 1
xoff4 off4 bank_switch_off_4

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
ac lin 1 2.4e9 2.4e9
wrdata bank.txt i(vfixed) i(vunit) i(vpulldown0) i(vpulldown1) i(vpulldown2) i(vpulldown3) i(vpulldown4) i(vpulldownm) i(von0) i(voff0) i(von1) i(voff1) i(von2) i(voff2) i(von3) i(voff3) i(von4) i(voff4)
.endc
.end
