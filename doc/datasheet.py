"""Write the results tables and plots of the README and the datasheet from sign-off runs.

    python3 doc/datasheet.py "RUN" CONFIG FOLDER [CONFIG FOLDER ...]

RUN says which run made the folders, for instance "make check in a clean clone on
2026-12-24". Each CONFIG is a sign-off configuration and FOLDER the folder that
`signoff run CONFIG` filled (build/signoff/NAME), with its report.json, spec/values.csv
and the tables of every bench run. The README's results go between its results
markers, doc/results.rst gets one reStructuredText substitution per row, |row_NAME|,
and one per package figure, |package_NAME|, which the design review uses,
doc/datasheet.md gets its results table, the package figures of the first
configuration at each corner and the area table of the leaves, the plots go to doc/plots/ and the input's Touchstone files, one per corner of the
first configuration, to doc/touchstone/. Nothing here is typed by hand: the rows, their
limits and texts come from the configurations, the reports and the tables, and the
area estimates from the leaf netlists in build/netlist/.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import area, post, rf, tables, touchstone  # noqa: E402
from measure.tables import TableError, column, read_table  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
TOUCHSTONE = ROOT / "doc" / "touchstone"
DATASHEET_BEGIN = "<!-- datasheet results: written by doc/datasheet.py, do not edit -->"
DATASHEET_END = "<!-- end of datasheet results -->"
PACKAGE_BEGIN = "<!-- package figures: written by doc/datasheet.py, do not edit -->"
PACKAGE_END = "<!-- end of package figures -->"
TRIM_BEGIN = "<!-- trim: written by doc/datasheet.py, do not edit -->"
TRIM_END = "<!-- end of trim -->"
REGISTER_BEGIN = "<!-- register: written by doc/datasheet.py, do not edit -->"
REGISTER_END = "<!-- end of register -->"
AREA_BEGIN = "<!-- area: written by doc/datasheet.py, do not edit -->"
AREA_END = "<!-- end of area -->"
NETLISTS = ROOT / "build" / "netlist"
TOP = ROOT / "cells" / "receiver_top.spice"

# Named groups of devices whose gate area the datasheet gives under the area table: (leaf, devices, what they are)
GATE_GROUPS = [("bias_gen", ("XMP3", "XMP4", "XMP10"), "the CG bias loop's mirror")]

SOURCES = {"configured": "extraction", "layout": "extraction", "schematic": "schematic"}
# Benches whose figures come from the register's RTL or its routed block rather than the analog netlists
BENCH_SOURCES = {
    "logic": "RTL simulation",
    "reset": "RTL simulation",
    "flow": "routed block",
    "trim_write": "extraction, RTL in Icarus",
}
MODEL_FIGURES = [
    ("model_phase_2g_deg", "transistor_phase_2g_deg", "Phase error at 2 GHz", "deg"),
    ("model_amplitude_2g_db", "transistor_amplitude_2g_db", "Amplitude error at 2 GHz", "dB"),
    ("model_balance_cc_ff", "transistor_balance_cc_ff", "Cc that balances the phase at 2.4 GHz", "fF"),
    ("model_nf_db", "transistor_nf_db", "Noise figure at 1 GHz", "dB"),
]
PACKAGE_FIGURES = [
    ("vss_bounce", "vss_bounce_worst_ghz", "Die VSS bounce per volt of board ripple", "V/V", "{:.3f}"),
    ("board_rejection_db", "board_rejection_worst_ghz", "Rejection of board ripple", "dB", "{:.1f}"),
]
NOISE_TERMS = [
    ("cg_device", "CG device"),
    ("rl", "RL"),
    ("sink", "CG sink and its resistor"),
    ("balun_device", "balun device"),
    ("rd", "RD"),
    ("rs", "RS"),
    ("followers", "followers and their sinks"),
    ("rbb", "Rbb"),
    ("rreb", "rebias resistors"),
]
BEGIN = "<!-- results: written by doc/datasheet.py, do not edit -->"
END = "<!-- end of results -->"
STATUS = {"pass": "met", "fail": "missed"}


def load_config(path):
    """Rows, drawn cells and corners of a configuration, with its included files."""
    config = tomllib.loads(path.read_text())
    rows, cells, corners = {}, [], []
    if "include" in config:
        included, _, corners = load_config(ROOT / config["include"])
        rows.update(included)
    corners = corners + list(config.get("corner", []))
    for row in config.get("spec", []):
        rows[row["name"]] = row
    library = config.get("library", {})
    entries = {cell["name"]: cell for cell in config.get("cell", [])}
    for name in library.get("cells", []):
        entry = entries.get(name, {})
        if entry.get("layout") or library.get("layout"):
            cells.append((name, entry.get("parasitics", library.get("parasitics", ""))))
    return rows, cells, corners


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}".strip())
    if not parts:
        return "no limit"
    text = ", ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    return text


def corner_names(corners):
    return [corner["name"] for corner in corners]


def pending_reasons(path=ROOT / "signoff" / "pending"):
    reasons = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            reasons[key] = reason.strip()
    return reasons


def status_text(item, row, key, pending):
    """Met or missed, with pending and out of reach as the report and the configuration say."""
    status = STATUS.get(item["status"], item["status"])
    if key in pending or "pending" in item:
        status += ", pending"
    if row.get("out_of_reach"):
        status += ", out of reach (" + ", ".join(f"`{record}`" for record in row["out_of_reach"]) + ")"
    return status


def table(run, pairs, pending_path=ROOT / "signoff" / "pending"):
    pending = pending_reasons(pending_path)
    lines, substitutions = [], []
    for config_path, folder in pairs:
        rows, cells, _ = load_config(config_path)
        report_path = folder / "report.json"
        report = json.loads(report_path.read_text())
        spec = report["checks"].get("spec")
        if spec is None:
            raise SystemExit(f"{report_path} has no spec check")
        kinds = {"c": "capacitance only", "rc": "resistance and capacitance"}
        views = ", ".join(f"{name} drawn and extracted, {kinds.get(kind, 'devices only')}" for name, kind in cells)
        lines.append(f"### {report['name']}")
        lines.append("")
        library = tomllib.loads(config_path.read_text()).get("library", {}).get("cells", [])
        register = (", and `trim_reg` from a synthesis of its RTL on the kit's cells" if "trim_reg" in library else "")
        lines.append(f"From `signoff run {config_path.relative_to(ROOT)}`, {run}. Verdict: "
                     f"{report['verdict']}. Views: {views or 'schematics only'}; every other analog leaf is simulated "
                     f"from its schematic{register}.")
        lines.append("")
        lines.append("| Row | Limit | Result | Status |")
        lines.append("|---|---|---|---|")
        # Take signoff's own check of the corners out of the rows, and refuse it unless it passed
        corner_checks = [item for item in spec["items"] if item["name"] == "corners" and "corners" not in rows]
        for item in corner_checks:
            if item.get("status") != "pass":
                raise SystemExit(f"{report_path}: the corner check did not pass: {item.get('text', '')}")
        spec_items = [item for item in spec["items"] if item not in corner_checks]

        # Refuse items of no configured row; a ROW/schematic item stays in the report alone
        strays = [item["name"] for item in spec_items if item["name"].split("/")[0] not in rows]
        if strays:
            raise SystemExit(f"{report_path}: rows {', '.join(strays)} are in no configuration")
        items = [item for item in spec_items if item["name"] in rows]
        if not items:
            raise SystemExit(f"{report_path} has no rows in its spec check")
        # Stretch rows gate nothing, and signoff reports them among the notes
        for note in spec.get("notes", []):
            if note.startswith("stretch row "):
                name, _, rest = note[len("stretch row "):].partition(", ")
                verdict, _, text = rest.partition(": ")
                status = "pass" if verdict == "met" else "fail"
                items.append({"name": name, "status": status, "text": text})

        # Refuse a configured row that the report leaves out
        reported = [item["name"] for item in items]
        unreported = [name for name in rows if name not in reported]
        if unreported:
            raise SystemExit(f"{report_path}: rows {', '.join(unreported)} of the configuration are not in the report")
        for item in items:
            if item["name"] not in rows:
                raise SystemExit(f"{report_path}: row {item['name']} is in no configuration")
            row = rows[item["name"]]
            key = f"{report['name']}:spec:{item['name']}"
            status = status_text(item, row, key, pending)
            about = row.get("about") or f"stretch goal on `{row['figure']}`"
            cells = [f"`{item['name']}`: {about}", limit(row), item["text"], status]
            lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
            text = item["text"].replace("|", "\\|")
            substitutions.append(f".. |row_{item['name']}| replace:: {status}: {text} "
                                 f"(``signoff run {config_path.relative_to(ROOT)}``)")
        lines.append("")

        # Planted faults, for the design review
        for item in report["checks"].get("faults", {}).get("items", []):
            text = item["text"].replace("|", "\\|")
            if item["status"] != "pass":
                text = f"not caught: {text}"
            substitutions.append(f".. |fault_{item['name']}| replace:: {text} "
                                 f"(``signoff run {config_path.relative_to(ROOT)}``)")
        sizes = {name: value for name, value in report.get("figures", {}).items()
                 if name.endswith(("area_um2", "width_um", "height_um"))}
        if sizes:
            lines.append("Layout figures: " + ", ".join(f"`{name}` = {value:.1f}" for name, value in sorted(sizes.items())) + ".")
            lines.append("")
    return "\n".join(lines), "\n".join(substitutions) + "\n"


def values(folder):
    """Each row's figures as (where, value, unit, source) from spec/values.csv."""
    path = folder / "spec" / "values.csv"
    found = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            source = SOURCES.get(entry["netlist"])
            if source is None:
                raise SystemExit(f"{path}: unknown netlist {entry['netlist']}")
            found.setdefault(entry["row"], []).append((entry["where"], float(entry["value"]), entry["unit"], source))
    if not found:
        raise SystemExit(f"{path} holds no figures")
    return found


