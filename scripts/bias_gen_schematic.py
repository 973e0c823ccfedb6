#!/usr/bin/env python3
"""Bias generator schematic"""

# Types out cells/bias_gen.sch and cells/bias_gen.sym from the device table below.
# Edit the table here and run the script again; never edit the two outputs.
import sys
import textwrap
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"

PORTS = ["PD", "VBCS", "VBCG", "VBB", "VBF", "VBM", "VBN", "VBT", "VLO", "VDD", "VSS"]
P = {}  # tunables
P.update(dict(RB_L=26.5, RCS_W=1.41, RCS_L=8.9, RR_W=5.73, RR_L=2.584, RA_W=5.73, RA_L=11.122, MPQ_W=1020, MPQ_L=1.5, MPQ_NF=26, MPL_W=4080, MPL_NF=104,
              MK_W=240, MK_L=0.15, MK_NF=48, MC1_NF=1, MC2_W=4.17, MC2_NF=1, MR1_NF=4, MR2_NF=16, RBB_L=16.16, RFT_L=24.3, RFS_L=43.0, RF_L=99.5,
              SU_L=10, MN2_W=40, MN2_NF=8, MLF_W=120, MLF_NF=12, MLS_W=18))
for a in sys.argv[1:]:
    k, v = a.split("=")
    P[k] = float(v) if "." in v else int(v)

devs = []
def mos(kind, name, d, g, s, b, W, L, nf, note, model=None):
    devs.append(dict(kind=kind, name=name, pins=dict(D=d, G=g, S=s, B=b), W=W, L=L, nf=nf,
                     model=model or ("nfet_01v8" if kind == "n" else "pfet_01v8"), note=note))
def res(name, p, m, W, L, note):
    devs.append(dict(kind="r", name=name, pins=dict(P=p, M=m, B="VSS"), W=W, L=L, note=note))
def cap(name, c0, c1, W, L, note):
    devs.append(dict(kind="c", name=name, pins=dict(c0=c0, c1=c1), W=W, L=L, note=note))

LV = "pfet_01v8_lvt"
# PD inverters
mos("p", "MPD1P", "PDB", "PD", "VDD", "VDD", 1, 0.15, 1, "PD inverter, drives PMOS switches")
mos("n", "MPD1N", "PDB", "PD", "VSS", "VSS", 0.5, 0.15, 1, "PD inverter")
mos("p", "MPD2P", "PDX", "PDB", "VDD", "VDD", 2, 0.15, 1, "restores PD polarity for the NMOS clamps")
mos("n", "MPD2N", "PDX", "PDB", "VSS", "VSS", 1, 0.15, 1, "second inverter")
# core
mos("p", "MP1", "VBP", "VBP", "VDD", "VDD", 40, 1, 8, "core mirror, 10 uA. LVT and W/L 40, because the replica nodes need a VDSAT near 0.15 V at ff_hot on 1.62 V", LV)
mos("p", "MP2", "VN", "VBP", "VDD", "VDD", 40, 1, 8, "core mirror, 10 uA", LV)
mos("n", "MN1", "VN", "VN", "VSS", "VSS", 10, 1, 2, "unit device, gm/Id near 17 at 10 uA")
mos("n", "MN2", "VBP", "VN", "NRB", "VSS", P["MN2_W"], 1, P["MN2_NF"], "four units, sets ln(4) n Vt across RB")
res("RB", "NRB", "VSS", 1.41, P["RB_L"], "6.4 kohm sets the 10 uA core current, same width as the replica resistors")
# start-up
mos("p", "MS1", "ST", "PDX", "VDD", "VDD", 0.42, P["SU_L"], 1, "weak pull-up, about 1 uA, off in PD. L=10 because the L=20 bin fails model checks at ss")
mos("n", "MS2", "ST", "VN", "VSS", "VSS", 10, 1, 2, "copy of MN1, sinks 10 uA and holds ST low once the core runs")
mos("n", "MS3", "VBP", "ST", "VSS", "VSS", 2, 0.5, 1, "pulls VBP down while the core carries no current")
mos("n", "MS4", "ST", "PDX", "VSS", "VSS", 0.42, 0.15, 1, "holds the start-up off in PD")
# PD clamps
mos("p", "MX1", "VBP", "PDB", "VDD", "VDD", 2, 0.15, 1, "PD pull-up of the PMOS gate line")
for i, n in enumerate(["VN", "VBCSR", "VBCS", "VBCG", "VBB", "VBN", "VBT", "VBF", "VBM", "NCG"]):
    mos("n", f"MX{i+2}", n, "PDX", "VSS", "VSS", 1, 0.15, 1, f"PD pull-down of {n}")
