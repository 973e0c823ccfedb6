# Balun core: limits of the PDK's device generators

## Failure

The first drawing of `balun_core` showed three places where the generators in the PDK's `sky130A.tcl` do not give what the schematic asks for.

- The MOS generator contacts each gate at one end only when L is under 0.19 um, even with `topc 1 botc 1`. It alternates the heads, bottom on even fingers and top on odd ones, because two heads side by side do not fit at that pitch. The CG device (L 0.18) and the balun device (L 0.15) are both affected.
- The MIM generator clamps W and L to 30 um, and Cb is 31.5 um square.
- The high-resistance poly generators exist only for the five standard widths, and each clamps W to its own. Rsink (W 10) and Rbb (W 1) are not among them.

## Cause

These are the generators' own checks (`wmax`, `lmax` and the alternating-contact rule in the MOS drawing routine), not rules of the process. Magic's extraction and both DRC decks accept the larger MIM and the other poly widths.

## Fix

`layout/balun_core.tcl` paints a poly bar across the gate ends at the top and at the bottom of each MOS, ending 0.075 um short of the diffusion, so every finger is joined at both ends and reaches a contact at one of them. It passes `wmax` and `lmax` to the MIM generator, and `wmin` and `wmax` equal to W to a resistor generator (the 1.41 um one for Rbb, the 5.73 um one for Rsink). Magic then extracts Cb at 31.5 um and the two resistors as `sky130_fd_pr__res_high_po` with their drawn W, and the layout matches the schematic.

Note that the poly bars add a little gate capacitance to ground on VBCG and balun_gate. They do not replace the gate-resistance estimate in `cg_gate`, because the extraction carries no resistance.
