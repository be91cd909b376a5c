#!/usr/bin/env python3
"""Interpolator code step bench."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boreal import corner, pistep, solver  # noqa: E402
from boreal.clockpath import (CODES, EDGE_OFFSET_CODES, PERIOD_PS,  # noqa: E402
                              SPICE_OPTIONS, clock_path, control_sources, prologue, run_deck,
                              step_updates)
from boreal.waves import read_wrdata  # noqa: E402

# Data codes of one round, returning to the first. The edge code runs 8
# ahead, so the data code crosses the Q sign change at the wrap and the edge
# code the I sign change at 8, each by steps of 1 and 2 both ways.
DATA_CODES = [31, 0, 31, 1, 31, 30, 0, 30]

# Update timing
# Updates come every 1.5 ns, faster than the word clock allows, to keep the
# run short. Note that the interpolator output can take 2.7 ns to move half
# of a step (the pi bench at ss_hot), so a shorter interval undoes steps
# before the clock has followed them. With updates 1 ns apart the narrowest
# pulse at ss_cold read 461.3 ps against 438.0, so 1.5 ns stays. clk_d starts
# within 3 ns of the operating point and has no creep of its own, so the
# first update comes at 5 ns, pulses are read from 4 ns, and the run ends
# 4 ns after the last update. Against 8, 6 and 6 ns, these moved the
# narrowest pulse of either pattern of the earlier two runs by at most
# 0.1 ps at tt and at ss_cold, the corner with the least margin.
UPDATE_PS = 1500.0
FIRST_UPDATE_PS = 5000.0
SETTLE_PS = 4000.0
TAIL_PS = 4000.0
DIVIDE_RATIO = 4

# Rounds
# A round lasts a whole number of clock cycles and each round starts
# 31.25 ps later in the cycle than the last. Updates 1.5 ns apart land half
# a cycle apart within a round, so over 16 rounds every update lands at 16
# phases of half a cycle against clk_d and at the other 16 against clk_db,
# its complement, and the pair sees every phase at 31.25 ps. The figure is
# the narrowest pulse of both pairs. Against 32 rounds, which land every
# update at 32 phases of each clock, 16 read it 1.2 ps wider at tt (418.8
# against 417.6 ps) and the same at ss_cold (411.3 ps), in 363 against
# 668 CPU s, with 0 slips. Single clocks moved by up to 12.2 ps (clk_db at
# ss_cold), because each sees only half of the instants.
ROUNDS = 16
SWEEP_PS = 31.25

CLOCKS = {"clk_d": "ckd", "clk_db": "ckdb", "clk_e": "cke", "clk_eb": "ckeb"}

# Step limit of the transient
# The c2mos outputs switch in about 40 ps, and ngspice does not shorten its
# step across them on its own, so the step limit sets how well a clock edge
# is placed. With 50 ps the pulses of a clock at a constant code scattered by
# about 20 ps from cycle to cycle. With both interpolators stepping, 15 ps
# read the narrowest pulse 1.9 ps wider than 7.5 ps at ss_cold (make converge
# at commit 78ac787). 12 ps reads it 0.7 ps narrower than 6 ps at ss_cold and
# 0.1 ps at tt, within the 1 ps tolerance, with a sixth fewer time points
# than 10 ps.
STEP_LIMIT_PS = 12.0


def round_updates(codes):
    """Data and edge settings of one round, one pair per update."""
    updates = []
    for code_from, code_to in zip(codes, codes[1:] + codes[:1]):
        updates += [(data, edge) for _, data, edge in step_updates(code_from, code_to, 0.0)]
    return updates


def update_times(count_per_round, rounds=ROUNDS):
    """Update times in ps, each round delayed by one sweep step more than the last."""
    return [FIRST_UPDATE_PS + (r * count_per_round + u) * UPDATE_PS + r * SWEEP_PS
            for r in range(rounds) for u in range(count_per_round)]


def landing_instants(times, count_per_round):
    """Fewest distinct phases in the 1 GHz cycle at which any one update of a round lands."""
    phases = [{round(at % PERIOD_PS, 3) for at in times[u::count_per_round]}
              for u in range(count_per_round)]
    return min(len(phase) for phase in phases)


def bench_deck(codes, header, netlist, data_file, rounds=ROUNDS):
    """Deck stepping both interpolators through the rounds, the edge code 8 ahead."""
    per_round = round_updates(codes)
    updates = per_round * rounds
    times = update_times(len(per_round), rounds)
    stop_ps = times[-1] + TAIL_PS
    edge_start = (codes[0] + EDGE_OFFSET_CODES) % CODES

    deck = f"""* Interpolator code steps, both interpolators

{prologue(header, netlist)}

* interpolator controls
* Sources switch with 100 ps edges like a logic gate. The interpolator buffers
* every control input itself, so the edges at its steering gates are its own.
{control_sources('d', pistep.setting(codes[0]), [data for data, _ in updates], times)}
{control_sources('e', pistep.setting(edge_start), [edge for _, edge in updates], times)}

