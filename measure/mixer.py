"""Receiver figures at IF from the mixer benches"""

import sys

import numpy as np

from measure import rf, timedomain
from measure.post import pin_code
from measure.tables import (
    run_bench,
    BenchError,
    TableError,
    at_tone,
    column,
    emit,
    increasing,
    read_table,
    stepped_tables,
    window_mean,
)

# Tones of the benches. One IF period holds exactly 100 RF and 99 LO cycles, so a DFT over it
# sees every mixing product on a bin of its own.
RF_TONE = 1e9
LO_TONE = 0.99e9
IF_TONE = RF_TONE - LO_TONE
IF_PERIOD = 1 / IF_TONE

# Gain of two neighbouring IF periods may differ this much once the bench has settled
SETTLED_DB = 0.05

# Resample the IF record every 5 ps, so the sum of RF and LO does not alias onto IF
IF_POINTS = 20000

# LO at the pins below this is taken as a bench without its LO
LEAST_LO = 0.05

# Held LO states over half a period, each standing for two phases of the whole period
HELD_STATES = 8
REFERENCE_OHMS = 50.0


def if_phasor(time, table, start):
    """Differential IF tone over one IF period from start."""
    return timedomain.fundamental(time, column(table, "v(ifp)") - column(table, "v(ifn)"), IF_TONE, start, 1, IF_POINTS)


def rf_phasor(time, table, start):
    return timedomain.fundamental(time, column(table, "v(rfin)"), RF_TONE, start, round(RF_TONE * IF_PERIOD))


def lo_drive(time, table, start, cycles):
    """LO amplitude per side and common mode at the pins, over whole LO cycles from start."""
    lop, lon = column(table, "v(lop)"), column(table, "v(lon)")
    amplitude = abs(timedomain.fundamental(time, (lop - lon) / 2, LO_TONE, start, cycles))
    if amplitude < LEAST_LO:
        raise BenchError(f"the LO at the pins is {amplitude * 1e3:.3g} mV, expected a driven LO")
    inside = (time >= start) & (time <= start + cycles / LO_TONE)
    common = float(np.mean(((lop + lon) / 2)[inside]))
    return amplitude, common


def gain(folder):
    table = read_table(folder / "gain.txt")
    time = increasing(table, "time")

    # Two IF periods at the end of the record, the last one read
    last = time[-1] - IF_PERIOD
    before = last - IF_PERIOD
    if time[0] > before:
        raise BenchError(f"the record from {time[0] * 1e9:.4g} ns holds fewer than two IF periods")
    gains = []
    for start in (before, last):
        output = if_phasor(time, table, start)
        pin = rf_phasor(time, table, start)
        if abs(pin) < 1e-6 or abs(output) < 1e-9:
            raise BenchError(f"no tone at RFIN or at IF from {start * 1e9:.4g} ns")
        gains.append(rf.db20(output / pin))
    if abs(gains[1] - gains[0]) > SETTLED_DB:
        raise BenchError(f"the conversion gain moves from {gains[0]:.4g} to {gains[1]:.4g} dB between the last two IF periods")

    amplitude, common = lo_drive(time, table, last, round(LO_TONE * IF_PERIOD))
    emit("conversion_gain_db", gains[1])
    emit("gain_drift_db", gains[1] - gains[0])
    emit("if_amplitude_mv", abs(if_phasor(time, table, last)) * 1e3)
    emit("rfin_amplitude_mv", abs(rf_phasor(time, table, last)) * 1e3)
    emit("lo_pin_amplitude_v", amplitude)
    emit("lo_pin_common_mode_v", common)


def compression_curve(folder):
    """Available power and IF gain over the source EMF, in dB, of each step."""
    powers, gains = [], []
    for path in stepped_tables(folder, "compression", "compression"):
        table = read_table(path)
        time = increasing(table, "time")
        output = if_phasor(time, table, time[-1] - IF_PERIOD)
        power = float(column(table, "pin_dbm", path.name)[0])
        if abs(output) < 1e-9:
            raise BenchError(f"{path.name} has no output at IF")
        if power in powers:
            raise BenchError(f"{path.name} repeats the step at {power:g} dBm")
        powers.append(power)
        gains.append(rf.db20(output / rf.emf_amplitude(power)))
    return powers, gains


def p1db(folder):
    powers, gains = compression_curve(folder)
    point, compressed = timedomain.compression_point(powers, gains)
    if not compressed:
        print(f"note: no 1 dB compression at IF up to {point:g} dBm, printed as a lower bound")
    emit("if_p1db_dbm", point)
    reference = gains[powers.index(min(powers))]
    emit("if_small_signal_gain_db", reference)
    if -16 in powers:
        emit("if_compression_16dbm_db", reference - gains[powers.index(-16)])


def power_dbm(amplitude, resistance=REFERENCE_OHMS):
    """Power of a tone of this peak amplitude into the reference resistance."""
    return 10 * np.log10(abs(amplitude) ** 2 / (2 * resistance) / 1e-3)


def leakage(folder):
    table = read_table(folder / "leakage.txt")
    time = increasing(table, "time")
    cycles = 20
    start = time[-1] - cycles / LO_TONE
    if time[0] > start:
        raise BenchError(f"the record from {time[0] * 1e9:.4g} ns holds fewer than {cycles} LO cycles")
    amplitude, _ = lo_drive(time, table, start, cycles)
    rfin = column(table, "v(rfin)")
    fundamental = power_dbm(timedomain.fundamental(time, rfin, LO_TONE, start, cycles))
    second = power_dbm(timedomain.fundamental(time, rfin, 2 * LO_TONE, start, 2 * cycles))
    emit("lo_leakage_dbm", fundamental)
    emit("lo2_leakage_dbm", second)
    emit("leakage_dbm", max(fundamental, second))
    emit("lo_pin_amplitude_v", amplitude)


