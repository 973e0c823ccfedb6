# Bias generator testbench: operating point at 0 V

## Failure

The first operating point reported a reference current of zero. The supplies were PWL sources that start at 0 V, and ngspice takes a PWL source's value at t = 0 for `op`, so the whole circuit was solved at VDD = 0 V.

## Fix

Each supply now carries `dc {vdd}` beside its PWL ramp. The operating point is solved at the full supply, and the testbench prints `op_core_on = 1` when the core carries more than 2 uA, so a zero-current solution is visible in the log.
