"""Cc trim at test: the model's code, then a search on the transistors"""

import sys
from pathlib import Path

import numpy as np

from measure import rf
from measure.tables import BenchError, TableError, at_tone, column, emit, increasing, read_table
from model import bank, package
from model.bench import ROOT, SPICEINIT, environment, simulate, write_deck

DECKS = ROOT / "benches" / "trim"

TEST_TEMPERATURE = 27.0
POINTS = 101
BAND = (0.4e9, 2.4e9)
TOP = 2.4e9
CODES = 2**bank.BITS
EXCITATIONS = ("source", "supply", "outs")


def gate_phase(table, path):
    """Phase error of the pair gates, each read against the die's VSS."""
    vss = column(table, "v(vss_die)", path)
    return rf.phase_error_deg(column(table, "v(xdut.gp)", path) - vss, column(table, "v(xdut.gn)", path) - vss)


def band_table(path):
    """Frequency and phase error of a table of the pair gates against the die's VSS."""
    table = read_table(path)
    frequency = increasing(table, "frequency")
    for edge in BAND:
        at_tone(frequency, path.name, edge)
    if len(frequency) < 20:
        raise BenchError(f"{path}: fewer than 20 points in the band")
    return frequency, np.asarray(gate_phase(table, path))


def band_worst(path):
    return rf.worst(band_table(path)[1])[0]


# Predict the code
def characterized_die(folder, code):
    """The die's port admittances and gate transfers from the three excitations."""
    voltages, currents, outputs = [], [], []
    frequency = None
    for name in EXCITATIONS:
        path = folder / f"die_{name}.txt"
        table = read_table(path)
        scale = increasing(table, "frequency")
        if frequency is None:
            frequency = scale
        elif len(scale) != len(frequency) or not np.allclose(scale, frequency):
            raise BenchError(f"{path}: frequencies differ from the other excitations")
        vss = column(table, "v(vss_die)", path)
        voltages.append([column(table, node, path) - vss for node in ("v(rfin_die)", "v(vdd_die)", "v(xdut.outs)")])
        injected = np.full(len(frequency), 1.0 if name == "outs" else 0.0)
        currents.append([column(table, "i(vrfin)", path), column(table, "i(vvdd)", path), injected])
        outputs.append([column(table, node, path) - vss for node in ("v(xdut.gp)", "v(xdut.gn)")])

    # Stack as [frequency, port, excitation]
    def stack(rows):
        return np.transpose(np.array(rows, dtype=complex), (2, 1, 0))

    return package.die_from_excitations(frequency, stack(voltages), stack(currents), stack(outputs), code)


def model_phases(die, constants, wires, code):
    """Phase error over the band in the package at one code."""
    phases = []
    for index, frequency in enumerate(die.frequency):
        omega = 2 * np.pi * frequency
        change = bank.admittance(constants, code, omega) - bank.admittance(constants, die.code, omega)
        phases.append(rf.phase_error_deg(*package.pair_gates(die, index, change, wires)))
    return np.array(phases)


def model_code(die, constants, wires):
    """Code of least band-worst phase error in the model, with that error."""
    worst = [rf.worst(model_phases(die, constants, wires, code))[0] for code in range(CODES)]
    best = int(np.argmin(worst))
    return best, worst[best]


def bank_constants(folder, layout):
    (folder / "bank_elements.spice").write_text(bank.element_subcircuits(layout))
    simulate("bank.sp", folder, DECKS, {"TEMP": f"{TEST_TEMPERATURE:g}"})
    return bank.from_elements(layout, read_table(folder / "bank.txt"), 2 * np.pi * TOP)


# Search the transistors
def search(start, evaluate):
    """Code of least error from the start and its neighbours, stepping on past an end.

    evaluate(codes) returns each code's error. A search that reaches code 0 or the top
    code with the error still falling keeps that end, the best that the bank can give,
    and its spare codes are then 0.
    """
    errors = evaluate([code for code in (start - 1, start, start + 1) if 0 <= code < CODES])
    best = min(errors, key=lambda code: (errors[code], abs(code - start)))
    for direction in (-1, 1):
        end = min(errors) if direction < 0 else max(errors)
        if best != end:
            continue
        while True:
            step = best + direction
            if not 0 <= step < CODES:
                print(f"note: the search reached code {best} with the phase error still falling; it keeps the end of the bank")
                break
            errors.update(evaluate([step]))
            if errors[step] >= errors[best]:
                break
            best = step
    return best, errors


def simulate_codes(folder, codes, temperature, run):
    """Band-worst phase error of each code, in the package and on the bare die."""
    values = {"TEMP": f"{temperature:g}", "POINTS": POINTS, "CODES": " ".join(str(code) for code in codes), "RUN": run}
    simulate("codes.sp", folder, DECKS, values, target=f"codes_{run}.sp")
    return {code: band_worst(folder / f"{run}_package_{code}.txt") for code in codes}


def write_band(path, untrimmed, trimmed):
    frequency, before = band_table(untrimmed)
    other, after = band_table(trimmed)
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise BenchError(f"{trimmed.name} and {untrimmed.name} hold different frequencies")
    lines = ["frequency untrimmed_deg trimmed_deg"]
    lines += [f"{f:.9g} {a:.9g} {b:.9g}" for f, a, b in zip(frequency, before, after)]
    path.write_text("\n".join(lines) + "\n")