{clock_path(demux=False, edge=True)}

.options {solver.options(SPICE_OPTIONS)}
.tran 5p {stop_ps:.0f}p 0 {solver.step_limit_ps(STEP_LIMIT_PS):g}p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(clk_d) v(clk_db) v(clk_e) v(clk_eb) v(clk250)
let ckd = v(clk_d)
let ckdb = v(clk_db)
let cke = v(clk_e)
let ckeb = v(clk_eb)
let div = v(clk250)
wrdata {data_file} ckd ckdb cke ckeb div
.endc
.end
"""
    return deck, {"codes": list(codes), "per_round": per_round, "times": times,
                  "updates": len(updates), "steps": len(codes) * rounds,
                  "instants": landing_instants(times, len(per_round)), "stop_ps": stop_ps}


def pulse_place(start_s, plan):
    """Where a pulse starting at start_s lies against the updates of the plan."""
    times = plan["times"]
    count = len(plan["per_round"])
    k = int(np.searchsorted(np.array(times) * 1e-12, start_s, side="right")) - 1
    if k < 0:
        return f"from {start_s * 1e9:.3f} ns, before the first update"
    rounds, u = divmod(k, count)
    data, edge = plan["per_round"][u]
    data_before, edge_before = plan["per_round"][u - 1]
    return (f"from {start_s * 1e9:.3f} ns, {(start_s - times[k] * 1e-12) * 1e9:.2f} ns after update {u} "
            f"of round {rounds} (data {data_before['code']} to {data['code']}, "
            f"edge {edge_before['code']} to {edge['code']}, at {times[k] % PERIOD_PS:.2f} ps of the cycle)")


def clock_figures(t, vectors, vdd, plan):
    """Narrowest pulses of each clock with their places, and the divider slips on clk_d."""
    t = np.asarray(t, dtype=float)
    for name in [*CLOCKS.values(), "div"]:
        if name not in vectors:
            raise ValueError(f"vector {name} is missing")
        if np.shape(vectors[name]) != t.shape:
            raise ValueError(f"vector {name} has {np.size(vectors[name])} samples, time has {t.size}")

    # Keep the settled part
    keep = t >= SETTLE_PS * 1e-12
    t = t[keep]
    level = vdd / 2
    pulses = {}
    for clock, vector in CLOCKS.items():
        for kind, (width, start) in pistep.narrowest_pulses(t, vectors[vector][keep], level).items():
            pulses[clock, kind] = (width, pulse_place(start, plan))
    slips = pistep.divider_slips(t, vectors["ckd"][keep], vectors["div"][keep], level, DIVIDE_RATIO)
    return pulses, slips


def run_bench(codes, header, netlist, vdd, work, rounds=ROUNDS):
    """Simulate the rounds and return the figures."""
    stem = "step"
    data_file = work / f"{stem}.txt"
    data_file.unlink(missing_ok=True)
    deck, plan = bench_deck(codes, Path(header).resolve(), Path(netlist).resolve(), data_file.name, rounds)
    _, cpu = run_deck(deck, stem, work)

    # Read the run and check it reached the end
    t, vectors = read_wrdata(data_file, ["ckd", "ckdb", "cke", "ckeb", "div"])
    if t[-1] < 0.999 * plan["stop_ps"] * 1e-12:
        raise RuntimeError(f"run stopped at {t[-1] * 1e9:.3f} ns of {plan['stop_ps'] / 1e3:g} ns")
    pulses, slips = clock_figures(t, vectors, vdd, plan)
    return dict(plan, pulses=pulses, slips=slips, cpu_s=cpu)


def main():
    # Read the corner's files from signoff
    try:
        header, netlist, work, vdd = corner.corner_files("pi_step")
    except ValueError as error:
        print(f"pi_step bench: {error}", file=sys.stderr)
        return 2

    # Step both interpolators over every instant
    print(f"# {ROUNDS} rounds of data codes {DATA_CODES}, edge codes {EDGE_OFFSET_CODES} ahead", flush=True)
    try:
        result = run_bench(DATA_CODES, header, netlist, vdd, work)
    except (ValueError, RuntimeError) as error:
        print(f"pi_step bench failed: {error}", file=sys.stderr)
        return 1
    for (clock, kind), (width, place) in result["pulses"].items():
        print(f"# {clock} narrowest {kind} {width * 1e12:.1f} ps {place}")

    # Print the figures
    print(f"min_pulse_ps = {min(width for width, _ in result['pulses'].values()) * 1e12:.1f}")
    print(f"divider_slips = {result['slips']}")
    print(f"steps_applied = {result['steps']}")
    print(f"updates_applied = {result['updates']}")
    print(f"instants = {result['instants']}")
    print(f"cpu_s = {result['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
