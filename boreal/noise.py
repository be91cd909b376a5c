"""Slicer and clock path noise from .noise runs."""

import math
import re
import subprocess
from pathlib import Path

from boreal.clockpath import KIT_INIT

ROOT = Path(__file__).resolve().parents[1]
DECKS = {"slicer": ROOT / "benches" / "noise_slicer.sp", "clock": ROOT / "benches" / "noise_clock.sp"}
TOTAL = re.compile(r"^\s*onoise_total\s*=\s*(\S+)\s*$", re.M)
OPERATING = re.compile(r"^\s*v\(pdp\)-v\(pdn\)\s*=\s*(\S+)\s*$", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|singular matrix|no such vector|"
                   r"unknown (subckt|model|parameter)", re.I | re.M)

# The I pair must sit within this of balance for the crossing bias to hold
BALANCE_V = 0.01


def deck_text(name, header, netlist):
    """A noise testbench with the corner's models and cells included."""
    lines = DECKS[name].read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{DECKS[name]} has no title line")
    body = [line.replace("../", f"{ROOT}/") if line.startswith(".include") else line for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def parse_total(log):
    """Integrated output noise (V rms) from the printout; ngspice prints the root already."""
    found = TOTAL.findall(log)
    if len(found) != 1:
        raise ValueError(f"expected one onoise_total line, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value) or not value > 0:
        raise ValueError(f"onoise_total {value} is not a positive number")
    return value


def parse_balance(log):
    """Differential interpolator output at the operating point (V)."""
    found = OPERATING.findall(log)
    if len(found) != 1:
        raise ValueError(f"expected one v(pdp)-v(pdn) line, found {len(found)}")
    return float(found[0])


def run(name, header, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"noise_{name}.sp"
    deck.write_text(deck_text(name, header, netlist))
    (folder / ".spiceinit").write_text(KIT_INIT)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"noise_{name}.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} (exit {done.returncode})")
    problem = ERROR.search(log)
    if problem:
        raise RuntimeError(f"ngspice reported '{problem.group(0).strip()}' on {deck}")
    return log


def sigma_t(sigma_v, slope):
    """Amplitude noise turned into jitter, sigma_t = sigma_v / (dV/dt)."""
    if not slope > 0:
        raise ValueError(f"slope must be positive, got {slope}")
    if sigma_v < 0:
        raise ValueError(f"sigma_v must not be negative, got {sigma_v}")
    return sigma_v / slope


def slicer_sigma_v(header, netlist, folder):
    """Integrated differential noise at the slicer input (V rms)."""
    return parse_total(run("slicer", header, netlist, folder))


def clock_sigma(header, netlist, folder, pi_slope):
    """Interpolator output noise at its crossing (V rms) and the jitter it gives (s rms)."""
    log = run("clock", header, netlist, folder)
    balance = parse_balance(log)
    if abs(balance) > BALANCE_V:
        raise RuntimeError(f"interpolator output sits {balance * 1e3:.1f} mV off its crossing")
    sigma_v = parse_total(log)
    return sigma_v, sigma_t(sigma_v, pi_slope)
