RF input testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/rf_input.spice

* series path, pin driven and IN shorted
vseries series_drive 0 dc 0 ac 1
xseries series_drive series_in 0 rf_input
vseries_probe series_in 0 0

* shunt at IN, pin shorted
vshunt shunt_drive 0 dc 0 ac 1
xshunt shunt_pin shunt_drive 0 rf_input
vshunt_probe shunt_pin 0 0

* 50 ohm source into an ideal 50 ohm stand-in for the CG input
vsource source 0 dc 0 ac 1
rsource source rfin 50
xmatched rfin in 0 rf_input
rcg in 0 50

.control
set num_threads=1
save series_drive series_in shunt_drive rfin in vseries#branch vseries_probe#branch vshunt#branch vshunt_probe#branch

echo "running AC at 0.4 GHz"
ac lin 1 0.4g 0.4g
let omega = 2*pi*0.4e9
let cin_pf = 1e12*imag(i(vseries_probe))/omega
let x_series_ohm = imag(1/i(vseries_probe))
let c_pin_ff = -1e15*imag(i(vseries) + i(vseries_probe))/omega
let c_in_ff = -1e15*imag(i(vshunt) + i(vshunt_probe))/omega
let s11_db = db(2*v(rfin) - 1)
echo "cin_pf = $&cin_pf"
echo "x_series_ohm = $&x_series_ohm"
echo "c_pin_ff = $&c_pin_ff"
echo "c_in_ff = $&c_in_ff"
echo "s11_db = $&s11_db"
.endc

.end