# CG bias loop: beta multiplier on a CG finger, its sources lifted to the level of IN
mos("p", "MP10", "VBQ", "VBQ", "VDD", "VDD", P["MPL_W"], P["MPQ_L"], P["MPL_NF"], "loop mirror, the current of the four MR1 fingers at half the core mirror's density for a low VDSAT. L 1.5 keeps the gate area small, in fingers of about 40 um", LV)
mos("p", "MP4", "NCG", "VBQ", "VDD", "VDD", P["MPL_W"], P["MPQ_L"], P["MPL_NF"], "loop mirror into the replica's diode, copy of MP10", LV)
mos("n", "MK1", "NCG", "NCG", "NCD1", "VSS", P["MK_W"], P["MK_L"], P["MK_NF"], "cascode, holds the replica's VDS at its VGS less this device's", "nfet_01v8_lvt")
mos("n", "MR1", "NCD1", "NCG", "NCA", "VSS", 5 * P["MR1_NF"], 0.18, P["MR1_NF"], "CG replica, four fingers of the CG device at its current density, source at the level of IN. One finger's offset spread S11 at ss_hot by 0.27 dB rms")
mos("n", "MK2", "VBQ", "NCG", "NCD2", "VSS", P["MK_W"], P["MK_L"], P["MK_NF"], "cascode, copy of MK1, so MR2 sees the VDS of MR1 less I RR", "nfet_01v8_lvt")
mos("n", "MR2", "NCD2", "NCG", "NCB", "VSS", 5 * P["MR2_NF"], 0.18, P["MR2_NF"], "CG fingers at a quarter of the density, in common centroid with MR1")
res("RR", "NCB", "NCA", P["RR_W"], P["RR_L"], "sets gm + gmb of the four MR1 fingers, and so of the CG device, at a constant over this resistor")
res("RA", "NCA", "VSS", P["RA_W"], P["RA_L"], "carries both branches, lifts the replica's sources to IN")
cap("CCG", "NCG", "VSS", 20, 20, "decoupling of the loop node")
res("RG", "NCG", "VBCG", 0.35, P["RF_L"], "filter, 100 kohm into the 3 pF of cg_gate, keeps the loop's noise off the CG gate")
# CG loop start-up
mos("p", "MS5", "ST2", "PDX", "VDD", "VDD", 0.42, P["SU_L"], 1, "weak pull-up, as MS1")
mos("n", "MS6", "ST2", "NCG", "VSS", "VSS", 0.42, 1, 1, "holds ST2 low once the loop runs")
mos("n", "MS7", "VBQ", "ST2", "VSS", "VSS", 2, 0.5, 1, "pulls VBQ down while the loop carries no current")
mos("n", "MS8", "ST2", "PDX", "VSS", "VSS", 0.42, 0.15, 1, "holds the start-up off in PD")
mos("p", "MX12", "VBQ", "PDB", "VDD", "VDD", 2, 0.15, 1, "PD pull-up of the loop's PMOS gate line")
# VBCS: sink reference with a CG replica stacked on it
mos("p", "MP3", "VBCSR", "VBQ", "VDD", "VDD", P["MPQ_W"], P["MPQ_L"], P["MPQ_NF"], "loop mirror, one CG finger's current, a quarter of MP10", LV)
mos("n", "MC1", "VBCSR", "NCG", "XIN", "VSS", 5 * P["MC1_NF"], 0.18, P["MC1_NF"], "CG replica, one finger, holds XIN at the level of IN")
mos("n", "MC2", "XIN", "VBCSR", "NCS", "VSS", P["MC2_W"], 0.18, P["MC2_NF"], "CG sink reference 1/24, its VDS copied from IN")
res("RCS", "NCS", "VSS", P["RCS_W"], P["RCS_L"], "24 x the sink's 95 ohm")
res("RF", "VBCSR", "VBCS", 0.35, P["RF_L"], "filter, 100 kohm")
cap("CF1", "VBCS", "VSS", 30, 30, "filter, 3.6 pF with CF2, tau 0.36 us, so the CG current settles in about 2 us")
cap("CF2", "VBCS", "VSS", 30, 30, "filter")
# VBB
mos("p", "MP5", "VBB", "VBP", "VDD", "VDD", 400, 1, 80, "10 x core, 0.1 mA", LV)
mos("n", "MB1", "VBB", "VBB", "NBB", "VSS", 3.75, 0.15, 1, "balun replica 1/20")
res("RBB", "NBB", "VSS", 1.41, P["RBB_L"], "4.0 kohm, 20 x RS")
cap("CBB", "VBB", "VSS", 30, 30, "decoupling, holds the Rbb end at AC ground")
# VBN
mos("p", "MP6", "VBN", "VBP", "VDD", "VDD", 400, 1, 80, "10 x core, 0.1 mA", LV)
mos("n", "MN3", "VBN", "VBN", "VSS", "VSS", 4.3, 0.5, 1, "follower sink reference, 1/20 of each sink")
cap("CBN", "VBN", "VSS", 20, 20, "decoupling")
# VBT
mos("p", "MP7", "VBT", "VBP", "VDD", "VDD", 400, 1, 80, "10 x core, 0.1 mA", LV)
mos("n", "MN4", "VBT", "VBT", "VSS", "VSS", 18, 0.5, 2, "mixer tail reference 1/12, 9 um fingers as the tail")
cap("CBT", "VBT", "VSS", 20, 20, "decoupling")
# VBF, follower gates
mos("p", "MP8", "VBF", "VBP", "VDD", "VDD", 200, 1, 40, "5 x core, 0.05 mA", LV)
mos("n", "MF1", "VBF", "VBF", "NFS", "NFS", 3, 0.15, 1, "follower replica 1/40, body tied to source", "nfet_01v8_lvt")
res("RFS", "NFS", "VSS", 1.41, P["RFS_L"], "10 kohm, stands in for the follower sink at 0.5 V of VDS")
cap("CBF", "VBF", "VSS", 30, 30, "decoupling, common point of the follower Rreb pair")
# VBM, mixer pair gates
mos("p", "MP9", "VBM", "VBP", "VDD", "VDD", 200, 1, 40, "5 x core, 0.05 mA", LV)
mos("n", "MF2", "VBM", "VBM", "NFT", "VSS", 2.5, 0.15, 1, "pair device replica 1/12", "nfet_01v8_lvt")
res("RFT", "NFT", "VSS", 1.41, P["RFT_L"], "5.8 kohm, 12 x the degeneration resistor, over the tail at 0.2 V of VDS, which leaves the pair its VDSAT at 0.64 V on the drains")
cap("CBM", "VBM", "VSS", 30, 30, "decoupling, common point of the pair Rreb pair")
# VLO, quad gates at the LO zero crossing
mos("p", "MP11", "VLO", "VBP", "VDD", "VDD", 300, 1, 60, "7.5 x core, 75 uA, 3/4 of what one quad finger carries at the zero crossing (tail / 12), which sets VLO a little low and keeps the quad saturated at ff_hot", LV)
mos("n", "MLQ", "VLO", "VLO", "NLO", "NLO", 7.5, 0.2, 1, "quad replica, one 7.5 um finger of a quad device at its L of 0.2 um, LVT in deep n-well with its body on its source", "nfet_01v8_lvt")
mos("n", "MLS", "NLO", "VBT", "VSS", "VSS", P["MLS_W"], 0.5, 2, "sink, copy of the tail reference, carries the replica and the follower", "nfet_01v8")
mos("n", "MLF", "VDD", "VBM", "NLO", "NLO", P["MLF_W"], 0.15, P["MLF_NF"], "pair-gate follower, LVT in deep n-well, puts NLO one body-free VGS under the pair gates, so MIXP and MIXN sit the pair's body effect above its saturation edge", "nfet_01v8_lvt")
mos("n", "MX13", "VLO", "PDX", "VSS", "VSS", 1, 0.15, 1, "PD pull-down of VLO")
mos("n", "MX14", "NLO", "PDX", "VSS", "VSS", 1, 0.15, 1, "PD pull-down of the replica's well")
cap("CLO", "VLO", "VSS", 20, 20, "decoupling, common point of the quad's rebias resistors")

