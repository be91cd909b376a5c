"""Saturation headroom of tails and mirrors."""

import re

import numpy as np

# Tails and mirrors of the clock path: (figure, instance, cell, gate, drain, rail)
# The drain and rail are read from the transistor's own terminals in the
# netlist, so an extracted cell whose devices are renumbered, split or drawn
# source-first is still found.
CLOCK_POINTS = (
    [("pi_mirror", "xpd", "pi", "nb", f"u{k}", "vss") for k in range(8)]
    + [("pi_edge_mirror", "xpe", "pi", "nb", f"u{k}", "vss") for k in range(8)]
    + [("c2mos_tail", "xcd", "c2mos", "bn", "tail", "vss"),
       ("c2mos_supply", "xcd", "c2mos", "vc", "c", "vdd")]
)

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
VALUE = re.compile(r"^\s*(vdsat_\d+)\s*=\s*(\S+)", re.M)


def subckt_lines(netlist, cell):
    """Lines of one .subckt in a netlist text, continuations joined."""
    joined = re.sub(r"\n\+", " ", netlist)
    inside, lines = False, []
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line)
    raise ValueError(f"no subckt {cell} in the netlist")


def find_devices(netlist, cell, gate, drain, rail):
    """Names and models of the transistors of cell with this gate between drain and rail."""
    found = []
    for line in subckt_lines(netlist, cell):
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        model = words[5]
        if not MOS.fullmatch(model):
            continue
        d, g, s = (word.lower() for word in words[1:4])
        if g == gate.lower() and {d, s} == {drain.lower(), rail.lower()}:
            found.append((words[0].lower(), model.lower()))
    if not found:
        raise ValueError(f"no transistor in {cell} with gate {gate} between {drain} and {rail}")
    return found


def plan(netlist, points=CLOCK_POINTS):
    """Every point with its drain-source expression and the device paths whose vdsat it needs."""
    entries = []
    for figure, instance, cell, gate, drain, rail in points:
        devices = find_devices(netlist, cell, gate, drain, rail)
        node = f"v({instance}.{drain})"
        vds = node if rail == "vss" else f"v({rail}) - {node}"
        paths = [f"@m.{instance}.{name}.m{model}[vdsat]" for name, model in devices]
        entries.append({"figure": figure, "vds": vds, "paths": paths})
    return entries


def op_lines(entries):
    """Control lines that print every device's vdsat at the operating point."""
    lines = ["op"]
    k = 0
    for entry in entries:
        for path in entry["paths"]:
            lines.append(f"let vdsat_{k} = {path}")
            lines.append(f"print vdsat_{k}")
            k += 1
    return "\n".join(lines)


def read_vdsat(log, entries):
    """The vdsat values that op_lines printed, one list for each entry (V)."""
    values = {name: float(text) for name, text in VALUE.findall(log)}
    out, k = [], 0
    for entry in entries:
        row = []
        for path in entry["paths"]:
            name = f"vdsat_{k}"
            if name not in values:
                raise ValueError(f"the run printed no vdsat for {path}")
            row.append(values[name])
            k += 1
        out.append(row)
    return out


def sat_margin(vds, vdsat):
    """Smallest Vds less |Vdsat| (V): below zero the device has left saturation."""
    vds = np.asarray(vds, dtype=float)
    if vds.size == 0 or not np.all(np.isfinite(vds)):
        raise ValueError("the drain-source waveform is empty or not finite")
    vdsat = np.atleast_1d(np.asarray(vdsat, dtype=float))
    if vdsat.size == 0 or not np.all(np.isfinite(vdsat)):
        raise ValueError("vdsat is missing or not finite")
    return float(vds.min() - np.abs(vdsat).max())


def margins(t, waves, entries, vdsat, windows):
    """Worst margin (V) of each figure over the samples inside windows, a list of (start, end) in s."""
    t = np.asarray(t, dtype=float)
    keep = np.zeros(t.shape, dtype=bool)
    for start, end in windows:
        keep |= (t >= start) & (t <= end)
    if not keep.any():
        raise ValueError("no samples inside the measuring windows")
    worst = {}
    for k, entry in enumerate(entries):
        margin = sat_margin(np.asarray(waves[f"hr{k}"])[keep], vdsat[k])
        worst[entry["figure"]] = min(margin, worst.get(entry["figure"], np.inf))
    return worst
