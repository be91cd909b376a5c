"""Sampler offset over mismatch samples, from the sampler offset testbench."""

import math
import re
from pathlib import Path

from boreal import sampler
from boreal.clockpath import run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sampler_offset.sp"
FRONT_END = sampler.FRONT_END
SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.M | re.I)
SEED = re.compile(r"^(\.option\b.*?\bseed\s*=\s*)(\S+)", re.M | re.I)
FIGURE = {name: re.compile(rf"^{name} = (\S+)\s*$", re.M) for name in ("offset_mv", "vcm_v")}

# The model runs the sampler offset row's own seeds, so its figure at a corner
# is that row's 3 sigma figure there.
SAMPLES = 30


def sample_header(text, seed):
    """The corner's model header with mismatch on and the given seed."""
    if not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed must be a positive integer, got {seed!r}")
    if len(SWITCH.findall(text)) != 1:
        raise ValueError("the header has no single .param MC_MM_SWITCH line")
    if len(SEED.findall(text)) != 1:
        raise ValueError("the header has no single .option line with a seed")
    text = SWITCH.sub(".param MC_MM_SWITCH=1", text)
    return SEED.sub(lambda found: f"{found.group(1)}{seed}", text)


def deck_text(header, netlist):
    """The offset testbench at the corner of header."""
    return sampler.with_corner(sampler.testbench_lines(DECK), header, netlist)


def parse_run(log):
    """Offset (mV) and input common mode (V) of one run's printout."""
    values = {}
    for name, pattern in FIGURE.items():
        found = pattern.findall(log)
        if len(found) != 1:
            raise ValueError(f"expected one {name} line, found {len(found)}")
        values[name] = float(found[0])
        if not math.isfinite(values[name]):
            raise ValueError(f"{name} is {found[0]}")
    return values["offset_mv"], values["vcm_v"]


def three_sigma(values):
    """Mean, sample sigma and the larger magnitude of mean -/+ 3 sigma."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError(f"3 sigma needs at least two samples, got {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))


def measure(header, netlist, folder, samples=SAMPLES):
    """Offsets (mV), common modes (V) and CPU seconds over seeds 1 to samples at the header's corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    base = Path(header).read_text()
    offsets, common_modes, cpu = [], [], 0.0

    # Run each seed with its own header
    for seed in range(1, samples + 1):
        own = folder / f"header_{seed}.spice"
        own.write_text(sample_header(base, seed))
        log, seconds = run_deck(deck_text(own.resolve(), Path(netlist).resolve()), f"offset_{seed}", folder)
        offset, common = parse_run(log)
        offsets.append(offset)
        common_modes.append(common)
        cpu += seconds
    return offsets, common_modes, cpu
