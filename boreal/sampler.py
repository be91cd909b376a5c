"""Sampler aperture at a corner, from the sampler timing testbench."""

import re
from pathlib import Path

from boreal.clockpath import run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sampler_timing.sp"
FIGURES = {name: re.compile(rf"^{name} = (\S+)\s*$", re.M) for name in ("aperture_ps", "aperture_window_ps")}
SEARCH_PS = 200

# The aperture run skips the testbench's 6 ns supply current run, which held
# 18 % of the deck's time steps at tt and which the aperture does not use. The
# aperture came out the same to 0.001 ps at tt, ss_hot and ss_cold.
CURRENT_ON, CURRENT_OFF = "current=1", "current=0"
FRONT_END = ".include ../cells/rx_afe.sp"


def testbench_lines(deck):
    """Lines of a sampler testbench, its front end included by full path."""
    lines = Path(deck).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{deck} has no title line")
    found = [k for k, line in enumerate(lines) if line.strip() == FRONT_END]
    if len(found) != 1:
        raise ValueError(f"{deck} has {len(found)} lines '{FRONT_END}', expected one")
    lines[found[0]] = f".include {ROOT / 'cells' / 'rx_afe.sp'}"
    return lines


def with_corner(lines, header, netlist):
    """Deck text with the corner's models and cells included under the title."""
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def deck_text(header, netlist):
    """The timing testbench at the corner of header, without its current run."""
    lines = testbench_lines(DECK)

    # Switch the current run off
    found = [k for k, line in enumerate(lines) if line.startswith(".param ") and CURRENT_ON in line.split()]
    if len(found) != 1:
        raise ValueError(f"{DECK} has {len(found)} .param lines that set {CURRENT_ON}, expected one")
    lines[found[0]] = " ".join(CURRENT_OFF if word == CURRENT_ON else word for word in lines[found[0]].split())
    return with_corner(lines, header, netlist)


def parse_figure(log, name):
    """One figure of the printout, in ps."""
    found = FIGURES[name].findall(log)
    if len(found) != 1:
        raise ValueError(f"expected one {name} line, found {len(found)}")
    value = float(found[0])
    if not -SEARCH_PS < value < SEARCH_PS:
        raise ValueError(f"{name} {value} lies outside the search window")
    return value


def parse_aperture(log):
    """Aperture in seconds from the testbench's printout."""
    return parse_figure(log, "aperture_ps") * 1e-12


def parse_window(log):
    """Aperture window in seconds, the 10 to 90 % width of the sampling function."""
    value = parse_figure(log, "aperture_window_ps")
    if not value > 0:
        raise ValueError(f"aperture window {value} ps is not positive")
    return value * 1e-12


def aperture(header, netlist, folder):
    """Run the search at the corner of `header` and return the aperture (s), its window (s) and CPU seconds."""
    folder = Path(folder)
    log, cpu = run_deck(deck_text(header, netlist), "sampler_timing", folder)
    return parse_aperture(log), parse_window(log), cpu
