"""Bench figures from the tables that each deck writes"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import rf, timedomain
from measure.tables import TableError, column, read_table

BAND = (0.4e9, 2.4e9)
TONE = 1e9

# Band edges must be simulated points, and the sweep no coarser than 100 points a decade
EDGE_TOLERANCE = 1e-6
LARGEST_STEP = 10 ** (1 / 100)

# Power-down: how far a bias line may rest from its off rail
OFF_RAIL = 0.05
LINES_TO_VSS = ("v(vbcs)", "v(vbcg)", "v(vbb)", "v(vbf)", "v(vbm)", "v(vbn)", "v(vbt)", "v(xbias.ncg)")
LINES_TO_VDD = ("v(xbias.vbp)", "v(xbias.vbq)")

# Operating-point ranges that a started bias must reach at any corner, half to
# twice the typical values, so a dead or runaway bias fails the bench
STARTUP_RANGES = {
    "i(vbias)": (0.28e-3, 1.15e-3),
    "v(vbcg)": (0.68, 2.7),
    "i(vcore)": (2.0e-3, 8.0e-3),
    "cg_drop": (0.3, 1.2),
    "v(outs)": (0.2, 0.8),
    "i(vfollowp)": (1.0e-3, 4.0e-3),
    "i(vfollown)": (1.0e-3, 4.0e-3),
    "tail": (0.5e-3, 2.0e-3),
}


class BenchError(RuntimeError):
    pass


def emit(name, value):
    if np.iscomplexobj(value):
        raise BenchError(f"{name} is complex: {value}")
    number = float(value)
    if not math.isfinite(number):
        raise BenchError(f"{name} is not finite: {number}")
    print(f"{name} = {number:.6g}")


def refuse_unsorted(values, name):
    """Refuse a scale that does not strictly increase."""
    if np.any(np.diff(values) <= 0):
        raise BenchError(f"{name} does not increase from row to row")


def increasing(table, name):
    """Scale column of a table, refused unless strictly increasing."""
    values = column(table, name)
    if np.iscomplexobj(values):
        values = values.real
    refuse_unsorted(values, name)
    return values


def pin_current(table, pin):
    """Current from the bench into a pin of the IP, through the ammeter vPIN."""
    return -column(table, f"i(v{pin})")


def band_only(frequency, *vectors):
    """Points from 0.4 to 2.4 GHz, refused unless both edges are points of the sweep."""
    low, high = BAND
    refuse_unsorted(frequency, "frequency")
    for edge in BAND:
        if not np.any(np.abs(frequency / edge - 1) <= EDGE_TOLERANCE):
            raise BenchError(
                f"the sweep from {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz has no point at {edge / 1e9:g} GHz"
            )
    keep = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    if np.count_nonzero(keep) < 20:
        raise BenchError("fewer than 20 points in the band")
    band = frequency[keep]
    step = float(np.max(band[1:] / band[:-1]))
    if step > LARGEST_STEP * (1 + EDGE_TOLERANCE):
        raise BenchError(f"a step of {100 * (step - 1):.3g} % is coarser than 100 points a decade")
    return [band] + [vector[keep] for vector in vectors]


def at_tone(frequency, what, tone=TONE):
    """Index of the row at the tone, 1 GHz unless given."""
    match = np.nonzero(np.abs(frequency / tone - 1) <= EDGE_TOLERANCE)[0]
    if len(match) != 1:
        raise BenchError(f"the {what} table has no single row at {tone / 1e9:g} GHz")
    return int(match[0])


def band_balance(v_p, v_n):
    """Band worst phase error with its index, and band worst amplitude error."""
    phase, index = rf.worst(rf.phase_error_deg(v_p, v_n))
    amplitude, _ = rf.worst(rf.amplitude_error_db(v_p, v_n))
    return phase, index, amplitude


def stepped_tables(folder, prefix, what):
    """Tables PREFIX_0.txt, PREFIX_1.txt, ... of a stepped run, in step order."""
    tables = sorted(folder.glob(f"{prefix}_*.txt"), key=lambda path: int(path.stem.split("_")[1]))
    if len(tables) < 2:
        raise BenchError(f"fewer than two {what} steps were written")
    return tables


def sparam(folder):
    table = read_table(folder / "sparam.txt")
    frequency, v_pin = band_only(increasing(table, "frequency"), column(table, "v(rfin)"))
    s11 = rf.s11_db(v_pin)
    index = int(np.argmax(s11))
    emit("s11_max_db", s11[index])
    emit("s11_worst_ghz", frequency[index] / 1e9)


def ac(folder):
    table = read_table(folder / "ac.txt")
    frequency, v_pin, v_p, v_n = band_only(
        increasing(table, "frequency"),
        column(table, "v(rfin)"),
        column(table, "v(xdut.gp)"),
        column(table, "v(xdut.gn)"),
    )
    phase, phase_index, amplitude = band_balance(v_p, v_n)
    emit("phase_error_deg", phase)
    emit("phase_worst_ghz", frequency[phase_index] / 1e9)
    emit("amplitude_error_db", amplitude)
    emit("gain_db", rf.gain_db_at(frequency, v_p - v_n, v_pin, TONE))
    emit("phase_error_2g4_deg", float(rf.phase_error_deg(v_p[-1], v_n[-1])))


def noise(folder):
    table = read_table(folder / "noise.txt")
    index = at_tone(increasing(table, "frequency"), "noise")
    input_noise = column(table, "inoise_spectrum")[index]
    output_noise = column(table, "onoise_spectrum")[index]
    emit("nf_db", rf.noise_figure_db(input_noise))

    # The harness holds rsrc at 290 K through an ngspice quirk, so its own term is checked
    emit("source_temp_k", rf.source_temperature_k(column(table, "onoise_rsrc")[index], output_noise, input_noise))


def compression_curves(folder):
    """Available input power, gate voltage gain and pair current gain of each step, in dB."""
    powers, gains, mixer_gains = [], [], []
    for path in stepped_tables(folder, "p1db", "compression"):
        table = read_table(path)
        time = column(table, "time")
        start = time[-1] - 10 / TONE
        out = timedomain.fundamental(time, column(table, "v(xdut.gp)") - column(table, "v(xdut.gn)"), TONE, start, 10)
        current = timedomain.fundamental(time, pin_current(table, "mixp") - pin_current(table, "mixn"), TONE, start, 10)
        power = float(column(table, "pin_dbm")[0])
        if abs(out) < 1e-9 or abs(current) < 1e-12:
            raise BenchError(f"{path.name} has no output at the tone")
        powers.append(power)
        gains.append(rf.db20(out / rf.emf_amplitude(power)))
        mixer_gains.append(rf.db20(current / rf.emf_amplitude(power)))
    return powers, gains, mixer_gains


def p1db(folder):
    powers, gains, mixer_gains = compression_curves(folder)
    point, compressed = timedomain.compression_point(powers, gains)
    if not compressed:
        print(f"note: no 1 dB compression up to {point:g} dBm, printed as a lower bound")
    emit("p1db_dbm", point)
    emit("small_signal_gain_db", gains[0])

    # Pair drain current, differential, in dB of A over the source EMF
    point, compressed = timedomain.compression_point(powers, mixer_gains)
    if not compressed:
        print(f"note: no 1 dB compression of the mixer current up to {point:g} dBm, printed as a lower bound")
    emit("mix_p1db_dbm", point)
    reference = mixer_gains[powers.index(min(powers))]
    emit("mix_gain_db", reference)
    if -16 in powers:
        emit("mix_compression_16dbm_db", reference - mixer_gains[powers.index(-16)])


def window_mean(time, value, start, stop):
    """Time average of value from start to stop, refused unless the record spans it."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the record from {time[0]:g} to {time[-1]:g} s does not span {start:g} to {stop:g} s")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise BenchError(f"fewer than 10 points from {start:g} to {stop:g} s")
    return np.trapezoid(value[keep], time[keep]) / np.ptp(time[keep])


