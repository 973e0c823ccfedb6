"""Write the trim tests' netlist and tables in this folder.

    python3 tests/cases/trim/write_cases.py

core.spice is a balun_core in the form of an extracted netlist with a Cc
bank: a 3.2 x 3.2 um fixed MIM, 2 x 2 um units (two in series on CC0, then
1, 2, 4 and 8), switch fingers on CC0 to CC4, a pull-down of two segments on
each bottom plate and one on the LSB's middle node, and three wiring
capacitors on the bank's nodes. no_switch.spice lacks the CC2 switch, and
no_fixed.spice the fixed MIM.

The tables are in ngspice's wrdata form, 101 points from 0.4 to 2.4 GHz, as
the codes deck writes them. In good/, the phase error of the pair gates
against the die's VSS rises from 0.5 to 2 deg while the die's VSS carries a
tenth of the gate voltage. short/ stops at 2.3 GHz, garbled/ has a field that
is no number.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FREQUENCY = np.linspace(0.4e9, 2.4e9, 101)

SWITCH = "sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15"
UNIT = "sky130_fd_pr__cap_mim_m3_1 l=2 w=2"
SEGMENT = "sky130_fd_pr__res_high_po w=0.35 l=55"


def core(skip_switch=None, fixed=True):
    lines = [
        "* balun_core, extracted by Magic",
        ".subckt balun_core IN OUTD OUTS VBCS VBCG VBB VDD VSS CC0 CC1 CC2 CC3 CC4",
        "X0 OUTD balun_gate OUTS VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15",
        "X1 VSS OUTS VSS sky130_fd_pr__res_high_po_5p73 l=2.25",
        "X2 VDD OUTD VSS sky130_fd_pr__res_high_po_5p73 l=2.25",
    ]
    if fixed:
        lines.append("X3 OUTS VSS sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2")
    index = 4

    def add(text):
        nonlocal index
        lines.append(f"X{index} {text}")
        index += 1

    # LSB: two units in series through its middle node
    add(f"OUTS lsb_middle {UNIT}")
    add(f"lsb_middle bottom_0 {UNIT}")
    add(f"lsb_middle VSS VSS {SEGMENT}")
    for bit, units in enumerate((0, 1, 2, 4, 8)):
        for _ in range(units):
            add(f"OUTS bottom_{bit} {UNIT}")
        if bit != skip_switch:
            add(f"bottom_{bit} CC{bit} VSS VSS {SWITCH}")
            add(f"VSS CC{bit} bottom_{bit} VSS {SWITCH}")
        add(f"bottom_{bit} pulldown_{bit} VSS {SEGMENT}")
        add(f"pulldown_{bit} VSS VSS {SEGMENT}")
    lines += [
        "Cw0 bottom_0 VSS 1.2e-15",
        "Cw1 OUTS bottom_4 5e-16",
        "Cw2 lsb_middle VSS 3e-16",
        "Cw3 OUTD OUTS 1.5e-14",
        ".ends balun_core",
    ]
    return "\n".join(lines) + "\n"


def gates(phase_deg, frequency=FREQUENCY):
    """Pair gates whose balance is the given phase error, with the die's VSS moving."""
    v_n = 0.8 * np.exp(-1j * 2 * np.pi * frequency * 150e-12)
    v_p = -v_n * np.exp(1j * np.radians(phase_deg))
    v_vss = 0.1 * v_p * np.exp(1j * 0.4)
    return {"v(xdut.gp)": v_p + v_vss, "v(xdut.gn)": v_n + v_vss, "v(vss_die)": v_vss}


def table(columns, frequency):
    header = ["frequency"] + [name for name in columns for _ in range(2)]
    lines = [" ".join(f"{name:<24s}" for name in header)]
    for index, value in enumerate(frequency):
        values = [value]
        for name in columns:
            values += [columns[name][index].real, columns[name][index].imag]
        lines.append(" ".join(f"{number: .9e}" for number in values))
    return lines


def phase_ramp(frequency):
    return 0.5 + 1.5 * (frequency - 0.4e9) / 2e9


def write(folder, name, lines):
    (HERE / folder).mkdir(exist_ok=True)
    (HERE / folder / name).write_text("\n".join(lines) + "\n")


def main():
    (HERE / "core.spice").write_text(core())
    (HERE / "no_switch.spice").write_text(core(skip_switch=2))
    (HERE / "no_fixed.spice").write_text(core(fixed=False))
    write("good", "package.txt", table(gates(phase_ramp(FREQUENCY)), FREQUENCY))
    short = FREQUENCY[FREQUENCY <= 2.3e9 + 1]
    write("short", "package.txt", table(gates(phase_ramp(short), short), short))

    # Garbled: ngspice's text for an undefined number in one field
    lines = table(gates(phase_ramp(FREQUENCY)), FREQUENCY)
    fields = lines[40].split()
    fields[3] = "nan(ind)"
    lines[40] = " ".join(fields)
    write("garbled", "package.txt", lines)


if __name__ == "__main__":
    main()
