"""Model bench: block simulations, the model, and the transistors at the same corner"""

import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from measure import rf
from measure.tables import BenchError, at_tone, emit, increasing
from measure.tables import TableError, column, read_table
from model import balun, bank, extract, netlist, noise

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

AGREEMENT = 2.0e9
TOP = 2.4e9
NOISE = 1.0e9
EXTRACTION = 1.0e9
SWEEP = np.arange(0.0, 401e-15, 20e-15)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Node voltages of op.txt that the block decks hold, by parameter name
OPERATING_POINT = {
    "v_in": "v(in)",
    "v_outd": "v(outd)",
    "v_outs": "v(outs)",
    "v_vbcs": "v(vbcs)",
    "v_cgg": "v(cgg)",
    "v_vbb": "v(vbb)",
    "v_gate": "v(xcore.balun_gate)",
    "v_cgdrain": "v(xcore.cg_drain)",
    "v_gp0": "v(gp0)",
    "v_gn0": "v(gn0)",
    "v_fp": "v(fp)",
    "v_vbn": "v(vbn)",
    "v_vbf": "v(vbf)",
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def write_deck(name, folder, decks=DECKS, values=None, target=None):
    """Copy a deck into the run folder with the corner's header and netlist, and any other values."""
    text = (decks / name).read_text()
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        text = text.replace(f"${key}", environment(key))
    text = text.replace("$ROOT", str(ROOT))
    for key, value in (values or {}).items():
        text = text.replace(f"${key}", str(value))
    left = re.findall(r"\$[A-Z][A-Z_]*", text)
    if left:
        raise BenchError(f"{name}: no value for {', '.join(sorted(set(left)))}")
    (folder / (target or name)).write_text(text)


def simulate(name, folder, decks=DECKS, values=None, target=None):
    target = target or name
    write_deck(name, folder, decks, values, target)
    log = folder / f"{Path(target).stem}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", target], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice {target} failed ({result.returncode}): {errors[:1] or 'see ' + log.name}")


def operating_point(folder, instance=""):
    """Block port voltages of op.txt as parameters, nodes under instance if given."""
    table = read_table(folder / "op.txt")
    prefix = f"{instance}." if instance else ""
    nodes = {name: f"v({prefix}{node[2:]}" for name, node in OPERATING_POINT.items()}
    lines = [f".param {name}={float(column(table, node, 'op.txt')[0].real):.9g}" for name, node in nodes.items()]
    (folder / "op.spice").write_text("\n".join(lines) + "\n")


def drawn_cc(folder):
    """Cc as the netlist holds it: the bank between the balun source and VSS at the benches' code."""
    layout = bank.read_layout(environment("SIGNOFF_NETLIST"))
    (folder / "cc.spice").write_text(bank.drawn_subcircuit(layout, bank.reset_code()))


def transistor_sweep(folder, cc_drawn):
    """Phase error at 2.4 GHz against the whole Cc, drawn plus step."""
    paths = sorted(folder.glob("ccstep_*.txt"), key=lambda path: int(path.stem.split("_")[1]))
    if len(paths) < 2:
        raise BenchError("the circuit deck wrote fewer than two Cc steps")
    totals, phases = [], []
    for path in paths:
        table = read_table(path)
        row = at_tone(increasing(table, "frequency"), path.name, TOP)
        total = cc_drawn + float(column(table, "cc_step_ff", path)[row].real) * 1e-15
        if 0.0 <= total <= balun.CC_RANGE[1] + 1e-18:
            totals.append(total)
            phases.append(balun.imbalance(column(table, "v(outd)", path)[row], column(table, "v(outs)", path)[row])[0])
    return np.array(totals), np.array(phases)


