"""Noise figure over temperature"""

import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/balun_noise_temperature.toml"
LIMITS = "signoff/balun.limits.toml"
TEMPERATURES = (-40, 0, 27, 60, 85)
RECORD = ROOT / "doc" / "runs" / "noise_temperature.txt"
PLOT = ROOT / "doc" / "plots" / "noise_temperature.png"
OUT = ROOT / "build" / "noise_temperature"


class RunError(RuntimeError):
    pass


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def process_sets(config_path):
    """Corners of the sweep configuration, in file order."""
    corners = tomllib.loads(Path(config_path).read_text()).get("corner", [])
    if not corners:
        raise RunError(f"{config_path} has no corners")
    return corners


def noise_limit(limits_path):
    """The locked noise figure row's maximum, in dB."""
    for row in tomllib.loads(Path(limits_path).read_text()).get("spec", []):
        if row["name"] == "noise_figure":
            return float(row["max"])
    raise RunError(f"{limits_path} has no noise_figure row")


def command(corner, out):
    return ["signoff", "sim", CONFIG, "noise", "-j", "2", "--corner", corner,
            "--at", "temp=" + ",".join(str(temp) for temp in TEMPERATURES), "--out", str(shown(out))]


def printed_figure(post_log, name):
    """One figure that measure.post printed as name = number."""
    if not post_log.is_file():
        raise RunError(f"{shown(post_log)} is missing")
    found = re.findall(rf"^{name} = (\S+)$", post_log.read_text(), re.M)
    if len(found) != 1:
        raise RunError(f"{shown(post_log)} has {len(found)} lines for {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise RunError(f"{shown(post_log)}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{shown(post_log)}: {name} is not finite")
    return value


def corner_figures(out, corner):
    """Noise figure and source temperature of every temperature of one corner's runs."""
    figures = {}
    for temp in TEMPERATURES:
        post_log = out / "spec" / "noise" / f"{corner}_temp_{float(temp)}" / "post.log"
        figures[temp] = (printed_figure(post_log, "nf_db"), printed_figure(post_log, "source_temp_k"))
    return figures


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return f"commit {head.stdout.strip()}" + (" with local changes" if changed else "")


def describe(corner):
    rc = f", R and C {corner['res']}" if "res" in corner else ""
    return f"{corner['process']}{rc}, {corner['vdd']:g} V"


def table(corners, results, limit):
    """Noise figure in dB, one line a process and supply set, one column a temperature."""
    width = max(len(describe(corner)) for corner in corners)
    lines = [f"{'Set':<{width}}  " + "  ".join(f"{temp:>6} C" for temp in TEMPERATURES) + "  worst"]
    for corner in corners:
        figures = results.get(corner["name"])
        if figures is None:
            cells = ["  failed" for _ in TEMPERATURES]
            worst = "failed"
        else:
            cells = [f"{figures[temp][0]:8.2f}" for temp in TEMPERATURES]
            worst_temp = max(TEMPERATURES, key=lambda temp: figures[temp][0])
            value = figures[worst_temp][0]
            worst = f"{value:.2f} dB at {worst_temp} C" + (f", above {limit:g} dB" if value > limit else "")
        lines.append(f"{describe(corner):<{width}}  " + "  ".join(cells) + f"  {worst}")
    return lines


def plot(corners, results, limit, run, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in corners:
        figures = results[corner["name"]]
        axes.plot(TEMPERATURES, [figures[temp][0] for temp in TEMPERATURES], marker="o", markersize=4,
                  label=describe(corner))
    axes.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"limit, {limit:g} dB")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Noise figure at 1 GHz (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    fig.text(0.01, 0.01, run, fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main():
    corners = process_sets(ROOT / CONFIG)
    limit = noise_limit(ROOT / LIMITS)
    run = f"make noise-temperature on {commit()}"
    record = [
        "# Noise figure at 1 GHz over temperature, written by make noise-temperature (scripts/noise_temperature.py)",
        f"# Run: {run}, balun_core extracted (capacitance only) as in sign-off, every other leaf from its schematic",
        "# Each run is the command below with its output as printed; the table is read from each run's post.log",
    ]
    results, failures = {}, []

    # Run each process and supply set over the temperatures
    for corner in corners:
        name = corner["name"]
        out = OUT / name
        args = command(name, out)
        print(f"== noise at {name} ({describe(corner)}), {len(TEMPERATURES)} temperatures", flush=True)
        done = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
        record.append("== " + " ".join(args))
        record.extend(line for line in (done.stdout + done.stderr).splitlines())
        record.append(f"exit {done.returncode}")
        if done.returncode != 0:
            failures.append(f"{name}: signoff sim exited {done.returncode}")
            print(f"   failed, exit {done.returncode}", flush=True)
            continue
        try:
            results[name] = corner_figures(out, name)
        except RunError as error:
            failures.append(f"{name}: {error}")
            record.append(f"error: {error}")
            print(f"   failed: {error}", flush=True)
            continue
        print("   " + ", ".join(f"{temp} C {results[name][temp][0]:.2f} dB" for temp in TEMPERATURES), flush=True)

    # Write the table and the record
    record.append("")
    record.append(f"# Noise figure in dB at 1 GHz against the noise_figure row's {limit:g} dB ({LIMITS})")
    record.extend(table(corners, results, limit))
    record.append(f"# {len(failures)} of {len(corners)} runs failed")
    record.extend(f"# failed: {failure}" for failure in failures)
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(record) + "\n")
    print(f"wrote {shown(RECORD)}")

    if failures:
        print(f"{len(failures)} runs failed, so {shown(PLOT)} was not written", file=sys.stderr)
        return 1
    plot(corners, results, limit, run, PLOT)
    print(f"wrote {shown(PLOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
