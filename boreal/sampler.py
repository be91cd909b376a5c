"""Sampler aperture at a corner, from the sampler timing testbench."""

import re
from pathlib import Path

from boreal.clockpath import run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sampler_timing.sp"
FIGURE = re.compile(r"^aperture_ps = (\S+)\s*$", re.M)


def deck_text(header, netlist):
    """The timing testbench with the corner's models and cells included."""
    lines = DECK.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{DECK} has no title line")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def parse_aperture(log):
    """Aperture in seconds from the testbench's printout."""
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise ValueError(f"expected one aperture_ps line, found {len(found)}")
    value = float(found[0])
    if not -200 < value < 200:
        raise ValueError(f"aperture {value} ps lies outside the search window")
    return value * 1e-12


def aperture(header, netlist, folder):
    """Run the bisection at the corner of `header` and return the aperture (s) and CPU seconds."""
    folder = Path(folder)
    log, cpu = run_deck(deck_text(header, netlist), "sampler_timing", folder)
    return parse_aperture(log), cpu
