# Source resistor temperature in .noise

## Failure

The noise figure read 0.4 dB high. A lone 50 ohm resistor with `temp=16.85` gave a noise temperature of 317 K at every circuit temperature, not 290 K.

## Cause

ngspice 45 adds 300.15 K to a resistor's instance `temp` when it computes its thermal noise (`temp=0` gives 300.15 K, `temp=-273.15` gives 27 K). `dtemp` follows the circuit temperature instead.

## Fix

The bench harness sets `temp=-10.15` on the source resistor, which gives exactly 290 K at every corner. The noise bench's own figure for the source resistor term reads 1.000 of the 290 K reference, which confirms it.
