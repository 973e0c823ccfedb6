# Model against the transistors at 2 GHz

## Failure

The first cut of the model put the phase error at 2 GHz at -2.27 degrees at tt, against 0.50 degrees from the transistors, so `model_agreement` missed its 2 degrees by 0.77 degrees (`signoff sim signoff/balun.toml model --corner tt` with balun_core extracted, with the first cut of `model/balun.py`, before commit ce20837).

## Cause

The model used one capacitance between drain and source, taken from the drain current's response to the source voltage. The core's Y parameters at tt gave -6.8 fF for that term and +15.2 fF for the source current's response to the drain voltage, because the kit's charge model is not reciprocal. The extracted wiring between OUTD and OUTS (15 fF) sits in both. The source row of the model therefore carried about 22 fF too little, which shifts the source pole.

A nodal solution with the measured core Y parameters and the measured output loads gave the transistors' phase to within 1e-6 degree, so the error was in the model's parameter set and not in the block runs.

## Fix

The device has two terms, cds in the drain equation and csd in the source equation, each from its own Y parameter. With every parameter taken at 1 GHz and held constant over the band, the model then agrees with the transistors within 0.06 degree at 2 GHz at the five corners and the eleven crossings, and the Cc that balances the phase at 2.4 GHz agrees within 0.3 fF (`signoff sim` of the model bench at the five corners of `signoff/balun.toml` and the eleven of `sweeps/balun_crossings.toml`, one at a time, on commit 32e89de).
