"""Write the garbled leaf netlists of the area tests.

    python3 tests/cases/area/write_cases.py

Each file in garbled/ is netlist/bias_leaf.spice with one slip, named after it.
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
GOOD = HERE / "netlist" / "bias_leaf.spice"
MOS = "XM1 VB VB net1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2"
DIFFUSION = " ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'"


def add(line):
    return lambda text: text.replace(".ends", f"{line}\n.ends")


def swap(old, new):
    def slip(text):
        if old not in text:
            raise SystemExit(f"{old!r} is not in {GOOD.name}")
        return text.replace(old, new, 1)
    return slip


SLIPS = {
    "no_ends": swap(".ends\n", ""),
    "other_subckt": swap(".subckt bias_leaf ", ".subckt bias_cell "),
    "device_after_ends": lambda text: text + "XC9 VB VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1\n",
    "stray_continuation": lambda text: "+ m=1\n" + text,
    "param_card": add(".param wide=10"),
    "inductor": add("L1 VB VSS 1n"),
    "voltage_source": add("V1 VB VSS 0.5"),
    "unknown_model": swap("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_g5v0d10v5 "),
    "three_terminals": swap("XM1 VB VB net1 VSS ", "XM1 VB VB net1 "),
    "no_width": swap(" W=10 nf=2", " nf=2"),
    "text_width": swap(" W=10 nf=2", " W=ten nf=2"),
    "width_with_unit": swap(" W=10 nf=2", " W=10u nf=2"),
    "zero_length": swap(" L=0.5 W=10", " L=0 W=10"),
    "fractional_fingers": swap(" nf=2 ", " nf=2.5 "),
    "no_diffusion": swap(MOS + DIFFUSION, MOS),
    "open_quote": swap("ad='int((nf+1)/2) * W/nf * 0.29'", "ad='int((nf+1)/2) * W/nf * 0.29"),
    "unknown_expression": swap("ad='int((nf+1)/2) * W/nf * 0.29'", "ad='pow(W, 2) * 0.29'"),
    "bare_token": swap(" sa=0 sb=0 sd=0 mult=1 m=1\nXM2", " sa=0 sb=0 sd=0 mult=1 m\nXM2"),
    "resistor_without_length": swap("W=1.41 L=20 ", "W=1.41 "),
    "negative_resistor": swap("W=0.35 L=99.5", "W=-0.35 L=99.5"),
    "mim_without_width": swap("W=20 L=20 MF=1", "L=20 MF=1"),
    "diode_without_area": add("XD1 VSS VB sky130_fd_pr__diode_pd2nw_05v5 perim=102"),
    "estimate_without_value": swap("Cwire_vb VB VSS 5f m=1", "Cwire_vb VB VSS m=1"),
}


def write(folder=HERE / "garbled"):
    folder.mkdir(exist_ok=True)
    text = GOOD.read_text()
    for name, slip in SLIPS.items():
        (folder / f"{name}.spice").write_text(slip(text))


if __name__ == "__main__":
    write()
    print(f"wrote {len(SLIPS)} netlists in {HERE.name}/garbled")