def printed(path):
    """Figures that a bench printed as name = number."""
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M)}


def printed_figures(path, names):
    """Figures that a bench printed, refused if one of names is missing or not finite."""
    figures = printed(path)
    for name in names:
        if name not in figures:
            raise SystemExit(f"{path} has no {name}")
        if not np.isfinite(figures[name]):
            raise SystemExit(f"{path}: {name} is {figures[name]}")
    return figures


def number(value):
    return f"{value:.4g}"


def datasheet_table(run, pairs):
    lines = []
    for config_path, folder in pairs:
        rows, _, corners = load_config(config_path)
        names = corner_names(corners)
        figures = values(folder)
        report = json.loads((folder / "report.json").read_text())
        lines.append(f"### {report['name']}")
        lines.append("")
        lines.append(f"From `signoff run {config_path.relative_to(ROOT)}`, {run}.")
        lines.append("")
        lines.append("| Row | Limit | Min | Typ | Max | Unit | Source |")
        lines.append("|---|---|---|---|---|---|---|")
        for name, row in rows.items():
            if name not in figures:
                raise SystemExit(f"{folder / 'spec' / 'values.csv'} has no figure for row {name}")
            entries = figures[name]
            corner_values = [value for where, value, _, _ in entries if "sample" not in where]
            sample_values = [value for where, value, _, _ in entries if "sample" in where]
            typical = [value for where, value, _, _ in entries if where.split()[0] == "tt"]
            chosen = sample_values or corner_values
            typ = number(typical[0]) if len(typical) == 1 and not sample_values else ""
            source = BENCH_SOURCES.get(row.get("figure", "").split(".")[0], entries[0][3])
            if name == "model_agreement":
                source = "model and " + source
            label = f"`{name}`" + (f", {len(sample_values)} mismatch samples" if sample_values else "")
            lines.append(f"| {label} | {limit(row)} | {number(min(chosen))} | {typ} | {number(max(chosen))} | {entries[0][2]} | {source} |")
        sizes = {key: value for key, value in report.get("figures", {}).items() if key.endswith("area_um2")}
        for key, value in sorted(sizes.items()):
            lines.append(f"| `{key}`, drawn core area | reported | | {value:.1f} | | um2 | layout |")
        lines.append("")

        # Model against the transistors, corner by corner
        model_folder = folder / "spec" / "model"
        if model_folder.is_dir():
            logs = {corner: printed(model_folder / corner / "command.log") for corner in names}
            lines.append("The model bench at each corner, with the model's figure first and the transistors' second:")
            lines.append("")
            lines.append("| Figure | Unit | " + " | ".join(names) + " |")
            lines.append("|---|---|" + "---|" * len(names))
            for model_name, transistor_name, text, unit in MODEL_FIGURES:
                cells = [f"{number(logs[corner][model_name])} / {number(logs[corner][transistor_name])}" for corner in names]
                lines.append(f"| {text} | {unit} | " + " | ".join(cells) + " |")
            lines.append("")
            lines.append("The model's noise budget at 1 GHz, each term's share of the noise factor against a 290 K source:")
            lines.append("")
            lines.append("| Term | " + " | ".join(names) + " |")
            lines.append("|---|" + "---|" * len(names))
            for key, text in NOISE_TERMS:
                lines.append(f"| {text} | " + " | ".join(f"{logs[corner]['noise_share_' + key]:.3f}" for corner in names) + " |")
            lines.append("")
    return "\n".join(lines)