def held_state(folder, state):
    """Held gain from the pair's gates to IF, IF noise, gate noise and gains from the source."""
    held = read_table(folder / f"noise_held_{state}.txt")
    index = at_tone(increasing(held, "frequency"), f"held state {state}", IF_TONE)
    gate = column(held, "v(xbalun.xpair.g1)") - column(held, "v(xbalun.xpair.g2)")
    output = column(held, "v(ifp)") - column(held, "v(ifn)")
    if abs(gate[index]) == 0:
        raise BenchError(f"no test signal at the pair's gates in held state {state}")
    held_gain = output[index] / gate[index]

    noise_if = read_table(folder / f"noise_if_{state}.txt")
    index = at_tone(increasing(noise_if, "frequency"), f"IF noise {state}", IF_TONE)
    if_density = float(np.real(column(noise_if, "onoise_spectrum")[index])) ** 2

    noise_rf = read_table(folder / f"noise_rf_{state}.txt")
    index = at_tone(increasing(noise_rf, "frequency"), f"RF noise {state}", RF_TONE)
    gate_noise = float(np.real(column(noise_rf, "onoise_spectrum")[index]))
    input_noise = float(np.real(column(noise_rf, "inoise_spectrum")[index]))
    if gate_noise <= 0 or input_noise <= 0:
        raise BenchError(f"RF noise of held state {state} is not positive")

    pin = read_table(folder / f"noise_pin_{state}.txt")
    index = at_tone(increasing(pin, "frequency"), f"pin gain {state}", RF_TONE)
    gate_over_pin = (column(pin, "v(xbalun.xpair.g1)") - column(pin, "v(xbalun.xpair.g2)"))[index] / column(pin, "v(rfin)")[index]
    return held_gain, if_density, gate_noise**2, (gate_noise / input_noise) ** 2, abs(gate_over_pin)


def noise_estimate(folder):
    """Double-sideband noise figure, estimated from LTI runs at held LO states.

    State n holds the quad gates at VLO +- A cos(theta_n), theta_n = pi (n + 1/2) / 8. The
    phases from pi to 2 pi repeat them with the sign of the held gain reversed, so the eight
    states stand for sixteen phases of the whole period.
    """
    lo = read_table(folder / "noise_lo.txt")
    index = at_tone(increasing(lo, "frequency"), "LO", LO_TONE)
    lo_pin = abs((column(lo, "v(lop)") - column(lo, "v(lon)"))[index]) / 2
    lo_gate = abs((column(lo, "v(xquad.glop)") - column(lo, "v(xquad.glon)"))[index]) / 2
    if lo_pin < LEAST_LO:
        raise BenchError(f"the LO at the pins is {lo_pin * 1e3:.3g} mV, expected a driven LO")

    states = sorted(folder.glob("noise_held_*.txt"))
    if len(states) != HELD_STATES:
        raise BenchError(f"{len(states)} held states were written, expected {HELD_STATES}")
    held_gain, if_density, gate_density, source_gain, gate_over_pin = (np.array(values) for values in zip(*(held_state(folder, state) for state in range(HELD_STATES))))

    # First harmonic of the held gain over the whole period gives the conversion gain
    theta = np.pi * (np.arange(HELD_STATES) + 0.5) / HELD_STATES
    conversion = abs(np.sum(held_gain * np.cos(theta))) / HELD_STATES

    # Noise at IF, and noise from both sidebands at RF folded to IF
    if_noise = np.mean(if_density)
    rf_noise = 2 * conversion**2 * np.mean(gate_density)
    source_noise = 2 * conversion**2 * 4 * rf.BOLTZMANN * rf.T0 * REFERENCE_OHMS * np.mean(source_gain)
    factor = (if_noise + rf_noise) / source_noise

    emit("nf_dsb_estimate_db", 10 * np.log10(factor))
    emit("lo_pin_amplitude_v", lo_pin)
    emit("lo_gate_amplitude_v", lo_gate)
    emit("held_conversion_gain_db", rf.db20(conversion * np.mean(gate_over_pin)))
    emit("gate_nf_db", 10 * np.log10(rf_noise / source_noise))
    emit("if_noise_share", if_noise / (if_noise + rf_noise))


def top(folder):
    """Code on the CC pins, IF levels and supply currents of receiver_top over its last 10 ns."""
    table = read_table(folder / "top.txt")
    time = increasing(table, "time")
    start, stop = time[-1] - 10e-9, time[-1]
    supply = window_mean(time, column(table, "v(vdd)"), start, stop)
    levels = [window_mean(time, column(table, f"v(xdut.cc{bit})"), start, stop) for bit in range(5)]
    emit("reset_code", pin_code(levels, supply))
    emit("if_level_v", window_mean(time, (column(table, "v(ifp)") + column(table, "v(ifn)")) / 2, start, stop))
    emit("if_offset_mv", window_mean(time, column(table, "v(ifp)") - column(table, "v(ifn)"), start, stop) * 1e3)
    emit("vdd_current_ma", -window_mean(time, column(table, "i(vsup)"), start, stop) * 1e3)
    emit("vddif_current_ma", -window_mean(time, column(table, "i(vif)"), start, stop) * 1e3)


BENCHES = {"gain": gain, "p1db": p1db, "leakage": leakage, "noise": noise_estimate, "top": top}


def main(argv):
    return run_bench(BENCHES, argv, "measure.mixer", announce=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
