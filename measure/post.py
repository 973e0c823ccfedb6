"""Bench figures from the tables that each deck writes"""

import sys

import numpy as np

from measure import rf, timedomain
from measure.tables import (
    run_bench,
    TONE,
    BenchError,
    TableError,
    at_tone,
    band_balance,
    band_only,
    column,
    emit,
    increasing,
    pin_current,
    read_table,
    same_sweep,
    stepped_tables,
    window_mean,
)

# Power-down: how far a bias line may rest from its off rail
OFF_RAIL = 0.05
LINES_TO_VSS = ("v(vbcs)", "v(vbcg)", "v(vbb)", "v(vbf)", "v(vbm)", "v(vbn)", "v(vbt)", "v(vlo)", "v(xbias.ncg)", "v(xbias.nlo)")
LINES_TO_VDD = ("v(xbias.vbp)", "v(xbias.vbq)")

# Wake-up from power-down: every bias line and each block's supply current
BIAS_LINES = ("v(vbcs)", "v(vbcg)", "v(vbb)", "v(vbf)", "v(vbm)", "v(vbn)", "v(vbt)", "v(vlo)", "v(xbias.vbp)", "v(xbias.vbq)", "v(xbias.ncg)")
BLOCK_SUPPLIES = ("i(vbias)", "i(vcore)", "i(vfollowp)", "i(vfollown)")

# Operating-point ranges that a started bias must reach at any corner, half to
# twice the typical values, so a dead or runaway bias fails the bench
STARTUP_RANGES = {
    "i(vbias)": (0.7e-3, 2.8e-3),
    "v(vbcg)": (0.68, 2.7),
    "i(vcore)": (2.0e-3, 8.0e-3),
    "cg_drop": (0.3, 1.2),
    "v(outs)": (0.2, 0.8),
    "i(vfollowp)": (1.0e-3, 4.0e-3),
    "i(vfollown)": (1.0e-3, 4.0e-3),
    "tail": (0.5e-3, 2.0e-3),
}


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


def power(folder):
    table = read_table(folder / "power.txt")
    time = increasing(table, "time")
    supply_current = -column(table, "i(vsup)")
    tail = pin_current(table, "mixp") + pin_current(table, "mixn")
    register_current = column(table, "i(vreg)")

    # Powered from 2 to 4 us, power-down from 8 to 10 us
    emit("power_mw", window_mean(time, column(table, "v(vdd)") * supply_current, 2e-6, 4e-6) * 1e3)
    emit("tail_ma", window_mean(time, tail, 2e-6, 4e-6) * 1e3)
    emit("pd_current_ua", window_mean(time, supply_current, 8e-6, 10e-6) * 1e6)
    emit("pd_tail_ua", window_mean(time, tail, 8e-6, 10e-6) * 1e6)
    emit("pd_register_ua", window_mean(time, register_current, 8e-6, 10e-6) * 1e6)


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
    signals = {name: column(table, name) for name in ("i(vbias)", "i(vcore)", "v(outs)", "v(vbcg)", "v(vlo)", "i(vfollowp)", "i(vfollown)")}
    drains = [name for name in table if name.startswith("v(xcore.")]
    if len(drains) != 1:
        raise BenchError("expected one CG drain column")
    signals["cg_drop"] = column(table, "v(vdd_core)") - table[drains[0]]
    signals["tail"] = pin_current(table, "mixp") + pin_current(table, "mixn")
    return signals


def started_bias(table):
    """Operating point of the start-up signals, refused unless every one is in its range."""
    reference = {name: float(value[0]) for name, value in startup_signals(table).items()}
    for name, (low, high) in STARTUP_RANGES.items():
        if not low <= reference[name] <= high:
            raise BenchError(f"operating point {name} = {reference[name]:.4g} is outside {low:g} to {high:g}")
    return reference


def startup(folder):
    reference = started_bias(read_table(folder / "startup_op.txt"))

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


def wake_signals(table):
    signals = {name: column(table, name) for name in BIAS_LINES + BLOCK_SUPPLIES}
    signals["tail"] = pin_current(table, "mixp") + pin_current(table, "mixn")
    return signals


