# trim_reg: CSN as a clock and as a reset

## Failure

CSN clocks the `armed` flop on its falling edge and, through `RSTN & ~CSN`, resets the 28 flops of the frame logic. The first constraints created the `csn` clock on the CSN port. The clock then reached the frame reset too, the tree builder buffered that net as a clock of 28 sinks, and detailed placement stopped with DPL-0036.

With the clock moved, the read-back flops (`out_shift`, on falling SCLK, reset by CSN) failed their recovery check by 2.74 ns before placement. The check was timed to a falling SCLK edge at the same moment as CSN's fall.

## Cause

The `csn` clock only serves the `armed` flop, and the reset net is data. The recovery check assumed that SCLK may fall together with CSN, which no SPI mode 0 host does: SCLK is low while CSN falls, so the first falling edge comes a full period later.

## Fix

The `csn` clock is created on the pin `armed*/CLK_N`, and the paths out of `armed` into the SCLK domain are timed against it (`armed_setup_slack_ns`, which the `flow` bench prints, was 16.8 ns in `signoff sim signoff/balun.toml flow --corner tt` before the merge). The CSN port keeps its half-period input delay, which times the recovery and removal of the frame flops. A multicycle of 2 for setup and 1 for hold from CSN to the falling SCLK edges states the mode 0 assumption, and the README and the datasheet say that the port works in mode 0 only.
