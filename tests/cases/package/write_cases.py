"""Write the package and supply test tables in this folder.

    python3 tests/cases/package/write_cases.py

The tables are in ngspice's wrdata form, 401 points from 0.4 to 2.4 GHz. In
good/, S11 rises from -20 to -12 dB, the phase error against the die's VSS from
1 to 3 deg and the amplitude error falls from 0.9 to 0.3 dB, while the die's VSS
carries a tenth of the pin voltage, so that a reading against the board's ground
differs. The die's VSS bounce rises from 0.05 to 0.08 V per volt of ripple, the
board-referred rejection falls from 30 to 22 dB and the bare die's from 35 to
27 dB, each worst at 2.4 GHz.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FREQUENCY = np.arange(400, 2400.5, 5) * 1e6
SIGNAL_GAIN = 6.0


def share(frequency):
    return (frequency - 0.4e9) / 2e9


def ramp(start, stop, frequency=FREQUENCY):
    return start + (stop - start) * share(frequency)


def pin_voltage(s11_db, frequency):
    gamma = 10 ** (s11_db / 20) * np.exp(-2j * np.pi * frequency * 80e-12)
    return (1 + gamma) / 2


def pair(differential, phase_deg, amplitude_db):
    """Gate voltages whose difference is given, with the stated balance of p against n."""
    ratio = -(10 ** (amplitude_db / 20)) * np.exp(1j * np.radians(phase_deg))
    v_n = differential / (ratio - 1)
    return ratio * v_n, v_n


def ripple_pair(rejection_db, v_signal, frequency, common=0.02):
    """Gate voltages for 1 V of ripple, from the rejection and the signal's gain."""
    differential = SIGNAL_GAIN * 10 ** (-rejection_db / 20) * np.exp(1j * np.pi * frequency / 3e9) * np.ones_like(v_signal)
    v_common = common * np.exp(1j * 0.3) * np.ones_like(frequency)
    return v_common + differential / 2, v_common - differential / 2


def package_tables(s11_db, phase_deg, amplitude_db, bounce, rejection_db, frequency=FREQUENCY):
    v_board = pin_voltage(s11_db, frequency)
    v_vss = 0.1 * v_board * np.exp(1j * 0.5)
    v_p, v_n = pair(SIGNAL_GAIN * v_board, phase_deg, amplitude_db)
    ripple_vss = bounce * np.exp(1j * np.pi * frequency / 4e9)
    ripple_p, ripple_n = ripple_pair(rejection_db, v_board, frequency)
    return {
        "package_rf.txt": {"frequency": frequency, "v(rfin)": v_board, "v(xdut.gp)": v_p + v_vss, "v(xdut.gn)": v_n + v_vss, "v(vss_die)": v_vss},
        "package_ripple.txt": {"frequency": frequency, "v(vdd)": np.ones_like(frequency) + 0j, "v(xdut.gp)": ripple_p + ripple_vss,
                               "v(xdut.gn)": ripple_n + ripple_vss, "v(vss_die)": ripple_vss},
    }


def supply_tables(rejection_db, frequency=FREQUENCY):
    v_pin = 0.45 + 0.05j * frequency / 1e9
    v_p, v_n = pair(SIGNAL_GAIN * v_pin, 2.0, 0.2)
    ripple_p, ripple_n = ripple_pair(rejection_db, v_pin, frequency)
    return {
        "supply_rf.txt": {"frequency": frequency, "v(rfin)": v_pin, "v(xdut.gp)": v_p, "v(xdut.gn)": v_n},
        "supply_ripple.txt": {"frequency": frequency, "v(vdd)": np.ones_like(frequency) + 0j, "v(xdut.gp)": ripple_p, "v(xdut.gn)": ripple_n},
    }


def good_package():
    return package_tables(ramp(-20, -12), ramp(1, 3), ramp(0.9, 0.3), ramp(0.05, 0.08), ramp(30, 22))


def good_supply():
    return supply_tables(ramp(35, 27))


def write_table(path, columns):
    """One table in wrdata form: a complex vector is two columns of one name."""
    header, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            data += [values.real, values.imag]
        else:
            header.append(name)
            data.append(values)
    lines = [" ".join(f"{name:<18s}" for name in header)]
    lines += [" ".join(f"{value: .9e}" for value in row) for row in np.column_stack(data)]
    path.write_text("\n".join(lines) + "\n")


def write_tables(folder, tables):
    folder.mkdir(parents=True, exist_ok=True)
    for name, columns in tables.items():
        write_table(folder / name, columns)


def main():
    tables = {**good_package(), **good_supply()}
    write_tables(HERE / "good", tables)
    print(f"wrote {len(tables)} tables under {HERE / 'good'}")


if __name__ == "__main__":
    main()