# Schematic grid
# Each group starts at the device named here and runs to the next one in the table.
GROUPS = {"MPD1P": "PD inverters", "MP1": "Beta multiplier and start-up", "MX1": "PD clamps",
          "MP10": "CG bias loop and start-up", "MP3": "VBCS", "MP5": "VBB", "MP6": "VBN", "MP7": "VBT",
          "MP8": "VBF", "MP9": "VBM", "MP11": "VLO"}
TOP = dict(n="D", p="S", r="P", c="c0")
BOTTOM = dict(n="S", p="D", r="M", c="c1")
PITCH, GAP, TRACK = 440, 160, 20

# The start-up bench probes these three by name (xbias.vbp), so they keep a label on their bus.
# Other internal nets take the names xschem gives them.
BIAS_LINES = ("VBP", "VBQ", "NCG", "NLO")

MOSP = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""

# Stack devices into branches
# A device hangs below the branch whose bottom pin is on its top net, else it starts a branch:
# PMOS on row 0, NMOS and resistors on row 1, capacitors on the group's bottom row.
groups = []
for d in devs:
    if d["name"] in GROUPS:
        groups.append(dict(title=GROUPS[d["name"]], columns=[]))
    columns = groups[-1]["columns"]
    above = [c for c in columns if c[-1]["pins"][BOTTOM[c[-1]["kind"]]] == d["pins"][TOP[d["kind"]]]]
    if above:
        d["row"] = above[0][-1]["row"] + 1
        above[0].append(d)
    else:
        d["row"] = dict(p=0, n=1, r=1, c=None)[d["kind"]]
        columns.append([d])

