# Interpolator step sequence and clock check tests

import cmath
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boreal import clockpath, pistep  # noqa: E402

SPEC = importlib.util.spec_from_file_location("pi_step", ROOT / "benches" / "pi_step.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.8
LEVEL = VDD / 2
DT = 1e-12
EDGE = 40e-12
STEPS = (-2, -1, 1, 2)


def phase_deg(setting):
    """Angle of the ideal summed pair currents of one setting."""
    q_units = sum(setting["w"])
    i_sign = -1 if setting["sel_i"] else 1
    q_sign = -1 if setting["sel_q"] else 1
    return math.degrees(cmath.phase((8 - q_units) * i_sign + 1j * q_units * q_sign)) % 360


def digital(t, edges, start_high=False):
    """Rail-to-rail wave toggling at each edge time with linear edges of EDGE."""
    v = np.full_like(t, VDD if start_high else 0.0)
    for k, at in enumerate(edges):
        ramp = np.clip((t - at) / EDGE + 0.5, 0, 1)
        rising = (k % 2 == 0) != start_high
        v = v + VDD * ramp if rising else v - VDD * ramp
    return v


# Update sequences

@pytest.mark.parametrize("code", range(32))
@pytest.mark.parametrize("step", STEPS)
def test_every_step_follows_the_two_update_rule(code, step):
    target = (code + step) % 32
    sequence = pistep.update_sequence(code, target)
    print(f"{code:2d} -> {target:2d}: {[s['code'] for s in sequence]}")
    assert 1 <= len(sequence) <= 2

    # Check each update against the setting before it
    before = pistep.setting(code)
    for after in sequence:
        weights = pistep.pair_weights(before)
        for sign in ("sel_i", "sel_q"):
            if after[sign] != before[sign]:
                assert weights[sign] == 0, f"{sign} flips with {weights[sign]} units on its pair"
        moved = sum(a != b for a, b in zip(before["w"], after["w"]))
        assert moved <= 2
        assert phase_deg(after) == pytest.approx(phase_deg(clockpath.code_controls(after["code"])))
        before = after

    # End exactly on the target code
    assert {key: before[key] for key in ("sel_i", "sel_q", "w")} == clockpath.code_controls(target)
    assert before["code"] == target


@pytest.mark.parametrize("code_from,code_to,expected", [
    (7, 9, [(8, 0, 0, 8), (9, 1, 0, 7)]),
    (9, 7, [(8, 1, 0, 8), (7, 0, 0, 7)]),
    (6, 8, [(8, 0, 0, 8), (8, 1, 0, 8)]),
    (8, 6, [(6, 0, 0, 6)]),
    (7, 8, [(8, 0, 0, 8), (8, 1, 0, 8)]),
    (8, 7, [(7, 0, 0, 7)]),
    (15, 16, [(16, 1, 0, 0), (16, 1, 1, 0)]),
    (16, 15, [(15, 1, 0, 1)]),
    (23, 25, [(24, 1, 1, 8), (25, 0, 1, 7)]),
    (25, 23, [(24, 0, 1, 8), (23, 1, 1, 7)]),
    (31, 1, [(0, 0, 1, 0), (1, 0, 0, 1)]),
    (1, 31, [(0, 0, 0, 0), (31, 0, 1, 1)]),
    (31, 0, [(0, 0, 1, 0), (0, 0, 0, 0)]),
    (0, 31, [(31, 0, 1, 1)]),
    (30, 0, [(0, 0, 1, 0), (0, 0, 0, 0)]),
    (3, 4, [(4, 0, 0, 4)]),
    (4, 2, [(2, 0, 0, 2)]),
])
def test_boundary_steps_split_at_the_old_sign(code_from, code_to, expected):
    sequence = pistep.update_sequence(code_from, code_to)
    assert [(s["code"], s["sel_i"], s["sel_q"], sum(s["w"])) for s in sequence] == expected


def test_no_step_needs_no_update():
    assert pistep.update_sequence(12, 12) == []


@pytest.mark.parametrize("code_from,code_to", [
    (0, 3), (3, 0), (30, 1), (1, 30), (7, 10), (0, 16),
    (-1, 0), (0, 32), (32, 31), (3.0, 4), (3, 4.0), (True, 1), (None, 1), ("3", 4),
])
def test_bad_codes_and_long_steps_raise(code_from, code_to):
    with pytest.raises(ValueError):
        pistep.update_sequence(code_from, code_to)


# Pulse widths

def runt_clock():
    """1 GHz clock with one 60 ps high runt 200 ps into a low phase."""
    t = np.arange(0, 6e-9, DT)
    edges = [0.25e-9, 0.75e-9, 1.25e-9, 1.75e-9, 1.95e-9, 2.01e-9, 2.25e-9, 2.75e-9,
             3.25e-9, 3.70e-9, 4.25e-9, 4.75e-9]
    return t, digital(t, edges)


def test_pulse_widths_find_the_runt():
    t, v = runt_clock()
    high, low = pistep.pulse_widths(t, v, LEVEL)
    print(f"high {np.round(high * 1e12, 1)} ps, low {np.round(low * 1e12, 1)} ps")
    assert high * 1e12 == pytest.approx([500, 500, 60, 500, 450, 500], abs=0.5)
    assert low * 1e12 == pytest.approx([500, 200, 240, 500, 550], abs=0.5)
    assert high.min() * 1e12 == pytest.approx(60, abs=0.5)
    assert low.min() * 1e12 == pytest.approx(200, abs=0.5)


def test_pulse_widths_of_the_inverted_clock_swap():
    t, v = runt_clock()
    high, low = pistep.pulse_widths(t, VDD - v, LEVEL)
    assert low.min() * 1e12 == pytest.approx(60, abs=0.5)
    assert high.min() * 1e12 == pytest.approx(200, abs=0.5)
    assert len(high) == 5 and len(low) == 6


def test_pulse_widths_skip_incomplete_pulses():
    t = np.arange(0, 2e-9, DT)
    v = digital(t, [0.3e-9, 0.7e-9, 1.6e-9])
    high, low = pistep.pulse_widths(t, v, LEVEL)
    assert high * 1e12 == pytest.approx([400], abs=0.5)
    assert low * 1e12 == pytest.approx([900], abs=0.5)


def garbled_clock(case):
    """The runt clock, its level, spoilt in one named way."""
    t, v = runt_clock()
    level = LEVEL
    if case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "short":
        v = v[:-1]
    elif case == "flat":
        v = np.zeros_like(t)
    elif case == "one edge":
        v = digital(t, [1e-9])
    elif case == "two edges":
        v = digital(t, [1e-9, 2e-9])
    elif case == "backwards":
        t = t[::-1]
    elif case == "no level":
        level = None
    elif case == "text level":
        level = "half"
    elif case == "text":
        v = ["high"] * len(t)
    return t, v, level


@pytest.mark.parametrize("case", ["nan", "short", "flat", "one edge", "two edges", "backwards",
                                  "no level", "text"])
def test_pulse_widths_reject_bad_input(case):
    t, v, level = garbled_clock(case)
    with pytest.raises(ValueError):
        pistep.pulse_widths(t, v, level)


def test_narrowest_pulses_find_the_runt_and_its_start():
    t, v = runt_clock()
    narrowest = pistep.narrowest_pulses(t, v, LEVEL)
    assert narrowest["high"][0] * 1e12 == pytest.approx(60, abs=0.5)
    assert narrowest["high"][1] * 1e9 == pytest.approx(1.95, abs=1e-3)
    assert narrowest["low"][0] * 1e12 == pytest.approx(200, abs=0.5)
    assert narrowest["low"][1] * 1e9 == pytest.approx(1.75, abs=1e-3)


def test_narrowest_pulses_of_the_inverted_clock_swap():
    t, v = runt_clock()
    narrowest = pistep.narrowest_pulses(t, VDD - v, LEVEL)
    assert narrowest["low"][0] * 1e12 == pytest.approx(60, abs=0.5)
    assert narrowest["low"][1] * 1e9 == pytest.approx(1.95, abs=1e-3)
    assert narrowest["high"][0] * 1e12 == pytest.approx(200, abs=0.5)


@pytest.mark.parametrize("first,second", [(80e-12, 120e-12), (120e-12, 80e-12)])
def test_narrowest_pulses_pick_the_narrower_in_either_order(first, second):
    t = np.arange(0, 6e-9, DT)
    edges = [0.25e-9, 0.75e-9, 1.25e-9, 1.25e-9 + first, 2.25e-9, 2.75e-9, 3.25e-9, 3.25e-9 + second,
             4.25e-9, 4.75e-9]
    narrowest = pistep.narrowest_pulses(t, digital(t, edges), LEVEL)
    start = 1.25e-9 if first < second else 3.25e-9
    assert narrowest["high"][0] * 1e12 == pytest.approx(80, abs=0.5)
    assert narrowest["high"][1] == pytest.approx(start, abs=1e-12)


@pytest.mark.parametrize("case", ["nan", "short", "flat", "two edges", "backwards", "text level"])
def test_narrowest_pulses_reject_bad_input(case):
    t, v, level = garbled_clock(case)
    with pytest.raises(ValueError):
        pistep.narrowest_pulses(t, v, level)


# Divider slips

def divided_pair(extra_at=None, missing=None, stop=30e-9):
    """clk_d at 1 GHz with an optional extra pulse or missing cycle, and a counter by 4."""
    t = np.arange(0, stop, DT)
    rises = [k * 1e-9 + 0.3e-9 for k in range(int(stop / 1e-9) - 1)]
    if missing is not None:
        rises = [r for r in rises if abs(r - missing) > 1e-12]
    edges = []
    for r in rises:
        edges += [r, r + 0.5e-9]
    if extra_at is not None:
        edges += [extra_at, extra_at + 0.1e-9]
    edges.sort()
    ck = digital(t, edges)

    # Toggle the divided clock on every second counted rise, 150 ps late
    counted = sorted(edges[0::2])
    toggles = [r + 150e-12 for r in counted[1::2]]
    return t, ck, digital(t, toggles)


def test_clean_division_has_no_slip():
    t, ck, divided = divided_pair()
    assert pistep.divider_slips(t, ck, divided, LEVEL, 4) == 0


@pytest.mark.parametrize("extra_at,missing", [(6.6e-9, 19.3e-9), (22.6e-9, 9.3e-9)])
def test_extra_and_missing_edges_each_slip_once(extra_at, missing):
    t, ck, _ = divided_pair(extra_at=extra_at, missing=missing)
    _, _, divided = divided_pair()
    slips = pistep.divider_slips(t, ck, divided, LEVEL, 4)
    print(f"extra at {extra_at * 1e9:g} ns, missing at {missing * 1e9:g} ns: {slips} slips")
    assert slips == 2


def test_a_counted_runt_shortens_the_divided_period():
    t, ck, divided = divided_pair(extra_at=14.6e-9)
    print(f"ratio 4: {pistep.divider_slips(t, ck, divided, LEVEL, 4)}, "
          f"ratio 2: {pistep.divider_slips(t, ck, divided, LEVEL, 2)}")
    assert pistep.divider_slips(t, ck, divided, LEVEL, 4) == 0
    assert pistep.divider_slips(t, ck, divided, LEVEL, 2) > 4


def test_the_first_complete_period_is_not_judged():
    t, ck, _ = divided_pair(extra_at=2.6e-9)
    _, _, divided = divided_pair()
    assert pistep.divider_slips(t, ck, divided, LEVEL, 4) == 0
    t, ck, _ = divided_pair(extra_at=6.6e-9)
    assert pistep.divider_slips(t, ck, divided, LEVEL, 4) == 1


@pytest.mark.parametrize("case", ["ratio zero", "ratio float", "ratio bool", "short divided", "flat ck",
                                  "lengths", "nan", "level"])
def test_divider_slips_reject_bad_input(case):
    t, ck, divided = divided_pair()
    ratio, level = 4, LEVEL
    if case == "ratio zero":
        ratio = 0
    elif case == "ratio float":
        ratio = 4.0
    elif case == "ratio bool":
        ratio = True
    elif case == "short divided":
        keep = t < 9e-9
        t, ck, divided = t[keep], ck[keep], divided[keep]
    elif case == "flat ck":
        ck = np.full_like(t, VDD)
    elif case == "lengths":
        divided = divided[:-5]
    elif case == "nan":
        divided = divided.copy()
        divided[-3] = np.inf
    elif case == "level":
        level = "half"
    with pytest.raises(ValueError):
        pistep.divider_slips(t, ck, divided, level, ratio)


# Bench plan

A, B = bench.PATTERNS["b0_b8"], bench.PATTERNS["b16_b24"]


def phases(rounds=2):
    """Round starts 31.25 ps apart."""
    return [31.25 * r for r in range(rounds)]


@pytest.mark.parametrize("name", list(bench.PATTERNS))
def test_each_pattern_steps_inside_a_quadrant_too(name):
    codes = bench.PATTERNS[name]
    steps = set()
    for round_codes in (codes, bench.edge_codes(codes)):
        steps |= set(zip(round_codes, round_codes[1:] + round_codes[:1]))
    inside = {(a, b) for a, b in steps if a // 8 == b // 8 and a % 8 and b % 8}
    print(f"{name} steps {sorted(steps)}")
    assert {b - a for a, b in inside} == {1, -1}


def test_patterns_cross_every_boundary_both_ways_by_one_and_two():
    crossed = set().union(*(bench.crossings(codes) for codes in bench.PATTERNS.values()))
    print(sorted(crossed))
    assert crossed == {(name, boundary, step) for name, boundary in
                       (("data", 0), ("edge", 8), ("data", 16), ("edge", 24)) for step in STEPS}
    bench.check_patterns(bench.PATTERNS)


def test_crossing_needs_both_codes_beside_the_sign_change():
    assert bench.crossings([1, 0]) == set()
    assert bench.crossings([0, 2]) == set()
    assert bench.crossings([31, 0]) == {("data", 0, 1), ("data", 0, -1), ("edge", 8, 1), ("edge", 8, -1)}
    assert bench.crossings([7, 9]) == {("data", 8, 2), ("data", 8, -2), ("edge", 16, 2), ("edge", 16, -2)}
    assert bench.crossings([22, 24]) == {("data", 24, 2), ("data", 24, -2), ("edge", 0, 2), ("edge", 0, -2)}


@pytest.mark.parametrize("case", ["one pattern", "no step of 2", "one way", "unequal rounds", "half cycles"])
def test_patterns_missing_a_boundary_or_a_step_fail(case):
    patterns = dict(bench.PATTERNS)
    if case == "one pattern":
        del patterns["b16_b24"]
    elif case == "no step of 2":
        patterns["b16_b24"] = [15, 16, 15, 14, 16, 14]
    elif case == "one way":
        patterns["b0_b8"] = [31, 0, 1, 31, 30, 0, 30]
    elif case == "unequal rounds":
        patterns["b16_b24"] = [15, 16, 15, 17, 15, 14, 16, 14, 15, 14]
    elif case == "half cycles":
        patterns = {name: codes + [codes[-1] - 1] for name, codes in patterns.items()}
    with pytest.raises(ValueError) as error:
        bench.check_patterns(patterns)
    print(error.value)


def test_the_second_pattern_is_the_first_half_a_cycle_on():
    assert B == [(code + 16) % 32 for code in A]
    first, second = bench.round_updates(A), bench.round_updates(B)
    assert len(first) == len(second) == 12
    assert [(d["code"] + 16) % 32 for d, _ in first] == [d["code"] for d, _ in second]


def test_bench_round_steps_both_interpolators_together():
    updates = bench.round_updates(A)
    print(f"{[(data['code'], edge['code']) for data, edge in updates]}")
    expected_data, expected_edge = [], []
    for code_from, code_to in zip(A, A[1:] + A[:1]):
        expected_data += pistep.update_sequence(code_from, code_to)
        expected_edge += pistep.update_sequence((code_from + 8) % 32, (code_to + 8) % 32)
    assert [data for data, _ in updates] == expected_data
    assert [edge for _, edge in updates] == expected_edge
    assert len(updates) == 12
    assert (updates[-1][0]["code"], updates[-1][1]["code"]) == (31, 7)


def test_round_phases_interleave_the_patterns():
    assert bench.round_phases(8, 0, 2) == [62.5 * r for r in range(8)]
    assert bench.round_phases(8, 1, 2) == [31.25 + 62.5 * r for r in range(8)]
    assert bench.round_phases(16, 0, 1) == [31.25 * r for r in range(16)]
    assert bench.round_phases(16, 1, 2)[:2] == [15.625, 46.875]


def test_update_times_delay_each_round_by_its_phase():
    times = bench.update_times(2, [0.0, 62.5])
    assert times == [5000.0, 6500.0, 8062.5, 9562.5]


@pytest.mark.parametrize("rounds,each,union", [(8, 8, 16), (16, 16, 32)])
def test_bench_updates_land_at_every_instant(rounds, each, union):
    plans = {}
    for index, (name, codes) in enumerate(bench.PATTERNS.items()):
        _, plans[name] = bench.bench_deck(codes, "/h.spice", "/n.spice", "x.txt",
                                          bench.round_phases(rounds, index, 2))
        assert len(plans[name]["times"]) == 12 * rounds
        assert plans[name]["instants"] == each
        assert min(np.diff(plans[name]["times"])) >= 1000
    assert bench.union_instants(plans) == union


def test_ci_rounds_cost_no_more_updates_than_one_pattern_of_sixteen():
    count = len(bench.round_updates(A))
    assert bench.ROUNDS * len(bench.PATTERNS) * count == 16 * 12


def test_bench_landing_counts_the_fewest_phases_of_any_update():
    assert bench.landing_instants([0.0, 31.25, 62.5, 93.75], 1) == 4
    assert bench.landing_instants([0.0, 1000.0, 2000.0], 1) == 1
    assert bench.landing_instants([0.0, 1531.25, 3000.0, 4500.0], 2) == 1
    assert bench.landing_instants([0.0, 1500.0, 3031.25, 4531.25], 2) == 2


@pytest.mark.parametrize("text,rounds", [(None, 8), ("", 8), ("16", 16), (" 4 ", 4)])
def test_rounds_come_from_the_variable(text, rounds):
    environ = {} if text is None else {"PI_STEP_ROUNDS": text}
    assert bench.rounds_per_pattern(environ) == rounds


@pytest.mark.parametrize("text", ["0", "-2", "8.5", "many"])
def test_bad_round_counts_fail(text):
    with pytest.raises(ValueError):
        bench.rounds_per_pattern({"PI_STEP_ROUNDS": text})


def pattern_result(codes, widths):
    """A result whose narrowest pulse on each clock is given in ps."""
    return {"codes": codes, "pulses": {(clock, "high"): (width * 1e-12, "") for clock, width in widths.items()}}


@pytest.mark.parametrize("order", [1, -1])
def test_boundary_pulses_read_the_clocks_of_the_crossing_interpolator(order):
    results = dict(list({
        "b0_b8": pattern_result(A, {"clk_d": 450, "clk_db": 430, "clk_e": 470, "clk_eb": 480}),
        "b16_b24": pattern_result(B, {"clk_d": 440, "clk_db": 460, "clk_e": 495, "clk_eb": 410}),
    }.items())[::order])
    found = {boundary: round(width * 1e12, 6) for boundary, width in bench.boundary_pulses(results).items()}
    assert found == {0: 430, 8: 470, 16: 440, 24: 410}


def test_pulse_place_names_the_round_and_update():
    _, plan = bench.bench_deck(A, "/h.spice", "/n.spice", "x.txt", phases())
    place = bench.pulse_place((plan["times"][16] + 700.0) * 1e-12, plan)
    print(place)
    assert "0.70 ns after update 4 of round 1" in place
    assert "data 0 to 1, edge 8 to 9" in place
    assert "at 31.25 ps of the cycle" in place
    assert "update 0 of round 0" in bench.pulse_place(plan["times"][0] * 1e-12, plan)
    assert "before the first update" in bench.pulse_place(4e-9, plan)


def bench_vectors(runt_clock_name=None):
    """Four clocks at 1 GHz and clk250 from clk_d, with an optional 300 ps high pulse on one clock."""
    t = np.arange(0, 40e-9, DT)
    phases = {"ckd": 0.3e-9, "ckdb": 0.8e-9, "cke": 0.55e-9, "ckeb": 1.05e-9}
    vectors = {}
    for name, phase in phases.items():
        edges = []
        for k in range(38):
            rise = k * 1e-9 + phase
            fall = rise + (0.3e-9 if name == runt_clock_name and k == 20 else 0.5e-9)
            edges += [rise, fall]
        vectors[name] = digital(t, edges)
    toggles = [k * 2e-9 + 0.45e-9 for k in range(19)]
    vectors["div"] = digital(t, toggles)
    return t, vectors


@pytest.mark.parametrize("clock", ["clk_d", "clk_db", "clk_e", "clk_eb"])
def test_clock_figures_find_a_narrow_pulse_on_each_clock(clock):
    _, plan = bench.bench_deck(A, "/h.spice", "/n.spice", "x.txt", phases())
    t, vectors = bench_vectors(bench.CLOCKS[clock])
    pulses, slips = bench.clock_figures(t, vectors, VDD, plan)
    narrowest = min(pulses, key=lambda key: pulses[key][0])
    print(f"{narrowest}: {pulses[narrowest][0] * 1e12:.1f} ps {pulses[narrowest][1]}")
    assert narrowest == (clock, "high")
    assert pulses[narrowest][0] * 1e12 == pytest.approx(300, abs=0.5)
    assert sorted(pulses) == sorted((name, kind) for name in bench.CLOCKS for kind in ("high", "low"))
    assert all(width * 1e12 == pytest.approx(500, abs=0.5) for key, (width, _) in pulses.items()
               if key != narrowest and key[1] == "high")


def test_clock_figures_count_the_slips_on_clk_d():
    _, plan = bench.bench_deck(A, "/h.spice", "/n.spice", "x.txt", phases())
    t, vectors = bench_vectors()
    assert bench.clock_figures(t, vectors, VDD, plan)[1] == 0
    _, ck, _ = divided_pair(extra_at=22.6e-9, stop=40e-9)
    vectors["ckd"] = ck
    assert bench.clock_figures(t, vectors, VDD, plan)[1] > 0


@pytest.mark.parametrize("case", ["missing", "flat", "nan", "short"])
def test_clock_figures_reject_a_missing_or_garbled_clock(case):
    _, plan = bench.bench_deck(A, "/h.spice", "/n.spice", "x.txt", phases())
    t, vectors = bench_vectors()
    if case == "missing":
        del vectors["ckeb"]
    elif case == "flat":
        vectors["cke"] = np.zeros_like(t)
    elif case == "nan":
        vectors["ckdb"][5000] = np.nan
    elif case == "short":
        vectors["div"] = vectors["div"][:-10]
    with pytest.raises(ValueError):
        bench.clock_figures(t, vectors, VDD, plan)


def test_control_sources_ramp_each_change():
    start = pistep.setting(7)
    updates = pistep.update_sequence(7, 9)
    text = clockpath.control_sources("d", start, updates, [10000.0, 20000.0])
    sel_i = text.split("Vdsel_i")[1].split("Vdsel_q")[0]
    assert "10000.00p" not in sel_i and "20000.00p {0*vdd} 20100.00p {1*vdd}" in sel_i
    w7 = text.split("Vdw7")[1]
    assert "10000.00p {0*vdd} 10100.00p {1*vdd}" in w7 and "20000.00p {1*vdd} 20100.00p {0*vdd}" in w7
    assert "Vdw0 dw0 0 PWL(\n+ 0 {1*vdd} )" in text


def test_bench_deck_limits_the_step_to_place_the_clock_edges():
    deck, plan = bench.bench_deck(A, "/h.spice", "/n.spice", "x.txt", phases(8))
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    assert tran == [f".tran 5p {plan['stop_ps']:.0f}p 0 12p"]


def test_bench_deck_steps_and_loads_the_edge_clock():
    deck, plan = bench.bench_deck(A, "/h.spice", "/n.spice", "x.txt", phases())
    lines = deck.splitlines()
    for line in ["Xce pep pen clk_e clk_eb vdd vss c2mos", "Xedgewires clk_e clk_eb vss edge_clock_wires",
                 "wrdata x.txt ckd ckdb cke ckeb div"]:
        assert line in lines
    assert any(line.startswith("Xse ") and " clk_e " in line for line in lines)
    assert any(line.startswith("Xseb ") and " clk_eb " in line for line in lines)
    esel_i = deck.split("Vesel_i")[1].split("Vesel_q")[0]
    assert "+ 0 {0*vdd}" in esel_i and f"{plan['times'][0]:.2f}p {{0*vdd}}" not in esel_i
    assert f"{plan['times'][1]:.2f}p {{0*vdd}}" in esel_i
    assert "Xce" not in clockpath.clock_path(demux=False)
