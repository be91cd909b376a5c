#!/usr/bin/env python3
"""Interpolator code step bench."""

import os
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

# Round patterns
# Each pattern is a round of data codes returning to its first, with the
# edge code 8 ahead. In b0_b8 the data code crosses the Q sign change at the
# wrap and the edge code the I sign change at 8. b16_b24 is the same round
# half a cycle on, where both signs change the other way. Together they cross
# every quadrant boundary by steps of 1 and 2 both ways.
PATTERNS = {
    "b0_b8": [31, 0, 31, 1, 31, 30, 0, 30],
    "b16_b24": [15, 16, 15, 17, 15, 14, 16, 14],
}
STEPS = (-2, -1, 1, 2)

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
# A round lasts a whole number of clock cycles, and each pattern runs in its
# own simulation. Updates 1.5 ns apart land half a cycle apart within a round,
# so a pattern whose rounds start HALF_CYCLE_PS / rounds later each time lands
# every update at that spacing against clk_d and clk_db together. CI runs each
# pattern over 8 rounds, 62.5 ps apart, with b16_b24 offset by 31.25 ps, so
# each boundary alone sees 62.5 ps and the two patterns together every
# 31.25 ps, in as many rounds as the single pattern took before. make
# pi-step-full sets PI_STEP_ROUNDS=16 and runs every boundary at 31.25 ps.
# Against that run (commit dd9ebdd) the 8 rounds read the narrowest pulse
# within 0.1 ps at tt and ss_cold (418.5 and 408.9 ps, at boundary 0) and
# each boundary's own figure at most 1.3 ps wider (boundary 16 at ss_cold),
# with 0 slips. The second simulation adds an operating point and 9 ns of
# start and tail, about 5 CPU s a corner, which the four corners did not
# show against one pattern over 16 rounds (451 against 450 CPU s).
ROUNDS = 8
ROUNDS_VARIABLE = "PI_STEP_ROUNDS"
HALF_CYCLE_PS = PERIOD_PS / 2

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


def rounds_per_pattern(environ=None):
    """Rounds of each pattern, from PI_STEP_ROUNDS when set."""
    text = (os.environ if environ is None else environ).get(ROUNDS_VARIABLE, "").strip()
    if not text:
        return ROUNDS
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"{ROUNDS_VARIABLE} must be a whole number of rounds, got {text!r}")
    return int(text)


def edge_codes(codes):
    return [(code + EDGE_OFFSET_CODES) % CODES for code in codes]


def crossings(codes):
    """Boundaries that a round crosses, as (interpolator, boundary, signed step).

    A pair changes sign between codes b - 1 and b of a boundary b, so a step
    crosses b when its path holds both.
    """
    found = set()
    for interpolator, round_codes in (("data", list(codes)), ("edge", edge_codes(codes))):
        for code_from, code_to in zip(round_codes, round_codes[1:] + round_codes[:1]):
            step = pistep.code_step(code_from, code_to)
            sign = 1 if step > 0 else -1
            path = {(code_from + sign * k) % CODES for k in range(abs(step) + 1)}
            for boundary in pistep.BOUNDARIES:
                if step and {(boundary - 1) % CODES, boundary} <= path:
                    found.add((interpolator, boundary, step))
    return found


def check_patterns(patterns):
    """Raise ValueError unless the patterns cross every boundary by every step, with equal rounds."""
    crossed = set().union(*(crossings(codes) for codes in patterns.values()))
    missing = [f"{boundary} by {step:+d}" for boundary in pistep.BOUNDARIES for step in STEPS
               if not any((name, boundary, step) in crossed for name in ("data", "edge"))]
    if missing:
        raise ValueError(f"no pattern crosses boundary {', '.join(missing)}")

    # Rounds must be equal and last whole cycles to interleave
    counts = {len(round_updates(codes)) for codes in patterns.values()}
    if len(counts) != 1:
        raise ValueError(f"patterns take {sorted(counts)} updates a round, which must be equal")
    if (counts.pop() * UPDATE_PS) % PERIOD_PS:
        raise ValueError("a round must last a whole number of clock cycles")


def round_updates(codes):
    """Data and edge settings of one round, one pair per update."""
    updates = []
    for code_from, code_to in zip(codes, codes[1:] + codes[:1]):
        updates += [(data, edge) for _, data, edge in step_updates(code_from, code_to, 0.0)]
    return updates


def round_phases(rounds, index, count):
    """Start of each round of pattern index (of count) in ps, interleaved with the other patterns."""
    spacing = HALF_CYCLE_PS / rounds
    return [r * spacing + index * spacing / count for r in range(rounds)]


def update_times(count_per_round, phases):
    """Update times in ps, each round delayed by its phase."""
    return [FIRST_UPDATE_PS + (r * count_per_round + u) * UPDATE_PS + phase
            for r, phase in enumerate(phases) for u in range(count_per_round)]