# Place branches left to right
x = 0
for g in groups:
    g["depth"] = 1 + max(d["row"] or 0 for c in g["columns"] for d in c)
    g["left"] = x - 220
    for c in g["columns"]:
        for d in c:
            d["x"] = x
            d["row"] = g["depth"] - 1 if d["row"] is None else d["row"]
        x += PITCH
    g["right"] = x - PITCH + 40
    x += GAP

# Every row turns its gate stub at its own x, so that a riser never ends on another row's stub.
def riser(d):
    return d["x"] - 60 - 20 * d["row"]

# Collect the pins that join each net
# Ports are labelled in every group that uses them, internal nets run as wires across groups.
nets = {}
def tap(group, net, x, how, row):
    if net not in ("VDD", "VSS"):
        nets.setdefault((group if net in PORTS else "shared", net), []).append((x, how, row))

for i, g in enumerate(groups):
    for c in g["columns"]:
        for k, d in enumerate(c):
            if k == 0:
                tap(i, d["pins"][TOP[d["kind"]]], d["x"], "top", d["row"])
            tap(i, d["pins"][BOTTOM[d["kind"]]], d["x"], "chain" if k + 1 < len(c) else "bottom", d["row"])
            if d["kind"] in "np":
                tap(i, d["pins"]["G"], riser(d), "gate", d["row"])

# Give each net a track in the channel below its chain, or below its lowest bottom pin
tracks = {}
for key, taps in nets.items():
    if len(taps) == 1 and key[0] == "shared":
        continue
    chains = {row for x, how, row in taps if how == "chain"}
    channel = chains.pop() if chains else max([0] + [row for x, how, row in taps if how == "bottom"])
    assert not chains and all(channel < row for x, how, row in taps if how == "top"), key
    labelled = key[0] != "shared" or key[1] in BIAS_LINES
    xs = sorted({x for x, how, row in taps} | ({min(x for x, how, row in taps) - 50} if labelled else set()))
    tracks[key] = dict(channel=channel, xs=xs, labelled=labelled)

# Stack tracks that overlap onto separate levels
levels = {}
for key, t in sorted(tracks.items(), key=lambda item: item[1]["xs"][0]):
    ends = levels.setdefault(t["channel"], [])
    t["level"] = next((n for n, end in enumerate(ends) if end + 40 < t["xs"][0]), len(ends))
    ends[t["level"]:t["level"] + 1] = [t["xs"][-1]]

# Space the rows to fit the tracks
row_y = [0]
for r in range(max(g["depth"] for g in groups)):
    row_y.append(row_y[r] + 60 + max(140, TRACK * (len(levels.get(r, [])) + 1)))

def track_y(key):
    return row_y[tracks[key]["channel"]] + 30 + TRACK * (tracks[key]["level"] + 1)

out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
       "T {Bias generator} -400 -460 0 0 0.5 0.5 {}",
       "T {Typed out by scripts/bias_gen_schematic.py; edit the script, not this file} -400 -400 0 0 0.25 0.25 {}"]
for i, p in enumerate(PORTS):
    out.append(f"C {{devices/iopin.sym}} -400 {i*40 - 300} 0 0 {{name=p{i+1} lab={p}}}")
def wire(x1, y1, x2, y2, net):
    out.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
def run(xs, y, net):
    for x1, x2 in zip(xs, xs[1:]):
        wire(x1, y, x2, y, net)
labels = 0
def label(x, y, net):
    global labels
    labels += 1
    out.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{labels} lab={net}}}")

