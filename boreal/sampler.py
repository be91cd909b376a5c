"""Sampler aperture at a corner, from the sampler timing testbench."""

import re
import subprocess
from pathlib import Path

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
    """Run the bisection at the corner of `header` and return the aperture (s)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sampler_timing.sp"
    deck.write_text(deck_text(header, netlist))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "sampler_timing.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} (exit {done.returncode})")
    return parse_aperture(log)