def landing_instants(times, count_per_round):
    """Fewest distinct phases in the 1 GHz cycle at which any one update of a round lands."""
    phases = [{round(at % PERIOD_PS, 3) for at in times[u::count_per_round]}
              for u in range(count_per_round)]
    return min(len(phase) for phase in phases)


def bench_deck(codes, header, netlist, data_file, phases):
    """Deck stepping both interpolators through the rounds, the edge code 8 ahead."""
    per_round = round_updates(codes)
    updates = per_round * len(phases)
    times = update_times(len(per_round), phases)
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
                  "updates": len(updates), "steps": len(codes) * len(phases),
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


def run_bench(name, codes, header, netlist, vdd, work, phases):
    """Simulate the rounds of one pattern and return the figures."""
    data_file = work / f"{name}.txt"
    data_file.unlink(missing_ok=True)
    deck, plan = bench_deck(codes, Path(header).resolve(), Path(netlist).resolve(), data_file.name, phases)
    _, cpu = run_deck(deck, name, work)

    # Read the run and check it reached the end
    t, vectors = read_wrdata(data_file, ["ckd", "ckdb", "cke", "ckeb", "div"])
    if t[-1] < 0.999 * plan["stop_ps"] * 1e-12:
        raise RuntimeError(f"run stopped at {t[-1] * 1e9:.3f} ns of {plan['stop_ps'] / 1e3:g} ns")
    pulses, slips = clock_figures(t, vectors, vdd, plan)
    return dict(plan, pulses=pulses, slips=slips, cpu_s=cpu)


def boundary_pulses(results):
    """Narrowest pulse in s at each boundary, on the clocks of the interpolator that crosses it."""
    clocks = {"data": ("clk_d", "clk_db"), "edge": ("clk_e", "clk_eb")}
    narrowest = {}
    for result in results.values():
        for interpolator, boundary, _ in crossings(result["codes"]):
            width = min(width for (clock, _), (width, _) in result["pulses"].items()
                        if clock in clocks[interpolator])
            narrowest[boundary] = min(width, narrowest.get(boundary, width))
    return narrowest


def union_instants(results):
    """Fewest distinct phases at which any one update lands, over every pattern together."""
    count = len(next(iter(results.values()))["per_round"])
    phases = [set() for _ in range(count)]
    for result in results.values():
        for k, at in enumerate(result["times"]):
            phases[k % count].add(round(at % PERIOD_PS, 3))
    return min(len(phase) for phase in phases)


def main():
    # Read the corner's files from signoff
    try:
        check_patterns(PATTERNS)
        rounds = rounds_per_pattern()
        header, netlist, work, vdd = corner.corner_files("pi_step")
    except ValueError as error:
        print(f"pi_step bench: {error}", file=sys.stderr)
        return 2

    # Step both interpolators through each pattern in turn
    results = {}
    for index, (name, codes) in enumerate(PATTERNS.items()):
        phases = round_phases(rounds, index, len(PATTERNS))
        print(f"# {name}: {rounds} rounds of data codes {codes}, edge codes {edge_codes(codes)}, "
              f"starting {phases[0]:g} ps and every {phases[1] - phases[0] if rounds > 1 else 0:g} ps "
              f"further into the cycle", flush=True)
        try:
            results[name] = run_bench(name, codes, header, netlist, vdd, work, phases)
        except (ValueError, RuntimeError) as error:
            print(f"pi_step bench failed on {name}: {error}", file=sys.stderr)
            return 1
        for (clock, kind), (width, place) in results[name]["pulses"].items():
            print(f"# {name} {clock} narrowest {kind} {width * 1e12:.1f} ps {place}")

    # Print the figures
    boundaries = boundary_pulses(results)
    for name, result in results.items():
        print(f"min_pulse_{name}_ps = {min(width for width, _ in result['pulses'].values()) * 1e12:.1f}")
    for boundary, width in sorted(boundaries.items()):
        print(f"min_pulse_b{boundary}_ps = {width * 1e12:.1f}")
    narrowest = min(width for result in results.values() for width, _ in result["pulses"].values())
    print(f"min_pulse_ps = {narrowest * 1e12:.1f}")
    print(f"divider_slips = {sum(result['slips'] for result in results.values())}")
    print(f"boundaries_crossed = {len(boundaries)}")
    print(f"rounds_per_pattern = {rounds}")
    print(f"steps_applied = {sum(result['steps'] for result in results.values())}")
    print(f"updates_applied = {sum(result['updates'] for result in results.values())}")
    print(f"instants = {union_instants(results)}")
    print(f"instants_per_boundary = {min(result['instants'] for result in results.values())}")
    print(f"cpu_s = {sum(result['cpu_s'] for result in results.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