def run(folder):
    (folder / ".spiceinit").write_text(SPICEINIT)
    temperature = float(environment("SIGNOFF_TEMP"))
    reset = bank.reset_code()
    test = f"{TEST_TEMPERATURE:g}"

    # Measure the bank's elements and the die at the reset code
    print("simulating the bank's elements", flush=True)
    layout = bank.read_layout(environment("SIGNOFF_NETLIST"))
    constants = bank_constants(folder, layout)
    print(f"simulating the die at code {reset} in its package at {test} C", flush=True)
    write_deck("die.spice", folder, DECKS)
    simulate("characterize.sp", folder, DECKS, {"TEMP": test, "POINTS": POINTS})
    die = characterized_die(folder, reset)
    wires = package.read_package()
    predicted, predicted_error = model_code(die, constants, wires)
    print(f"model code {predicted}", flush=True)

    # Search from the model's code
    steps = []

    def evaluate(codes):
        steps.append(codes)
        print(f"simulating codes {' '.join(map(str, codes))} at {test} C", flush=True)
        return simulate_codes(folder, codes, TEST_TEMPERATURE, f"test{len(steps)}")

    code, errors = search(predicted, evaluate)
    found = next(f"test{index}" for index, codes in enumerate(steps, start=1) if code in codes)

    # Rerun the chosen and reset codes at the corner's own temperature
    if temperature == TEST_TEMPERATURE:
        corner_trimmed = folder / f"{found}_package_{code}.txt"
        corner_bare = folder / f"{found}_bare_{code}.txt"
        corner_untrimmed = folder / "die_source.txt"
    else:
        print(f"simulating codes {reset} and {code} at {temperature:g} C", flush=True)
        simulate_codes(folder, sorted({reset, code}), temperature, "corner")
        corner_trimmed = folder / f"corner_package_{code}.txt"
        corner_bare = folder / f"corner_bare_{code}.txt"
        corner_untrimmed = folder / f"corner_package_{reset}.txt"
    write_band(folder / "trim_band.txt", corner_untrimmed, corner_trimmed)

    emit("code", code)
    emit("model_code", predicted)
    emit("model_code_error", abs(code - predicted))
    emit("phase_error_test_deg", errors[code])
    emit("phase_error_deg", band_worst(corner_trimmed))
    emit("bare_phase_error_deg", band_worst(corner_bare))
    emit("untrimmed_phase_error_test_deg", band_worst(folder / "die_source.txt"))
    emit("untrimmed_phase_error_deg", band_worst(corner_untrimmed))
    emit("model_phase_error_test_deg", predicted_error)
    emit("model_phase_difference_deg", abs(rf.worst(model_phases(die, constants, wires, code))[0] - errors[code]))
    emit("spare_low", code)
    emit("spare_high", CODES - 1 - code)
    emit("spare_codes", min(code, CODES - 1 - code))
    emit("searched_codes", len(errors))

    # Report the bank at the test temperature
    omega = 2 * np.pi * TOP
    emit("bank_fixed_ff", constants.c_fixed * 1e15)
    emit("bank_unit_ff", constants.c_unit * 1e15)
    emit("bank_reset_ff", bank.capacitance(constants, reset, omega) * 1e15)
    emit("bank_code_ff", bank.capacitance(constants, code, omega) * 1e15)
    emit("bank_switch_r_on_lsb_ohm", constants.groups[0].switch.r_on)
    emit("bank_switch_r_on_msb_ohm", constants.groups[-1].switch.r_on)
    emit("bank_switch_c_off_msb_ff", constants.groups[-1].switch.c_off * 1e15)


def monotonic(folder):
    """Count of steps from code to code where the phase at 2.4 GHz does not rise."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    codes = list(range(CODES))
    print(f"simulating codes 0 to {CODES - 1} at 2.4 GHz", flush=True)
    values = {"TEMP": f"{TEST_TEMPERATURE:g}", "CODES": " ".join(map(str, codes))}
    write_deck("die.spice", folder, DECKS)
    simulate("monotonic.sp", folder, DECKS, values)
    phases = []
    for code in codes:
        path = folder / f"monotonic_{code}.txt"
        table = read_table(path)
        row = at_tone(increasing(table, "frequency"), path.name, TOP)
        phases.append(float(np.asarray(gate_phase(table, path))[row]))
    steps = np.diff(phases)
    lines = ["code phase_2g4_deg"] + [f"{code} {phase:.9g}" for code, phase in zip(codes, phases)]
    (folder / "trim_monotonic.txt").write_text("\n".join(lines) + "\n")
    emit("falling_steps", int(np.count_nonzero(steps <= 0)))
    emit("step_min_deg", steps.min())
    emit("step_max_deg", steps.max())
    emit("phase_2g4_code0_deg", phases[0])
    emit("phase_2g4_top_code_deg", phases[-1])


MODES = {"search": run, "monotonic": monotonic}


def main(argv):
    mode = argv[1] if len(argv) > 1 else "search"
    if mode not in MODES or len(argv) > 2:
        print(f"usage: python3 -m model.trim [{'|'.join(MODES)}]", file=sys.stderr)
        return 2
    try:
        MODES[mode](Path(environment("SIGNOFF_DIR")))
    except (BenchError, TableError, ValueError, np.linalg.LinAlgError) as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