def crossing(values, phases):
    """Value where the phase error crosses zero, by linear interpolation."""
    for index in range(len(phases) - 1):
        if np.sign(phases[index]) != np.sign(phases[index + 1]):
            fraction = phases[index] / (phases[index] - phases[index + 1])
            return values[index] + fraction * (values[index + 1] - values[index])
    raise BenchError("the transistors' phase error does not cross zero over the Cc sweep")


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run(folder):
    temperature = float(environment("SIGNOFF_TEMP")) + 273.15
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Circuit: operating point, band, Cc steps and noise
    print("simulating the whole circuit", flush=True)
    simulate("circuit.sp", folder)
    operating_point(folder)
    drawn_cc(folder)

    # Blocks at the same operating point
    print("simulating the blocks at their ports", flush=True)
    simulate("blocks.sp", folder)
    frequency, y_core = extract.port_admittances(folder, "core", "x", extract.CORE_PORTS)
    frequency_f, y_follower = extract.port_admittances(folder, "follower", "xf", extract.FOLLOWER_PORTS)
    frequency_c, y_couple = extract.port_admittances(folder, "couple", "xc", extract.COUPLE_PORTS)
    cc_table = read_table(folder / "cc.txt")
    cc_frequency = increasing(cc_table, "frequency")
    circuit = read_table(folder / "circuit.txt")
    circuit_frequency = increasing(circuit, "frequency")
    for other in (frequency_f, frequency_c, cc_frequency, circuit_frequency):
        if len(other) != len(frequency) or not np.allclose(other, frequency):
            raise BenchError("the block and circuit sweeps hold different frequencies")
    omega = 2 * np.pi * frequency

    # Parameters at 1 GHz, with the follower input as the circuit loads it
    v_drain, v_source = column(circuit, "v(outd)"), column(circuit, "v(outs)")
    follower_in = column(circuit, "i(vfollowp)") / column(circuit, "v(gp0)")
    y_cc = -column(cc_table, "i(vcc)")
    cc_drawn, g_cc = y_cc.imag / omega, y_cc.real
    middle = at_tone(frequency, "circuit", EXTRACTION)
    part = extract.balun(y_core[middle], y_couple[middle], follower_in[middle], cc_drawn[middle], omega[middle], g_cc[middle])

    # Take the bank's capacitance and loss at each frequency, because its switches and pull-downs make both move
    model_gains = np.array([balun.gains(replace(part, cc=cc_drawn[i], g_cc=g_cc[i]), omega[i]) for i in range(len(omega))])

    rows = []
    for i in range(len(frequency)):
        model_phase, model_amplitude = balun.imbalance(*model_gains[i])
        phase, amplitude = balun.imbalance(v_drain[i], v_source[i])
        rows.append((frequency[i], model_phase, phase, model_amplitude, amplitude))
    write_table(folder / "model_band.txt", ("frequency", "model_phase_deg", "transistor_phase_deg", "model_amplitude_db", "transistor_amplitude_db"), rows)

    # Agreement at 2 GHz
    index = at_tone(frequency, "circuit", AGREEMENT)
    _, model_phase, phase, model_amplitude, amplitude = rows[index]
    emit("model_phase_2g_deg", model_phase)
    emit("transistor_phase_2g_deg", phase)
    emit("phase_difference_deg", abs(model_phase - phase))
    emit("model_amplitude_2g_db", model_amplitude)
    emit("transistor_amplitude_2g_db", amplitude)

    # Parameters, low-frequency gains and the Miller split at 2 GHz
    device = part.device
    emit("gm_ms", device.gm * 1e3)
    emit("gmb_ms", device.gmb * 1e3)
    emit("gds_ms", device.gds * 1e3)
    emit("cgs_ff", device.cgs * 1e15)
    emit("cgd_ff", device.cgd * 1e15)
    emit("cds_ff", device.cds * 1e15)
    emit("c_drain_ff", part.c_drain * 1e15)
    emit("c_source_ff", part.c_source * 1e15)
    emit("rd_ohm", part.rd)
    emit("rs_ohm", part.rs)
    emit("cc_drawn_ff", part.cc * 1e15)
    emit("cac_ff", part.output.cac * 1e15)
    emit("rreb_kohm", part.output.rreb / 1e3)
    emit("c_follower_ff", part.output.c_follower * 1e15)
    emit("k_low_frequency", balun.cs_gain(device.gm, device.gmb, device.gds, part.rd, part.rs))
    emit("source_gain_low_frequency", balun.cd_gain(device.gm, device.gmb, device.gds, part.rd, part.rs))
    for name, impedance in balun.miller_impedances(part, omega[index]).items():
        emit(f"miller_{name}_2g_ohm", abs(impedance))

    # Cc sweep at 2.4 GHz, the model against the transistors
    top = at_tone(frequency, "circuit", TOP)
    model_sweep = balun.cc_sweep(part, omega[top], SWEEP)
    totals, transistor_phases = transistor_sweep(folder, cc_drawn[top])
    model_at_totals = balun.cc_sweep(part, omega[top], totals)
    write_table(folder / "model_cc_sweep.txt", ("cc_ff", "model_phase_deg"), zip(SWEEP * 1e15, model_sweep))
    write_table(folder / "transistor_cc_sweep.txt", ("cc_ff", "transistor_phase_deg", "model_phase_deg"), zip(totals * 1e15, transistor_phases, model_at_totals))
    for value, phase in zip(SWEEP, model_sweep):
        emit(f"model_phase_2g4_cc{round(value * 1e15):03d}_deg", phase)
    balance = balun.balance_cc(part, omega[top])
    if balance is None:
        raise BenchError("no Cc from 0 to 400 fF balances the model's phase at 2.4 GHz")
    emit("model_balance_cc_ff", balance * 1e15)
    emit("transistor_balance_cc_ff", crossing(totals, transistor_phases) * 1e15)

    # Noise budget at 1 GHz against the noise analysis of the same circuit
    tone = at_tone(frequency, "circuit", NOISE)
    source = column(circuit, "v(rfsrc)")[tone]
    pin, node_in = column(circuit, "v(rfin)")[tone], column(circuit, "v(in)")[tone]
    z_input = (pin - node_in) * noise.SOURCE_RESISTANCE / (source - pin)
    port_noise = {}
    for port in ("drain", "in", "cgdrain", "follower"):
        table = read_table(folder / f"noise_{port}.txt")
        row = at_tone(increasing(table, "frequency"), f"noise_{port}", NOISE)
        port_noise[port] = float(column(table, "onoise_spectrum")[row]) ** 2
    chain = extract.chain(part, y_core[tone], y_follower[tone], port_noise, z_input, temperature, omega[tone])
    shares = noise.budget(chain, omega[tone])
    thermal = 4 * noise.BOLTZMANN * temperature
    emit("gamma_cg", chain.noise_cg / (thermal * chain.gm_cg))
    emit("gamma_balun", chain.noise_balun / (thermal * chain.balun.device.gm))
    for name, share in shares.items():
        emit(f"noise_share_{name}", share)
    emit("model_nf_db", noise.noise_figure_db(shares))
    noise_table = read_table(folder / "noise.txt")
    row = at_tone(increasing(noise_table, "frequency"), "noise", NOISE)
    emit("transistor_nf_db", rf.noise_figure_db(column(noise_table, "inoise_spectrum")[row], noise.SOURCE_RESISTANCE))


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        run(folder)
    except (BenchError, TableError, netlist.NetlistError, ValueError, np.linalg.LinAlgError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