def relative(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path


def package_logs(config_path, folder):
    """Corner names and the package bench's printed figures at each, refused if one is missing."""
    _, _, corners = load_config(config_path)
    names = corner_names(corners)
    if not names:
        raise SystemExit(f"{config_path} has no corners")
    keys = [name for value_name, frequency_name, *_ in PACKAGE_FIGURES for name in (value_name, frequency_name)]
    logs = {corner: printed_figures(folder / "spec" / "package" / corner / "post.log", keys) for corner in names}
    return names, logs


def package_figures(run, config_path, folder):
    """Figures of the package bench that no row judges, at every corner of the run."""
    names, logs = package_logs(config_path, folder)
    lines = [
        f"From `signoff run {relative(config_path)}`, {run}. "
        "Each figure is the worst from 0.4 to 2.4 GHz, with the frequency where it fell.",
        "",
        "| Figure | Unit | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    for value_name, frequency_name, text, unit, style in PACKAGE_FIGURES:
        cells = [f"{style.format(logs[corner][value_name])} at {logs[corner][frequency_name]:g} GHz" for corner in names]
        lines.append(f"| {text} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def package_substitutions(config_path, folder):
    """One substitution per package figure, |package_NAME|, its range over the corners, for the design review."""
    names, logs = package_logs(config_path, folder)
    substitutions = []
    for value_name, _, text, unit, style in PACKAGE_FIGURES:
        values = [logs[corner][value_name] for corner in names]
        low, high = names[int(np.argmin(values))], names[int(np.argmax(values))]
        substitutions.append(f".. |package_{value_name}| replace:: {style.format(min(values))} {unit} at {low} to "
                             f"{style.format(max(values))} {unit} at {high} over {len(names)} corners "
                             f"(``signoff run {relative(config_path)}``, package bench)")
    return "\n".join(substitutions) + "\n"


def drawn_areas(pairs):
    """Area of every drawn leaf as (um2, figure, configuration), from the figure CELL.area_um2 of a report."""
    drawn, figures = set(), {}
    for config_path, folder in pairs:
        _, cells, _ = load_config(config_path)
        drawn.update(name for name, _ in cells)
        report = json.loads((folder / "report.json").read_text())
        for key, value in report.get("figures", {}).items():
            if key.endswith(".area_um2"):
                figures[key.removesuffix(".area_um2")] = (float(value), key, relative(config_path))
    missing = sorted(drawn - set(figures))
    if missing:
        raise SystemExit(f"no area figure for the drawn cells {', '.join(missing)} in the reports")
    return {name: figures[name] for name in sorted(drawn)}


def register_area(folder):
    """The trim register's die area from the flow bench of a run, for the area table."""
    figures = printed_figures(folder / "spec" / "flow" / "tt" / "command.log", ["die_area_um2"])
    return {"trim_reg": (1, figures["die_area_um2"], "`die_area_um2` of the `flow` bench")}


def area_section(run, pairs, netlists=NETLISTS, top=TOP, groups=GATE_GROUPS, placed=None):
    """Leaf areas, drawn where a report gives them and estimated from the netlists elsewhere."""
    drawn = drawn_areas(pairs)
    try:
        text, _ = area.table(netlists, top, {name: (value, f"`{key}`") for name, (value, key, _) in drawn.items()},
                             placed)
        notes = []
        for name, devices, what in groups:
            leaf = area.read_leaf(Path(netlists) / f"{name}.spice", name)
            gate = area.gates(leaf, devices)
            notes.append(f"Of `{name}`'s other devices, {what} ({', '.join(devices)}) holds {gate:,.0f} um2 of gate, "
                         "its channels' W x L without their diffusions.")
    except area.AreaError as error:
        raise SystemExit(f"no area table: {error}") from None
    sources = "".join(f" The drawn area of `{name}` is the figure `{key}` of `signoff run {config}`, {run}."
                      for name, (_, key, config) in drawn.items())
    lines = [
        area.RULE,
        "",
        f"The estimates are taken from the leaf netlists in `{relative(netlists)}/`, which `make netlist` writes from the schematics.{sources} "
        "The total adds every instance of the top level and leaves out the wiring between the leaves, the pads and the pad ring."
        + (" The trim register's area is its die from the stock flow, of the same run." if placed else ""),
        "",
        text,
    ]
    if notes:
        lines += ["", " ".join(notes)]
    return "\n".join(lines) + "\n"


# Trim register figures of one run: (bench, printed name, text, unit, format)
REGISTER_FIGURES = [
    ("logic", "logic_failures", "Mismatches against the reference model, 3,006 seeded frames", "", "{:.0f}"),
    ("reset", "reset_unknown_outputs", "Output bits at X or Z in and after reset", "", "{:.0f}"),
    ("reset", "reset_wrong_outputs", "Output bits at a wrong level in and after reset", "", "{:.0f}"),
    ("flow", "setup_slack_ns", "Setup slack, ss, 1.60 V, -40 C", "ns", "{:.2f}"),
    ("flow", "hold_slack_slow_ns", "Hold slack, ss, 1.60 V, -40 C", "ns", "{:.2f}"),
    ("flow", "setup_slack_fast_ns", "Setup slack, ff, 1.95 V, -40 C", "ns", "{:.2f}"),
    ("flow", "hold_slack_ns", "Hold slack, ff, 1.95 V, -40 C", "ns", "{:.2f}"),
    ("flow", "route_drc_violations", "Routing DRC violations", "", "{:.0f}"),
    ("flow", "antenna_violations", "Antenna violations", "", "{:.0f}"),
    ("flow", "cell_area_um2", "Cell area, fill and taps left out", "um2", "{:,.0f}"),
    ("flow", "die_area_um2", "Die area", "um2", "{:,.0f}"),
]
# Figures of the whole circuit at each corner: (bench, log, printed name, text, unit, format)
REGISTER_CORNER_FIGURES = [
    ("power", "post.log", "pd_register_ua", "Register's supply current with PD asserted", "uA", "{:.3f}"),
    ("power", "post.log", "pd_current_ua", "Supply current of the IP with PD asserted", "uA", "{:.3f}"),
    ("trim_write", "command.log", "phase_before_deg", "Phase error at 2 GHz before the write, transient", "deg", "{:.2f}"),
    ("trim_write", "command.log", "code_after", "Code on the bank's pins after the write", "", "{:.0f}"),
    ("trim_write", "command.log", "phase_after_deg", "Phase error at 2 GHz after the write, transient", "deg", "{:.2f}"),
    ("trim_write", "command.log", "ac_written_deg", "Phase error at 2 GHz with the written code held, AC", "deg", "{:.2f}"),
    ("trim_write", "command.log", "write_error_deg", "Transient after the write against AC", "deg", "{:.3f}"),
    ("trim_write", "command.log", "step_ratio", "Step across the write over the step in AC", "", "{:.3f}"),
    ("trim_write", "command.log", "readback_code", "Code read back on SDO", "", "{:.0f}"),
]


def register_section(run, config_path, folder, corner_figures=REGISTER_CORNER_FIGURES):
    """The register's logic, reset and flow figures, and its part in the whole circuit at every corner."""
    _, _, corners = load_config(config_path)
    names = corner_names(corners)
    logs = {}
    for bench, key, *_ in REGISTER_FIGURES:
        logs.setdefault(bench, []).append(key)
    figures = {bench: printed_figures(folder / "spec" / bench / "tt" / "command.log", keys) for bench, keys in logs.items()}
    lines = [
        f"From the `logic`, `reset`, `flow` and whole-circuit benches of `signoff run {relative(config_path)}`, {run}. "
        "The logic benches simulate the RTL, and the flow times the routed block at its own Liberty corners.",
        "",
        "| Figure | Unit | Value |",
        "|---|---|---|",
    ]
    for bench, key, text, unit, style in REGISTER_FIGURES:
        lines.append(f"| {text} | {unit} | {style.format(figures[bench][key])} |")
    lines += ["", "| Figure | Unit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for bench, log, key, text, unit, style in corner_figures:
        cells = [style.format(printed_figures(folder / "spec" / bench / corner / log, [key])[key]) for corner in names]
        lines.append(f"| {text} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# Trim bench figures at each corner: (printed name, text, unit, format)
TRIM_FIGURES = [
    ("code", "Code kept by the search", "", "{:.0f}"),
    ("model_code", "Code predicted by the model", "", "{:.0f}"),
    ("bank_code_ff", "Cc at the kept code, 27 C", "fF", "{:.1f}"),
    ("untrimmed_phase_error_test_deg", "Phase error in the package at 27 C, reset code", "deg", "{:.2f}"),
    ("phase_error_test_deg", "Phase error in the package at 27 C, kept code", "deg", "{:.2f}"),
    ("untrimmed_phase_error_deg", "Phase error in the package at the corner's temperature, reset code", "deg", "{:.2f}"),
    ("phase_error_deg", "Phase error in the package at the corner's temperature, kept code", "deg", "{:.2f}"),
    ("bare_phase_error_deg", "Phase error on the bare die at the corner's temperature, kept code", "deg", "{:.2f}"),
    ("spare_codes", "Codes spare at the nearer end", "", "{:.0f}"),
]


def trim_logs(folder, runs):
    """The trim bench's printed figures for each named run, refused if a figure is missing."""
    keys = [key for key, *_ in TRIM_FIGURES]
    return {name: printed_figures(folder / "spec" / "trim" / name / "command.log", keys) for name in runs}


def trim_section(run, config_path, folder):
    """The trim at every corner and its spread over the mismatch samples at tt."""
    _, _, corners = load_config(config_path)
    names = corner_names(corners)
    logs = trim_logs(folder, names)
    lines = [
        f"From the `trim` bench of `signoff run {relative(config_path)}`, {run}. "
        "Each phase error is the worst from 0.4 to 2.4 GHz, read at the pair gates against the die's VSS.",
        "",
        "| Figure | Unit | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    for key, text, unit, style in TRIM_FIGURES:
        lines.append(f"| {text} | {unit} | " + " | ".join(style.format(logs[corner][key]) for corner in names) + " |")

    # Spread over the mismatch samples
    samples = sorted((path.name for path in (folder / "spec" / "trim").glob("tt_sample_*")),
                     key=lambda name: int(name.rsplit("_", 1)[1]))
    if not samples:
        raise SystemExit(f"{folder / 'spec' / 'trim'} holds no mismatch samples")
    sampled = trim_logs(folder, samples)
    codes = [sampled[name]["code"] for name in samples]
    test = [sampled[name]["phase_error_test_deg"] for name in samples]
    drift = [sampled[name]["untrimmed_phase_error_test_deg"] for name in samples]
    misses = sum(sampled[name]["code"] != sampled[name]["model_code"] for name in samples)
    lines += [
        "",
        f"Over {len(samples)} fixed-seed mismatch samples at tt, each trimmed on its own, the kept code runs from "
        f"{min(codes):.0f} to {max(codes):.0f}, the phase error in the package at 27 C from {min(drift):.2f} to "
        f"{max(drift):.2f} deg at the reset code and from {min(test):.2f} to {max(test):.2f} deg at the kept code, "
        f"and the model's code differs from the kept one in {misses} of them.",
    ]
    return "\n".join(lines) + "\n"


def plot_trim(folder, names):
    fig, axes = figure(3.4)
    for index, (corner, path) in enumerate(corner_tables(folder, "trim", names, "trim_band.txt").items()):
        table = read_table(path)
        frequency = column(table, "frequency", path).real
        colour = f"C{index}"
        axes.plot(frequency / 1e9, column(table, "untrimmed_deg", path).real, color=colour, linestyle="--", label=f"{corner}, reset code")
        axes.plot(frequency / 1e9, column(table, "trimmed_deg", path).real, color=colour, label=f"{corner}, trimmed")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Phase error in the package (deg)")
    axes.legend(fontsize=6, ncol=2)
    save(fig, "trim.png")


def corner_tables(folder, bench, names, table_name, suffix=""):
    tables = {}
    for corner in names:
        path = folder / "spec" / bench / f"{corner}{suffix}" / table_name
        tables[corner] = path
    missing = [str(path) for path in tables.values() if not path.exists()]
    if missing:
        raise SystemExit(f"missing tables: {', '.join(missing)}")
    return tables


def figure(height=3.0):
    fig, axes = plt.subplots(figsize=(5.5, height), dpi=100)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(PLOTS / name)
    plt.close(fig)
    print(f"wrote doc/plots/{name}")


def plot_s11(folder, names, rows):
    fig, axes = figure()
    for corner, path in corner_tables(folder, "sparam", names, "sparam.txt").items():
        table = read_table(path)
        frequency, v_pin = tables.band_only(tables.increasing(table, "frequency"), column(table, "v(rfin)"))
        axes.plot(frequency / 1e9, rf.s11_db(v_pin), label=corner)
    axes.axhline(rows["s11"]["max"], color="black", linestyle="--", linewidth=1)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(fontsize=8)
    save(fig, "s11.png")


def plot_balance(folder, names, rows):
    fig, (phase_axes, amplitude_axes) = plt.subplots(2, 1, figsize=(5.5, 4.8), dpi=100, sharex=True)
    for corner, path in corner_tables(folder, "ac", names, "ac.txt").items():
        table = read_table(path)
        frequency, v_p, v_n = tables.band_only(tables.increasing(table, "frequency"), column(table, "v(xdut.gp)"), column(table, "v(xdut.gn)"))
        phase_axes.plot(frequency / 1e9, rf.phase_error_deg(v_p, v_n), label=corner)
        amplitude_axes.plot(frequency / 1e9, rf.amplitude_error_db(v_p, v_n), label=corner)
    bounds = ((phase_axes, rows["phase_balance"]["max"], "Phase error (deg)"), (amplitude_axes, rows["amplitude_balance"]["max"], "Amplitude error (dB)"))
    for axes, bound, label in bounds:
        axes.axhline(bound, color="black", linestyle="--", linewidth=1)
        axes.axhline(-bound, color="black", linestyle="--", linewidth=1)
        axes.set_ylabel(label)
        axes.grid(True, alpha=0.3)
    amplitude_axes.set_xlabel("Frequency (GHz)")
    phase_axes.legend(fontsize=8, ncol=3)
    save(fig, "balance.png")


def plot_cc_sweep(folder, view):
    run = folder / "spec" / "model" / "tt"
    model = read_table(run / "model_cc_sweep.txt")
    transistors = read_table(run / "transistor_cc_sweep.txt")
    drawn = printed(run / "command.log")["cc_drawn_ff"]
    fig, axes = figure()
    axes.plot(column(model, "cc_ff"), column(model, "model_phase_deg"), label="model")
    axes.plot(column(transistors, "cc_ff"), column(transistors, "transistor_phase_deg"), "o", markersize=4, label=f"transistors, {view} core")
    axes.axvline(drawn, color="black", linestyle=":", linewidth=1, label=f"drawn, {drawn:.0f} fF")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("Cc (fF)")
    axes.set_ylabel("Phase error at 2.4 GHz (deg)")
    axes.legend(fontsize=8)
    save(fig, "cc_sweep.png")


def plot_compression(folder, names, rows):
    fig, axes = figure(3.4)
    for index, (corner, path) in enumerate(corner_tables(folder, "p1db", names, "", "_vdd_1.62").items()):
        powers, gains, mixer_gains = post.compression_curves(path)
        colour = f"C{index}"
        axes.plot(powers, np.array(gains) - gains[0], color=colour, label=f"{corner}, gates")
        axes.plot(powers, np.array(mixer_gains) - mixer_gains[0], color=colour, linestyle="--", label=f"{corner}, pair current")
    axes.axhline(-1, color="black", linestyle=":", linewidth=1)
    axes.axvline(rows["p1db"]["min"], color="black", linestyle=":", linewidth=1)
    axes.set_xlabel("Available input power (dBm), 1 GHz, 1.62 V")
    axes.set_ylabel("Gain change (dB)")
    axes.legend(fontsize=6, ncol=2)
    save(fig, "compression.png")


def plots(config_path, folder):
    rows, cells, corners = load_config(config_path)
    names = corner_names(corners)
    plot_s11(folder, names, rows)
    plot_balance(folder, names, rows)
    plot_cc_sweep(folder, "extracted" if "balun_core" in dict(cells) else "schematic")
    plot_compression(folder, names, rows)
    plot_trim(folder, names)


def touchstone_files(run, config_path, folder, target=TOUCHSTONE):
    """The input's reflection at every corner, from the sparam tables of the run."""
    _, _, corners = load_config(config_path)
    stem = tomllib.loads(config_path.read_text()).get("name", config_path.stem)
    tables = corner_tables(folder, "sparam", corner_names(corners), "sparam.txt")
    written = []
    for corner in corners:
        table_path = tables[corner["name"]].resolve()
        label = table_path.relative_to(ROOT) if table_path.is_relative_to(ROOT) else table_path
        try:
            path = touchstone.write(target / f"{stem}_{corner['name']}.s1p", table_path, run, corner,
                                    source="doc/datasheet.py (measure/touchstone.py)", label=label)
        except (tables.BenchError, TableError) as error:
            raise SystemExit(f"no Touchstone file for {corner['name']}: {error}") from None
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
        written.append(path)
    return written


def replace_between(path, begin, end, text):
    old = path.read_text()
    if begin not in old or end not in old:
        raise SystemExit(f"{path.relative_to(ROOT)} has no results markers")
    head, rest = old.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(f"{head}{begin}\n\n{text}\n{end}{tail}")


def main(argv):
    if len(argv) < 4 or len(argv) % 2:
        raise SystemExit(__doc__)
    run = argv[1]
    pairs = [(ROOT / argv[i], Path(argv[i + 1])) for i in range(2, len(argv), 2)]
    text, substitutions = table(run, pairs)
    replace_between(ROOT / "README.md", BEGIN, END, text)
    (ROOT / "doc" / "results.rst").write_text(
        "..  Written by doc/datasheet.py from the sign-off reports, do not edit.\n\n" + substitutions
        + package_substitutions(*pairs[0]))
    print("wrote the README's results and doc/results.rst")
    replace_between(ROOT / "doc" / "datasheet.md", DATASHEET_BEGIN, DATASHEET_END, datasheet_table(run, pairs))
    print("wrote the results of doc/datasheet.md")
    replace_between(ROOT / "doc" / "datasheet.md", PACKAGE_BEGIN, PACKAGE_END, package_figures(run, *pairs[0]))
    print("wrote the package figures of doc/datasheet.md")
    replace_between(ROOT / "doc" / "datasheet.md", TRIM_BEGIN, TRIM_END, trim_section(run, *pairs[0]))
    print("wrote the trim table of doc/datasheet.md")
    replace_between(ROOT / "doc" / "datasheet.md", REGISTER_BEGIN, REGISTER_END, register_section(run, *pairs[0]))
    print("wrote the register's figures of doc/datasheet.md")
    replace_between(ROOT / "doc" / "datasheet.md", AREA_BEGIN, AREA_END,
                    area_section(run, pairs, placed=register_area(pairs[0][1])))
    print("wrote the area table of doc/datasheet.md")

    # Plots and the input's Touchstone files from the run of the whole circuit
    config_path, folder = pairs[0]
    plots(config_path, folder)
    touchstone_files(run, config_path, folder)


if __name__ == "__main__":
    main(sys.argv)