def power(folder):
    table = read_table(folder / "power.txt")
    time = increasing(table, "time")
    supply_current = -column(table, "i(vsup)")
    tail = pin_current(table, "mixp") + pin_current(table, "mixn")

    # Powered from 2 to 4 us, power-down from 8 to 10 us
    emit("power_mw", window_mean(time, column(table, "v(vdd)") * supply_current, 2e-6, 4e-6) * 1e3)
    emit("tail_ma", window_mean(time, tail, 2e-6, 4e-6) * 1e3)
    emit("pd_current_ua", window_mean(time, supply_current, 8e-6, 10e-6) * 1e6)
    emit("pd_tail_ua", window_mean(time, tail, 8e-6, 10e-6) * 1e6)


def tran(folder):
    table = read_table(folder / "tran.txt")
    time = increasing(table, "time")
    start = time[-1] - 20 / TONE
    phasor = {}
    for name in ("v(rfin)", "v(xdut.gp)", "v(xdut.gn)"):
        phasor[name] = timedomain.fundamental(time, column(table, name), TONE, start, 20)
    current = pin_current(table, "mixp") - pin_current(table, "mixn")
    mixer = timedomain.fundamental(time, current, TONE, start, 20)
    v_p, v_n = phasor["v(xdut.gp)"], phasor["v(xdut.gn)"]
    emit("gain_db", rf.db20((v_p - v_n) / phasor["v(rfin)"]))
    emit("phase_error_deg", abs(float(rf.phase_error_deg(v_p, v_n))))
    emit("amplitude_error_db", abs(float(rf.amplitude_error_db(v_p, v_n))))

    # The pair draws less from MIXP while RFIN rises, so the current is opposite the pin
    emit("mix_current_ua", abs(mixer) * 1e6)
    emit("mix_polarity", -np.cos(np.angle(mixer / phasor["v(rfin)"])))