def release_time(time, pd_source):
    """Time of the one falling edge of the PD source through half its asserted level."""
    level = pd_source[0]
    if level <= 0:
        raise BenchError("PD is not asserted at the start of the record")
    below = pd_source < level / 2
    edges = np.nonzero(below[1:] & ~below[:-1])[0]
    if len(edges) != 1 or np.any(np.diff(below.astype(int)) < 0):
        raise BenchError(f"PD falls {len(edges)} times and must be released exactly once")
    index = edges[0]
    fraction = (pd_source[index] - level / 2) / (pd_source[index] - pd_source[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def wake(folder):
    operating_point = read_table(folder / "wake_op.txt")
    started_bias(operating_point)
    reference = {name: float(value[0]) for name, value in wake_signals(operating_point).items()}

    table = read_table(folder / "wake.txt")
    time = increasing(table, "time")
    release = release_time(time, column(table, "v(pdsrc)"))
    times = {}
    for name, value in wake_signals(table).items():
        settled = timedomain.settle_time(time, value, reference[name], 0.01, release)
        if settled is None:
            raise BenchError(f"{name} ends at {value[-1]:.4g}, not within 1% of {reference[name]:.4g}")
        times[name] = settled
    slowest = max(times, key=times.get)
    print(f"released at {release * 1e6:.5g} us: slowest {slowest} settles in {times[slowest] * 1e6:.3g} us")
    emit("wake_us", times[slowest] * 1e6)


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


# Cc code written through trim_reg: the tone, the window length, the wait after each code
# change, and how far two neighbouring windows may differ once the bank has settled
WRITE_TONE = 2e9
WRITE_CYCLES = 40
WRITE_SETTLE = 50e-9
WRITE_GUARD = 5e-9
SETTLED_DEG = 0.05
CODE_PINS = tuple(f"v(ccp{bit})" for bit in range(5))


def crossings(time, value, threshold, rising):
    """Times at which value crosses threshold in one direction, interpolated."""
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pin_code(levels, supply):
    """Code on CC0 to CC4, refused unless every pin sits within 10 % of a rail."""
    levels = np.asarray(levels, dtype=float)
    high = np.abs(levels - supply) <= 0.1 * supply
    low = np.abs(levels) <= 0.1 * supply
    if not np.all(high | low):
        raise BenchError(f"code pins between the rails: {', '.join(f'{level:.3g}' for level in levels)} V")
    return int(sum(1 << bit for bit in range(5) if high[bit]))


def held_phase(folder, name):
    """Code held on the pins and the AC phase error at the tone, from the AC deck's tables."""
    pins = read_table(folder / f"trim_write_pins_{name}.txt")
    levels = [float(column(pins, pin, f"trim_write_pins_{name}.txt")[0].real) for pin in CODE_PINS]
    table = read_table(folder / f"trim_write_ac_{name}.txt")
    index = at_tone(increasing(table, "frequency"), f"{name} AC", WRITE_TONE)
    phase = float(rf.phase_error_deg(column(table, "v(xdut.gp)")[index], column(table, "v(xdut.gn)")[index]))
    return levels, phase


def window_phase(time, table, start):
    """Phase error of the pair gates over WRITE_CYCLES whole cycles from start."""
    v_p = timedomain.tone_phasor(time, column(table, "v(xdut.gp)"), WRITE_TONE, start, WRITE_CYCLES)
    v_n = timedomain.tone_phasor(time, column(table, "v(xdut.gn)"), WRITE_TONE, start, WRITE_CYCLES)
    if abs(v_p) < 1e-6 or abs(v_n) < 1e-6:
        raise BenchError(f"no tone at the pair gates from {start * 1e9:.1f} ns")
    return float(rf.phase_error_deg(v_p, v_n))


def settled_phase(time, table, start, neighbour):
    """Phase error of the window at start, refused unless the window at neighbour agrees."""
    phase = window_phase(time, table, start)
    other = window_phase(time, table, neighbour)
    if abs(phase - other) > SETTLED_DEG:
        raise BenchError(f"the phase error moves from {other:.4g} to {phase:.4g} deg between the windows at {neighbour * 1e9:.1f} and {start * 1e9:.1f} ns")
    return phase


def steady_code(time, pins, supply, start, stop):
    """Code on the pins, refused unless it holds from start to stop."""
    inside = (time >= start) & (time <= stop)
    codes = {pin_code(levels, supply) for levels in pins[inside]}
    if len(codes) != 1:
        raise BenchError(f"the code pins change from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return codes.pop()


def frames(time, csn, threshold):
    """Start and end of each CSN low in the record."""
    falls = crossings(time, csn, threshold, False)
    rises = crossings(time, csn, threshold, True)
    if len(falls) != len(rises) or np.any(rises <= falls):
        raise BenchError("a CSN frame is not closed within the record")
    return list(zip(falls, rises))


def read_back(time, table, frame, threshold):
    """Data bits that the host samples on SDO at rising SCLK 9 to 16 of a frame."""
    rising = crossings(time, column(table, "v(sclk)"), threshold, True)
    rising = rising[(rising > frame[0]) & (rising < frame[1])]
    if len(rising) != 16:
        raise BenchError(f"the read frame holds {len(rising)} rising SCLK edges, expected 16")
    sdo = np.interp(rising[8:], time, column(table, "v(sdo)"))
    return int(sum(1 << (7 - index) for index, level in enumerate(sdo) if level > threshold))


def trim_write(folder):
    # Read the AC phases at the held codes
    reset_levels, reset_phase = held_phase(folder, "reset")
    written_levels, written_phase = held_phase(folder, "written")

    table = read_table(folder / "trim_write_tran.txt")
    time = increasing(table, "time")
    rstn = column(table, "v(rstn)")
    supply = float(rstn[-1])
    threshold = supply / 2
    reset_code = pin_code(reset_levels, supply)
    written_code = pin_code(written_levels, supply)
    if written_code == reset_code:
        raise BenchError(f"the AC deck holds code {reset_code} for both analyses")
    step = written_phase - reset_phase
    if abs(step) < 0.5:
        raise BenchError(f"code {written_code} moves the AC phase error by only {step:.3g} deg from code {reset_code}")

    # Find the reset release and the two frames
    releases = crossings(time, rstn, threshold, True)
    if len(releases) != 1:
        raise BenchError(f"RSTN rises {len(releases)} times, expected once")
    csn_frames = frames(time, column(table, "v(csn)"), threshold)
    if len(csn_frames) != 2:
        raise BenchError(f"{len(csn_frames)} CSN frames, expected a write and a read")
    write_frame, read_frame = csn_frames

    # Find the code changes on the pins, the reset's and then the commit inside the write frame
    pins = np.column_stack([column(table, pin) for pin in CODE_PINS])
    edges = np.sort(np.concatenate([crossings(time, pins[:, bit], threshold, rising) for bit in range(5) for rising in (True, False)]))
    reset_edges = edges[edges <= write_frame[0]]
    commit_edges = edges[edges > write_frame[0]]
    if len(commit_edges) == 0:
        raise BenchError("the code pins do not change after the write frame starts")
    if commit_edges[-1] - commit_edges[0] > 2e-9 or commit_edges[0] > write_frame[1]:
        raise BenchError("the code pins change at more than one time, or after the write frame")
    commit = commit_edges[0]
    settled = max(releases[0], reset_edges[-1] if len(reset_edges) else 0.0) + WRITE_SETTLE

    # Fit two windows ahead of the commit, and two once the bank has settled
    length = WRITE_CYCLES / WRITE_TONE
    before = commit - WRITE_GUARD - length
    after = commit + WRITE_SETTLE
    if before - length < settled:
        raise BenchError(f"no two settled windows before the commit at {commit * 1e9:.1f} ns")
    if after + 2 * length > time[-1]:
        raise BenchError(f"the record ends at {time[-1] * 1e9:.1f} ns, before two windows from {after * 1e9:.1f} ns")
    code_before = steady_code(time, pins, supply, before - length, before + length)
    code_after = steady_code(time, pins, supply, after, time[-1])
    phase_before = settled_phase(time, table, before, before - length)
    phase_after = settled_phase(time, table, after, after + length)

    emit("code_before", code_before)
    emit("code_after", code_after)
    readback = read_back(time, table, read_frame, threshold)
    emit("readback_code", readback)
    emit("commit_ns", commit * 1e9)
    emit("phase_before_deg", phase_before)
    emit("phase_after_deg", phase_after)
    emit("ac_reset_deg", reset_phase)
    emit("ac_written_deg", written_phase)
    emit("reset_error_deg", abs(phase_before - reset_phase))
    emit("write_error_deg", abs(phase_after - written_phase))
    emit("step_ratio", (phase_after - phase_before) / step)
    if code_before != reset_code or code_after != written_code:
        raise BenchError(f"the pins hold code {code_before} then {code_after}, but the AC deck held {reset_code} and {written_code}")
    if readback != code_after:
        raise BenchError(f"SDO reads back code {readback}, but the pins hold {code_after}")


BENCHES = {"sparam": sparam, "ac": ac, "noise": noise, "p1db": p1db, "power": power, "tran": tran, "startup": startup, "wake": wake, "cc_sweep": cc_sweep, "supply": supply, "package": package, "trim_write": trim_write}


def main(argv):
    return run_bench(BENCHES, argv, "measure.post")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
