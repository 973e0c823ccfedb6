"""Small-signal and large-signal figures of the balun"""

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


def db20(value):
    return 20.0 * np.log10(np.abs(value))


def s11(v_pin, v_source=1.0):
    """Complex S11 of a port fed through its own reference resistance from v_source."""
    return 2.0 * np.asarray(v_pin) / v_source - 1.0


def s11_db(v_pin, v_source=1.0):
    return db20(s11(v_pin, v_source))


def phase_error_deg(v_p, v_n):
    """Departure of angle(v_p / v_n) from 180 degrees, signed.

    Positive when v_p leads the ideal opposite of v_n.
    """
    angle = np.degrees(np.angle(np.asarray(v_p) / np.asarray(v_n)))
    return np.where(angle >= 0.0, angle - 180.0, angle + 180.0)


def amplitude_error_db(v_p, v_n):
    """20 log |v_p / v_n|, signed."""
    return db20(np.asarray(v_p) / np.asarray(v_n))


def worst(values):
    """Largest magnitude, with its index."""
    values = np.asarray(values)
    index = int(np.argmax(np.abs(values)))
    return abs(float(values[index])), index


def supply_rejection_db(signal_out, signal_in, ripple_out, ripple_in):
    """Gain from the signal input over the gain from the supply ripple, in dB."""
    signal_gain = np.asarray(signal_out) / np.asarray(signal_in)
    ripple_gain = np.asarray(ripple_out) / np.asarray(ripple_in)
    return db20(signal_gain / ripple_gain)


def gain_db_at(frequency, v_out, v_in, at):
    """Gain in dB interpolated at one frequency."""
    gain = db20(np.asarray(v_out) / np.asarray(v_in))
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at} Hz is outside the sweep")
    return float(np.interp(at, frequency, gain))


def noise_figure_db(input_noise, resistance=50.0):
    """Noise figure from the input-referred noise density (V/rtHz) of a source at 290 K."""
    source = 4.0 * BOLTZMANN * T0 * resistance
    return 10.0 * np.log10(np.asarray(input_noise) ** 2 / source)


def source_temperature_k(source_output_noise, output_noise, input_noise, resistance=50.0):
    """Noise temperature of the source resistor from its own term of a .noise run.

    The source term is referred to the input with the same gain as the total,
    output over input noise, since the resistor is in series with the source.
    """
    gain = np.asarray(output_noise) / np.asarray(input_noise)
    return (np.asarray(source_output_noise) / gain) ** 2 / (4.0 * BOLTZMANN * resistance)


def available_power_dbm(emf_amplitude, resistance=50.0):
    return 10.0 * np.log10(emf_amplitude**2 / (8.0 * resistance) / 1e-3)


def emf_amplitude(power_dbm, resistance=50.0):
    return np.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (np.asarray(power_dbm) / 10.0))
