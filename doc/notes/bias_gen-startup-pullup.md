# Bias generator: start-up pull-up model bin

## Failure

The start-up pull-up (MS1) was first drawn as pfet_01v8 W=0.42 L=20. At the ss corner ngspice stopped at the operating point with a fatal BSIM4 parameter check (Pclm negative in that size bin), so no analysis ran at ss.

## Fix

MS1 is now W=0.42 L=10. It passes the parameter check at tt, ss and ff and carries about 1.1 uA at tt (1.0 uA at ss, 1.2 uA at ff with 1.8 V across it). This is the only static current of the start-up once the core runs, because the sense device MS2 then holds ST at VSS.

Note that the same bin problem appears for pfet_01v8 W=0.55 L=8 at ff. Check a new long, narrow PMOS at ss and ff before you use it.
