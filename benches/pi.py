#!/usr/bin/env python3
"""Interpolator phase bench."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boreal import clockpath  # noqa: E402


def main():
    # Read the corner's files from signoff
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"]) / "pi"
    except KeyError as missing:
        print(f"pi bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    # Simulate every code and reduce the phases
    try:
        delays = clockpath.code_delays(header, netlist, work)
        figures = clockpath.phase_figures(delays)
    except (ValueError, RuntimeError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        return 1

    # Print the figures
    print(f"monotonic = {figures['monotonic']}")
    print(f"inl_deg = {figures['inl_deg']:.3f}")
    print(f"step_max_ps = {figures['step_max_ps']:.3f}")
    print(f"step_min_ps = {figures['step_min_ps']:.3f}")
    print(f"turns = {figures['turns']:.3f}")
    print(f"delay_code0_ps = {delays[0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