# Draw devices, their notes and the wires of each branch
for i, g in enumerate(groups):
    top, bottom = row_y[0] - 80, row_y[g["depth"]] - 30
    rails = {"VDD": [g["left"]], "VSS": [g["left"]]}
    out.append(f"T {{{g['title']}}} {g['left']} {top - 80} 0 0 0.4 0.4 {{}}")
    for c in g["columns"]:
        body = bottom
        for k, d in reversed(list(enumerate(c))):
            x, y = d["x"], row_y[d["row"]]
            pins = d["pins"]
            if d["kind"] in "np":
                out.append(f"C {{sky130_fd_pr/{d['model']}.sym}} {x - 20} {y} 0 0 {{name={d['name']}\nW={d['W']}\nL={d['L']}\nnf={d['nf']}\nmult=1\n{MOSP}\nmodel={d['model']}\nspiceprefix=X\n}}")
            elif d["kind"] == "r":
                out.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={d['name']} W={d['W']} L={d['L']} model=res_high_po spiceprefix=X mult=1}}")
            else:
                out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={d['name']} model=cap_mim_m3_1 W={d['W']} L={d['L']} MF=1 spiceprefix=X}}")
            note = textwrap.fill(d["note"], 36)
            out.append(f"T {{{note}}} {x + 130} {y - 30} 0 0 0.2 0.2 {{}}")

            # Join the branch and drop it onto the rails
            upper, lower = pins[TOP[d["kind"]]], pins[BOTTOM[d["kind"]]]
            if k + 1 < len(c):
                wire(x, y + 30, x, row_y[d["row"] + 1] - 30, lower)
            elif lower == "VSS":
                wire(x, y + 30, x, bottom, "VSS")
                rails["VSS"].append(x)
            if upper == "VDD":
                wire(x, y - 30, x, top, "VDD")
                rails["VDD"].append(x)

            # Tie gates and bodies
            if d["kind"] in "np":
                wire(x - 40, y, riser(d), y, pins["G"])
                if pins["B"] == pins["S"]:
                    source = y + 30 if d["kind"] == "n" else y - 30
                    for x1, y1, x2, y2 in [(x, y, x + 20, y), (x + 20, y, x + 20, source), (x + 20, source, x, source)]:
                        wire(x1, y1, x2, y2, pins["B"])
                else:
                    wire(x, y, x + 20, y, "VSS")
                    wire(x + 20, y, x + 20, body, "VSS")
                    if body == bottom:
                        rails["VSS"].append(x + 20)
                    body = y
            elif d["kind"] == "r":
                wire(x - 20, y, riser(d), y, "VSS")
                wire(riser(d), y, riser(d), bottom, "VSS")
                rails["VSS"].append(riser(d))

    # Draw the rails
    for net, y in (("VDD", top), ("VSS", bottom)):
        run(sorted(set(rails[net] + [g["right"]])), y, net)
        label(g["left"], y, net)

# Draw the tracks and the risers onto them
for key, t in tracks.items():
    net, y = key[1], track_y(key)
    run(t["xs"], y, net)
    if t["labelled"]:
        label(t["xs"][0], y, net)
    for x, how, row in nets[key]:
        if how == "gate":
            wire(x, row_y[row], x, y, net)
        elif how == "top":
            wire(x, row_y[row] - 30, x, y, net)
        elif how == "bottom":
            wire(x, row_y[row] + 30, x, y, net)
(CELLS / "bias_gen.sch").open("w").write("\n".join(out) + "\n")

sym = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {type=subcircuit', 'format="@name @pinlist @symname"',
       'template="name=x1"', '}', 'V {}', 'S {}', 'E {}']
n = len(PORTS)
h = 20 * (n + 1)
sym += [f"L 4 -80 -{h} 80 -{h} {{}}", f"L 4 80 -{h} 80 {h} {{}}", f"L 4 80 {h} -80 {h} {{}}", f"L 4 -80 {h} -80 -{h} {{}}"]
for i, p in enumerate(PORTS):
    yy = -h + 20 + 40 * i
    if p in ("PD",):
        sym += [f"B 5 -102.5 {yy-2.5} -97.5 {yy+2.5} {{name={p} dir=inout}}", f"L 4 -100 {yy} -80 {yy} {{}}",
                f"T {{{p}}} -75 {yy-5} 0 0 0.2 0.2 {{}}"]
    else:
        dirn = "inout"
        sym += [f"B 5 97.5 {yy-2.5} 102.5 {yy+2.5} {{name={p} dir={dirn}}}", f"L 4 80 {yy} 100 {yy} {{}}",
                f"T {{{p}}} 75 {yy-5} 0 1 0.2 0.2 {{}}"]
sym += [f"T {{@symname}} -70 {h+5} 0 0 0.25 0.25 {{}}", f"T {{@name}} -70 {-h-25} 0 0 0.25 0.25 {{}}"]
(CELLS / "bias_gen.sym").open("w").write("\n".join(sym) + "\n")
print(len(devs), "devices,", sum(line.startswith("N ") for line in out), "wires,", labels, "labels")
