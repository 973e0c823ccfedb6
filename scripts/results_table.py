"""Write the README's results from sign-off reports.

    python3 scripts/results_table.py "RUN" CONFIG REPORT [CONFIG REPORT ...]

RUN says which run made the reports, for instance "make check in a clean clone on
2026-12-24". Each CONFIG is a sign-off configuration and REPORT the report.json that
`signoff run CONFIG` wrote. The table goes between the results markers of README.md,
and doc/results.rst gets one reStructuredText substitution per row, |row_NAME|, which
the design review uses for its results. Nothing here is typed by hand: the rows, their
limits and texts come from the configurations and the reports.
"""

import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results: written by scripts/results_table.py, do not edit -->"
END = "<!-- end of results -->"
STATUS = {"pass": "met", "fail": "missed"}


def load_config(path):
    """Rows and drawn cells of a configuration, with its included files."""
    config = tomllib.loads(path.read_text())
    rows, cells = {}, []
    if "include" in config:
        included, _ = load_config(ROOT / config["include"])
        rows.update(included)
    for row in config.get("spec", []):
        rows[row["name"]] = row
    library = config.get("library", {})
    entries = {cell["name"]: cell for cell in config.get("cell", [])}
    for name in library.get("cells", []):
        entry = entries.get(name, {})
        if entry.get("layout") or library.get("layout"):
            cells.append((name, entry.get("parasitics", library.get("parasitics", ""))))
    return rows, cells


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}".strip())
    text = ", ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    return text


def pending_reasons():
    reasons = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            reasons[key] = reason.strip()
    return reasons


def table(run, pairs):
    pending = pending_reasons()
    lines, substitutions = [], []
    for config_path, report_path in pairs:
        rows, cells = load_config(config_path)
        report = json.loads(report_path.read_text())
        spec = report["checks"].get("spec")
        if spec is None:
            raise SystemExit(f"{report_path} has no spec check")
        kinds = {"c": "capacitance only", "rc": "resistance and capacitance"}
        views = ", ".join(f"{name} drawn and extracted, {kinds.get(kind, 'devices only')}" for name, kind in cells)
        lines.append(f"### {report['name']}")
        lines.append("")
        lines.append(f"From `signoff run {config_path.relative_to(ROOT)}`, {run}. Verdict: "
                     f"{report['verdict']}. Views: {views or 'schematics only'}; every other leaf is simulated "
                     "from its schematic.")
        lines.append("")
        lines.append("| Row | Limit | Result | Status |")
        lines.append("|---|---|---|---|")
        items = [item for item in spec["items"] if item["name"] in rows]
        if not items:
            raise SystemExit(f"{report_path} has no rows in its spec check")
        # Stretch rows gate nothing, and signoff reports them among the notes
        for note in spec.get("notes", []):
            if note.startswith("stretch row "):
                name, _, rest = note[len("stretch row "):].partition(", ")
                verdict, _, text = rest.partition(": ")
                status = "pass" if verdict == "met" else "fail"
                items.append({"name": name, "status": status, "text": text})
        for item in items:
            if item["name"] not in rows:
                raise SystemExit(f"{report_path}: row {item['name']} is in no configuration")
            row = rows[item["name"]]
            status = STATUS.get(item["status"], item["status"])
            key = f"{report['name']}:spec:{item['name']}"
            if key in pending:
                status += ", pending"
            about = row.get("about") or f"stretch goal on `{row['figure']}`"
            cells = [f"`{item['name']}`: {about}", limit(row), item["text"], status]
            lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
            text = item["text"].replace("|", "\\|")
            substitutions.append(f".. |row_{item['name']}| replace:: {status}: {text} "
                                 f"(``signoff run {config_path.relative_to(ROOT)}``)")
        lines.append("")
        sizes = {name: value for name, value in report.get("figures", {}).items()
                 if name.endswith(("area_um2", "width_um", "height_um"))}
        if sizes:
            lines.append("Layout figures: " + ", ".join(f"`{name}` = {value:.1f}" for name, value in sorted(sizes.items())) + ".")
            lines.append("")
    return "\n".join(lines), "\n".join(substitutions) + "\n"


def main(argv):
    if len(argv) < 4 or len(argv) % 2:
        raise SystemExit(__doc__)
    run = argv[1]
    pairs = [(ROOT / argv[i], Path(argv[i + 1])) for i in range(2, len(argv), 2)]
    text, substitutions = table(run, pairs)
    readme = ROOT / "README.md"
    old = readme.read_text()
    if BEGIN not in old or END not in old:
        raise SystemExit("README.md has no results markers")
    head, rest = old.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(f"{head}{BEGIN}\n\n{text}\n{END}{tail}")
    (ROOT / "doc" / "results.rst").write_text(
        "..  Written by scripts/results_table.py from the sign-off reports, do not edit.\n\n" + substitutions)


if __name__ == "__main__":
    main(sys.argv)
