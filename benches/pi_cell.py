#!/usr/bin/env python3
"""Interpolator cell bench."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boreal import clockpath, corner  # noqa: E402


def main():
    # Read the corner's files from signoff
    try:
        header, netlist, work, vdd = corner.corner_files("pi_cell")
    except ValueError as error:
        print(f"pi_cell bench: {error}", file=sys.stderr)
        return 2

    # Step the interpolator alone through every code
    print("# interpolator alone, all 32 codes in one run", flush=True)
    try:
        cell = clockpath.cell_sweep(header, netlist, ROOT / "cells", work, vdd)
        delays = cell["code_delay_s"] * 1e12
        figures = clockpath.phase_figures(delays)
    except (ValueError, RuntimeError) as error:
        print(f"pi_cell bench failed: {error}", file=sys.stderr)
        return 1
    for code, delay in enumerate(delays):
        print(f"# code {code:2d}: {delay:7.2f} ps")

    # Print the figures
    print(f"monotonic = {figures['monotonic']}")
    print(f"inl_deg = {figures['inl_deg']:.3f}")
    print(f"step_max_ps = {figures['step_max_ps']:.3f}")
    print(f"step_min_ps = {figures['step_min_ps']:.3f}")
    print(f"delay_code0_ps = {delays[0]:.2f}")
    print(f"cpu_s = {cell['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
