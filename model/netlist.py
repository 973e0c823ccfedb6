"""Instances of a cell in the netlist that signoff hands a bench"""

import re
from pathlib import Path


class NetlistError(ValueError):
    pass


def logical_lines(path, seen=None):
    """Lines of a SPICE file with its includes read in place and continuations joined."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
            continue
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", raw, re.IGNORECASE)
        if match:
            included = Path(match.group(1))
            if not included.is_absolute():
                included = path.parent / included
            lines.extend(logical_lines(included, seen))
            continue
        lines.append(raw.strip())
    return lines


def subcircuit(path, name):
    """Ports and instance lines of one subcircuit."""
    body = None
    for line in logical_lines(path):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports, body = fields[2:], []
        elif body is not None and keyword == ".ends":
            return ports, body
        elif body is not None and not line.startswith("*"):
            body.append(line)
    raise NetlistError(f"{path}: no subcircuit {name}")
