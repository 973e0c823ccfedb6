# trim_write: the AC analyses need a deck of their own

## Failure

The `trim_write` bench was planned as one deck: a transient with `trim_reg` in Icarus through `d_cosim`, then AC analyses with the written code held. The AC after the transient printed `Instance: areg Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0`, and signoff counted the line as an ngspice error and gave no value.

Leaving the register out of the AC analyses with `.if` failed in another way. Under ngspice-45, any `.if` in a deck with the kit's models gave "Undefined parameter [rrdl]" and 44 similar errors, then a fatal exit.

## Cause

Icarus runs once in an ngspice process. Its engine refuses a second start ("This VVP simulation has already run and can not be reused"), and every analysis restarts `d_cosim`, so the AC analyses got an instance with no simulator behind it.

## Fix

The bench is a command bench, `python3 -m measure.trim_write`, which runs two decks with the same corner header, netlist and seed. `benches/trim_write/ac.sp` holds the code pins with DC sources, set by `alter` to code 7 and then to the written code. `benches/trim_write/tran.sp` is the transient with the register in Icarus. The post-processor refuses the run if the codes on the pins in the transient differ from the codes that the AC deck held.