def startup_signals(table):
    signals = {name: column(table, name) for name in ("i(vbias)", "i(vcore)", "v(outs)", "v(vbcg)", "i(vfollowp)", "i(vfollown)")}
    drains = [name for name in table if name.startswith("v(xcore.")]
    if len(drains) != 1:
        raise BenchError("expected one CG drain column")
    signals["cg_drop"] = column(table, "v(vdd_core)") - table[drains[0]]
    signals["tail"] = pin_current(table, "mixp") + pin_current(table, "mixn")
    return signals


def startup(folder):
    reference = {name: float(value[0]) for name, value in startup_signals(read_table(folder / "startup_op.txt")).items()}
    for name, (low, high) in STARTUP_RANGES.items():
        if not low <= reference[name] <= high:
            raise BenchError(f"operating point {name} = {reference[name]:.4g} is outside {low:g} to {high:g}")

    worst = 0.0
    for ramp, ramp_end in (("fast", 1e-6), ("slow", 10e-3)):
        table = read_table(folder / f"startup_{ramp}.txt")
        time = increasing(table, "time")
        signals = startup_signals(table)
        times = {}
        for name, value in signals.items():
            settled = timedomain.settle_time(time, value, reference[name], 0.01, ramp_end)
            if settled is None:
                raise BenchError(f"{name} after the {ramp} ramp ends at {value[-1]:.4g}, not within 1% of {reference[name]:.4g}")
            times[name] = settled
        slowest = max(times, key=times.get)
        print(f"{ramp} ramp: slowest {slowest} settles in {times[slowest] * 1e6:.3g} us")
        emit(f"settle_{ramp}_us", times[slowest] * 1e6)
        worst = max(worst, times[slowest])
    emit("settle_us", worst * 1e6)

    # Every line at its off rail in power-down
    table = read_table(folder / "startup_pd.txt")
    supply = float(column(table, "v(vdd_bias)")[0])
    offsets = {name: abs(float(column(table, name)[0])) for name in LINES_TO_VSS}
    offsets.update({name: abs(supply - float(column(table, name)[0])) for name in LINES_TO_VDD})
    farthest = max(offsets, key=offsets.get)
    if offsets[farthest] > OFF_RAIL:
        raise BenchError(f"in power-down {farthest} rests {offsets[farthest] * 1e3:.3g} mV from its off rail")
    emit("pd_line_offset_mv", offsets[farthest] * 1e3)


