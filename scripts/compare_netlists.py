#!/usr/bin/env python3
"""Netlist comparison"""
import re
import sys


def instances(path):
    text = open(path).read().replace("\n+", " ")
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        cut = next(i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
        found[words[0]] = dict(nodes=words[1:cut], model=words[cut], params=" ".join(words[cut + 1:]))
    return found


before, after = instances(sys.argv[1]), instances(sys.argv[2])
print(f"instances: {len(before)} before, {len(after)} after")
problems = []
if set(before) != set(after):
    problems.append(f"names differ: {sorted(set(before) ^ set(after))}")

# Match nodes pin by pin, letting xschem's own net names stand for any one net
forward, backward = {}, {}
for name in sorted(set(before) & set(after)):
    b, a = before[name], after[name]
    if (b["model"], b["params"]) != (a["model"], a["params"]):
        problems.append(f"{name}: model or parameters differ")
    if len(b["nodes"]) != len(a["nodes"]):
        problems.append(f"{name}: pin count differs")
    for pin, (old, new) in enumerate(zip(b["nodes"], a["nodes"])):
        if not re.fullmatch(r"net\d+", new) and new != old:
            problems.append(f"{name} pin {pin}: {old} became {new}")
        if forward.setdefault(new, old) != old or backward.setdefault(old, new) != new:
            problems.append(f"{name} pin {pin}: {old} and {new} do not map one to one")

renamed = {new: old for new, old in forward.items() if new != old}
print(f"renamed nets: {len(renamed)}", " ".join(f"{new}={old}" for new, old in sorted(renamed.items())))
print("\n".join(problems) or "netlists match")
sys.exit(1 if problems else 0)
