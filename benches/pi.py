#!/usr/bin/env python3
"""Interpolator phase bench."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boreal import budget, clockpath, corner  # noqa: E402


def main():
    # Read the corner's files from signoff
    try:
        header, netlist, work, vdd = corner.corner_files("pi")
    except ValueError as error:
        print(f"pi bench: {error}", file=sys.stderr)
        return 2

    # Step through every code in one run and reduce the phases of both interpolators
    print("# clock path, all 32 codes in one run, the edge code 8 ahead", flush=True)
    try:
        clocks = clockpath.sweep(header, netlist, work, vdd, saturation=True)
        delays = clocks["code_delay_s"] * 1e12
        edge_delays = clocks["edge_code_delay_s"] * 1e12
        figures = clockpath.phase_figures(delays)
        edge = clockpath.phase_figures(edge_delays)
        spacing = budget.spacing_error(clocks["code_delay_s"], clocks["edge_code_delay_s"], clocks["dcd_s"],
                                       clocks["edge_dcd_s"])
    except (ValueError, RuntimeError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        return 1
    for code, delay in enumerate(delays):
        print(f"# code {code:2d}: {delay:7.2f} ps")
    for code, delay in enumerate(edge_delays):
        print(f"# edge code {code:2d}: {delay:7.2f} ps")

    # Print the figures
    print(f"monotonic = {figures['monotonic']}")
    print(f"inl_deg = {figures['inl_deg']:.3f}")
    print(f"step_max_ps = {figures['step_max_ps']:.3f}")
    print(f"step_min_ps = {figures['step_min_ps']:.3f}")
    print(f"turns = {figures['turns']:.3f}")
    print(f"delay_code0_ps = {delays[0]:.2f}")
    print(f"dcd_ps = {clocks['dcd_s'] * 1e12:.2f}")
    print(f"clk_slope_v_per_ns = {clocks['clk_slope_v_per_s'] * 1e-9:.2f}")
    print(f"pi_slope_v_per_ns = {clocks['pi_slope_v_per_s'] * 1e-9:.2f}")
    print(f"control_to_clock_ps = {clocks['control_to_clock_s'] * 1e12:.1f}")
    print(f"edge_monotonic = {edge['monotonic']}")
    print(f"edge_inl_deg = {edge['inl_deg']:.3f}")
    print(f"edge_step_max_ps = {edge['step_max_ps']:.3f}")
    print(f"edge_step_min_ps = {edge['step_min_ps']:.3f}")
    print(f"edge_delay_code0_ps = {edge_delays[0]:.2f}")
    print(f"edge_dcd_ps = {clocks['edge_dcd_s'] * 1e12:.2f}")
    print(f"edge_spacing_error_ps = {spacing * 1e12:.2f}")
    for name, margin in clocks["sat_margin_v"].items():
        print(f"{name}_sat_margin_mv = {margin * 1e3:.1f}")
        print(f"{name}_step_sat_margin_mv = {clocks['step_sat_margin_v'][name] * 1e3:.1f}")
    print(f"cpu_s = {clocks['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