def same_sweep(frequency, other, what):
    """Refuse a second run whose band points differ from the first run's."""
    if len(other) != len(frequency) or np.any(np.abs(other / frequency - 1) > EDGE_TOLERANCE):
        raise BenchError(f"the {what} sweep has other points than the signal sweep")


def supply(folder):
    signal = read_table(folder / "supply_rf.txt")
    frequency, v_pin, v_p, v_n = band_only(
        increasing(signal, "frequency"),
        column(signal, "v(rfin)"),
        column(signal, "v(xdut.gp)"),
        column(signal, "v(xdut.gn)"),
    )
    ripple = read_table(folder / "supply_ripple.txt")
    ripple_frequency, v_supply, ripple_p, ripple_n = band_only(
        increasing(ripple, "frequency"),
        column(ripple, "v(vdd)"),
        column(ripple, "v(xdut.gp)"),
        column(ripple, "v(xdut.gn)"),
    )
    same_sweep(frequency, ripple_frequency, "ripple")

    rejection = rf.supply_rejection_db(v_p - v_n, v_pin, ripple_p - ripple_n, v_supply)
    index = int(np.argmin(rejection))
    emit("rejection_db", rejection[index])
    emit("rejection_worst_ghz", frequency[index] / 1e9)
    emit("rejection_2g4_db", rejection[-1])


def package(folder):
    signal = read_table(folder / "package_rf.txt")
    frequency, v_board, v_p, v_n, v_vss = band_only(
        increasing(signal, "frequency"),
        column(signal, "v(rfin)"),
        column(signal, "v(xdut.gp)"),
        column(signal, "v(xdut.gn)"),
        column(signal, "v(vss_die)"),
    )
    s11 = rf.s11_db(v_board)
    index = int(np.argmax(s11))
    emit("s11_max_db", s11[index])
    emit("s11_worst_ghz", frequency[index] / 1e9)

    # The pair's gates are read against the die's own VSS, which is their reference
    phase, phase_index, amplitude = band_balance(v_p - v_vss, v_n - v_vss)
    emit("phase_error_deg", phase)
    emit("phase_worst_ghz", frequency[phase_index] / 1e9)
    emit("amplitude_error_db", amplitude)

    ripple = read_table(folder / "package_ripple.txt")
    ripple_frequency, v_supply, ripple_p, ripple_n, ripple_vss = band_only(
        increasing(ripple, "frequency"),
        column(ripple, "v(vdd)"),
        column(ripple, "v(xdut.gp)"),
        column(ripple, "v(xdut.gn)"),
        column(ripple, "v(vss_die)"),
    )
    same_sweep(frequency, ripple_frequency, "ripple")

    # Figures of the package: die VSS bounce per volt of board ripple, and rejection against the board
    bounce = np.abs(ripple_vss / v_supply)
    index = int(np.argmax(bounce))
    emit("vss_bounce", bounce[index])
    emit("vss_bounce_worst_ghz", frequency[index] / 1e9)
    rejection = rf.supply_rejection_db(v_p - v_n, v_board, ripple_p - ripple_n, v_supply)
    index = int(np.argmin(rejection))
    emit("board_rejection_db", rejection[index])
    emit("board_rejection_worst_ghz", frequency[index] / 1e9)


def cc_sweep(folder):
    for path in stepped_tables(folder, "cc", "Cc"):
        table = read_table(path)
        frequency, v_p, v_n = band_only(increasing(table, "frequency"), column(table, "v(xdut.gp)"), column(table, "v(xdut.gn)"))
        worst, _, amplitude = band_balance(v_p, v_n)
        cc = int(round(float(column(table, "cc_ff")[0].real)))
        emit(f"phase_2g4_cc{cc:03d}_deg", float(rf.phase_error_deg(v_p[-1], v_n[-1])))
        emit(f"phase_error_cc{cc:03d}_deg", worst)
        emit(f"amplitude_error_cc{cc:03d}_db", amplitude)


BENCHES = {"sparam": sparam, "ac": ac, "noise": noise, "p1db": p1db, "power": power, "tran": tran, "startup": startup, "cc_sweep": cc_sweep, "supply": supply, "package": package}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[1]](folder)
    except (TableError, BenchError, ValueError) as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
