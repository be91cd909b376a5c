"""Clock path code table and phase arithmetic tests."""

import cmath
import math

import numpy as np
import pytest

from boreal import clockpath

PERIOD = 1e-9
DT = 1e-12
VDD = 1.8


def trapezoid(t, delay, edge=60e-12, period=PERIOD, vdd=VDD):
    """Rail-to-rail clock rising from delay with linear edges (0 to 100 %)."""
    phase = (t - delay) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall)


def clocks(delay, stop=11e-9, out_period=PERIOD, out_edge=45e-12):
    t = np.arange(0, stop, DT)
    reference = trapezoid(t, 0.0)
    output = trapezoid(t, delay, edge=out_edge, period=out_period)
    return t, reference, output


def phasor(code):
    """Ideal sum of the I and Q pair currents as a complex number."""
    controls = clockpath.code_controls(code)
    q_units = sum(controls["w"])
    i_sign = -1 if controls["sel_i"] else 1
    q_sign = -1 if controls["sel_q"] else 1
    return (8 - q_units) * i_sign + 1j * q_units * q_sign


# Code table

TABLE = {0: (0, 0, 0), 7: (0, 0, 7), 8: (1, 0, 8), 9: (1, 0, 7), 15: (1, 0, 1), 16: (1, 1, 0),
         17: (1, 1, 1), 23: (1, 1, 7), 24: (0, 1, 8), 25: (0, 1, 7), 31: (0, 1, 1)}


@pytest.mark.parametrize("code", range(32))
def test_every_code_follows_the_table(code):
    quadrant, k = divmod(code, 8)
    units = k if quadrant in (0, 2) else 8 - k
    controls = clockpath.code_controls(code)
    assert controls["sel_i"] == (1 if quadrant in (1, 2) else 0)
    assert controls["sel_q"] == (1 if quadrant in (2, 3) else 0)
    assert controls["w"] == [1] * units + [0] * (8 - units)


@pytest.mark.parametrize("code,expected", sorted(TABLE.items()))
def test_codes_at_the_quadrant_boundaries(code, expected):
    controls = clockpath.code_controls(code)
    assert (controls["sel_i"], controls["sel_q"], sum(controls["w"])) == expected


@pytest.mark.parametrize("low,high", [(7, 8), (15, 16), (23, 24), (31, 0)])
def test_a_sign_flips_only_across_a_pair_with_no_weight(low, high):
    # Step up and down across each boundary
    for before, after in ((low, high), (high, low)):
        a = clockpath.code_controls(before)
        b = clockpath.code_controls(after)
        q_units = {code: sum(clockpath.code_controls(code)["w"]) for code in (before, after)}
        if a["sel_i"] != b["sel_i"]:
            assert 8 in q_units.values(), f"I sign flips between {before} and {after} with I weight left"
        if a["sel_q"] != b["sel_q"]:
            assert 0 in q_units.values(), f"Q sign flips between {before} and {after} with Q weight left"
        assert (a["sel_i"], a["sel_q"]) != (b["sel_i"], b["sel_q"])


def test_phase_rises_with_code_and_turns_once():
    angles = [math.degrees(cmath.phase(phasor(code))) % 360 for code in range(32)]
    assert angles[0] == pytest.approx(0)
    assert angles[8] == pytest.approx(90)
    assert angles[16] == pytest.approx(180)
    assert angles[24] == pytest.approx(270)
    steps = [(angles[(code + 1) % 32] - angles[code]) % 360 for code in range(32)]
    assert all(0 < step < 20 for step in steps)
    assert sum(steps) == pytest.approx(360)


@pytest.mark.parametrize("code", [-1, 32, 1.0, True, "3", None])
def test_bad_codes_raise(code):
    with pytest.raises(ValueError):
        clockpath.code_controls(code)


# Delay between the bench clock and the output

def test_known_delay():
    t, reference, output = clocks(640.5e-12)
    # 50 % of both 60 ps and 45 ps linear edges lands mid-edge
    expected = 640.5 + 45 / 2 - 60 / 2
    assert clockpath.clock_delay(t, reference, output, VDD / 2) == pytest.approx(expected, abs=0.05)


def test_short_delay_is_not_folded():
    t, reference, output = clocks(31.25e-12, out_edge=60e-12)
    assert clockpath.clock_delay(t, reference, output, VDD / 2) == pytest.approx(31.25, abs=0.05)


def test_inverted_output_reads_half_a_cycle_away():
    t, reference, output = clocks(200e-12, out_edge=60e-12)
    inverted = VDD - output
    assert clockpath.clock_delay(t, reference, output, VDD / 2) == pytest.approx(200, abs=0.05)
    assert clockpath.clock_delay(t, reference, inverted, VDD / 2) == pytest.approx(700, abs=0.05)


def test_delay_across_the_wrap_averages_on_the_circle():
    t, reference, _ = clocks(0.0, stop=8.6e-9)
    # Alternate the delay between 999.6 and 1000.0 ps, switching while the output is high
    cycle = np.floor((t - 250e-12) / PERIOD)
    delay = 999.8e-12 + 0.2e-12 * np.where(cycle % 2 == 0, 1, -1)
    output = VDD * (np.clip(((t - delay) % PERIOD) / 60e-12, 0, 1)
                    - np.clip((((t - delay) % PERIOD) - PERIOD / 2) / 60e-12, 0, 1))
    delay = clockpath.clock_delay(t, reference, output, VDD / 2, settle=4.5e-9)
    assert delay == pytest.approx(999.8, abs=0.05)


@pytest.mark.parametrize("out_period", [2 * PERIOD, PERIOD / 2])
def test_output_at_another_frequency_raises(out_period):
    t, reference, output = clocks(300e-12, out_period=out_period)
    with pytest.raises(ValueError, match="cycles|crossings"):
        clockpath.clock_delay(t, reference, output, VDD / 2)


def test_unsettled_output_raises():
    t, reference, _ = clocks(0.0)
    drifting = trapezoid(t, 300e-12 + 0.002 * t)
    with pytest.raises(ValueError, match="moves"):
        clockpath.clock_delay(t, reference, drifting, VDD / 2)


def test_stuck_output_raises():
    t, reference, _ = clocks(0.0)
    with pytest.raises(ValueError, match="rising crossings"):
        clockpath.clock_delay(t, reference, np.full_like(t, 0.3), VDD / 2)


def test_garbled_waveforms_raise():
    t, reference, output = clocks(300e-12)
    broken = output.copy()
    broken[5000] = np.nan
    with pytest.raises(ValueError):
        clockpath.clock_delay(t, reference, broken, VDD / 2)
    with pytest.raises(ValueError):
        clockpath.clock_delay(t[::-1], reference, output, VDD / 2)
    with pytest.raises(ValueError):
        clockpath.clock_delay(t, reference, output[:-10], VDD / 2)
    with pytest.raises(ValueError):
        clockpath.clock_delay(t, reference, ["high"] * t.size, VDD / 2)


# Phase figures over the 32 codes

def ideal(offset=640.0, step=31.25):
    return [(offset + step * code) % 1000 for code in range(32)]


def test_ideal_interpolator():
    figures = clockpath.phase_figures(ideal())
    assert figures["monotonic"] == 1
    assert figures["inl_deg"] == pytest.approx(0, abs=1e-9)
    assert figures["step_max_ps"] == pytest.approx(31.25)
    assert figures["step_min_ps"] == pytest.approx(31.25)


def test_one_late_code_gives_known_inl_and_steps():
    delays = ideal()
    delays[5] += 10
    figures = clockpath.phase_figures(delays)
    # The fitted offset moves by 10/32 ps
    assert figures["inl_deg"] == pytest.approx((10 - 10 / 32) * 0.36)
    assert figures["step_max_ps"] == pytest.approx(41.25)
    assert figures["step_min_ps"] == pytest.approx(21.25)
    assert figures["monotonic"] == 1


@pytest.mark.parametrize("late,early", [(3, 20), (20, 3)])
def test_worst_deviation_is_found_in_either_order(late, early):
    delays = ideal()
    delays[late] += 12
    delays[early] -= 7
    figures = clockpath.phase_figures(delays)
    assert figures["inl_deg"] == pytest.approx((12 - 5 / 32) * 0.36)


@pytest.mark.parametrize("code", [0, 30])
def test_largest_step_is_found_wherever_it_is(code):
    delays = ideal()
    delays[code] -= 15
    figures = clockpath.phase_figures(delays)
    assert figures["step_max_ps"] == pytest.approx(46.25)
    assert figures["step_min_ps"] == pytest.approx(16.25)


def test_wrap_step_counts():
    delays = ideal()
    delays[31] -= 18
    figures = clockpath.phase_figures(delays)
    assert figures["step_max_ps"] == pytest.approx(49.25)
    assert figures["step_min_ps"] == pytest.approx(13.25)


def test_step_backwards_is_not_monotonic():
    delays = ideal()
    delays[12], delays[13] = delays[13], delays[12]
    assert clockpath.phase_figures(delays)["monotonic"] == 0


def test_phase_falling_with_code_is_not_monotonic():
    assert clockpath.phase_figures(ideal()[::-1])["monotonic"] == 0


def test_two_turns_are_not_monotonic():
    figures = clockpath.phase_figures(ideal(step=62.5))
    assert figures["monotonic"] == 0
    assert figures["turns"] == pytest.approx(2)


@pytest.mark.parametrize("delays", [ideal()[:31], ideal() + [0.0], [float("nan")] * 32, ["a"] * 32, None])
def test_garbled_delays_raise(delays):
    with pytest.raises(ValueError):
        clockpath.phase_figures(delays)


# Sweep plan and deck

def test_plan_visits_every_code_once_in_order():
    plan = clockpath.sweep_plan()
    assert [entry["code"] for entry in plan] == list(range(32))
    for before, entry in zip(plan, plan[1:]):
        assert entry["updates"][0][0] >= before["end_ps"]
        assert entry["start_ps"] - entry["updates"][-1][0] == pytest.approx(clockpath.SETTLE_STEP_NS * 1e3)
        assert entry["end_ps"] - entry["start_ps"] == pytest.approx(clockpath.MEASURE_NS * 1e3)


def test_plan_updates_keep_their_place_in_the_clock_cycle():
    plan = clockpath.sweep_plan()
    times = [at for entry in plan for at, _, _ in entry["updates"]]
    assert len(times) == 34
    assert all(at % clockpath.PERIOD_PS == 0 for at in times)


def test_plan_steps_both_codes_by_the_two_update_rule():
    plan = clockpath.sweep_plan()
    doubles = [entry["code"] for entry in plan if len(entry["updates"]) == 2]
    assert doubles == [8, 16, 24]
    for entry in plan[1:]:
        _, data, edge = entry["updates"][-1]
        assert data["code"] == entry["code"]
        assert edge["code"] == (entry["code"] + 8) % 32


def test_timing_plan_steps_down_and_back():
    plan = clockpath.timing_plan()
    entries = plan["entries"]
    assert [entry["code"] for entry in entries] == [18, 17, 18]
    assert [[u[0] for u in entry["updates"]] for entry in entries] == [[], [10000.0], [18000.0]]
    assert (entries[0]["start_ps"], entries[0]["end_ps"]) == (8000.0, 10000.0)
    assert (entries[1]["start_ps"], entries[1]["end_ps"]) == (16000.0, 18000.0)
    assert "start_ps" not in entries[2]
    # The run ends 4.5 ns after the step back, past the load that follows it
    assert plan["stop_ps"] == 22500.0
    for entry in entries[1:]:
        _, data, edge = entry["updates"][-1]
        assert data["code"] == entry["code"]
        assert edge["code"] == entry["code"] + 8


def test_timing_plan_across_a_boundary_takes_two_updates():
    plan = clockpath.timing_plan(code=8)
    assert [len(entry["updates"]) for entry in plan["entries"]] == [0, 1, 2]
    assert plan["entries"][2]["updates"][1][0] == pytest.approx(19000.0)
    assert plan["stop_ps"] == pytest.approx(23500.0)


@pytest.mark.parametrize("steps", [(), (1,), (1, 1), (3, -3)])
def test_timing_plan_that_does_not_return_raises(steps):
    with pytest.raises(ValueError):
        clockpath.timing_plan(steps=steps)


def test_timing_deck_holds_the_word_path_at_its_code():
    deck = clockpath.timing_deck("h.spice", "n.spice", "out.txt")
    assert deck.startswith("* Clock path timing at code 18\n")
    assert "Xdiv clk_d clk500 clk250 clk250b clk125 ld vdd vss clkdiv" in deck
    assert "Xdm clk125 clk_db clk_d ld q0 q1 q2 q3 vdd vss demux4" in deck
    assert "Cg_div_ck" not in deck and "Cg_demux_ck0 " not in deck
    assert clockpath.WORD_WIRES in deck and clockpath.EDGE_WIRES not in deck
    assert "wrdata out.txt " + " ".join(clockpath.TIMING_VECTORS) + "\n" in deck
    assert "let load = v(ld)" in deck
    assert ".tran 1p 22600p 0 11p" in deck
    # Code 18 holds two units on Q and steps to one at 10 ns and back at 18 ns
    assert "Vdw1 dw1 0 PWL(\n+ 0 {1*vdd}\n+ 10000.00p {1*vdd} 10100.00p {0*vdd}\n" \
           "+ 18000.00p {0*vdd} 18100.00p {1*vdd} )" in deck
    assert "Vdsel_i dsel_i 0 PWL(\n+ 0 {1*vdd} )" in deck


def test_sweep_deck_holds_stand_ins_for_the_word_path():
    deck = clockpath.sweep_deck("h.spice", "n.spice", "out.txt")
    assert deck.startswith("* Clock path sweep over 32 codes\n")
    assert "Xsd sa_p sa_n clk_d sd_p sd_n vdd vss strongarm" in deck
    assert "Xso sa_p sa_n clk_db so_p so_n vdd vss strongarm" in deck
    assert " clkdiv" not in deck and " demux4" not in deck
    assert "Cg_div_ck clk_d vss 1.6f" in deck
    assert "Cg_demux_ck0 clk_d vss 1.6f" in deck
    assert "Cg_demux_ckin0 clk_db vss 1.6f" in deck
    assert deck.count(" clkbuf\n") == 4
    assert "Cff_" not in deck and "Cw_" not in deck
    assert f".include {clockpath.CLOCK_WIRES}\n{clockpath.WIRES}\n{clockpath.EDGE_WIRES}\n" in deck
    assert clockpath.WORD_WIRES not in deck
    assert "wrdata out.txt ref ckd ckdb cke ckeb pid\n" in deck
    assert "let pid = v(pdp) - v(pdn)" in deck
    assert "let cke = v(clk_e)" in deck and "let ckeb = v(clk_eb)" in deck
    # The edge interpolator drives its c2mos and the lane's edge samplers and wires
    assert "Xce pep pen clk_e clk_eb vdd vss c2mos" in deck
    assert "Xse sa_p sa_n clk_e se_p se_n vdd vss strongarm" in deck
    assert "Xseb sa_p sa_n clk_eb seb_p seb_n vdd vss strongarm" in deck
    assert deck.count(" strongarm\n") == 4 and deck.count(" c2mos\n") == 2
    # Code 0 holds no unit on Q; the edge code starts at 8 with all eight
    assert "Vdw0 dw0 0 PWL(\n+ 0 {0*vdd}" in deck
    assert "Vew7 ew7 0 PWL(\n+ 0 {1*vdd}" in deck
    plan = clockpath.sweep_plan()
    assert f".tran 1p {plan[-1]['end_ps'] + clockpath.GUARD_PS:.0f}p 0 11p" in deck


def test_clock_path_keeps_the_divider_for_the_step_bench():
    text = clockpath.clock_path(demux=False)
    assert "Xdiv clk_d clk500 clk250 clk250b clk125 ld vdd vss clkdiv" in text
    assert " demux4" not in text and "Cg_div_ck" not in text
    assert "Cg_demux_ck0 clk_d vss 1.6f" in text and clockpath.WORD_WIRES in text
    with pytest.raises(ValueError):
        clockpath.clock_path(demux=True, divider=False)


def test_control_sources_ramp_each_change():
    text = clockpath.control_sources("d", clockpath.code_controls(0),
                                     [clockpath.code_controls(1), clockpath.code_controls(2)],
                                     [1000.0, 2000.0])
    assert "Vdw0 dw0 0 PWL(\n+ 0 {0*vdd}\n+ 1000.00p {0*vdd} 1100.00p {1*vdd} )" in text
    assert "Vdw1 dw1 0 PWL(\n+ 0 {0*vdd}\n+ 2000.00p {0*vdd} 2100.00p {1*vdd} )" in text
    assert "Vdsel_i dsel_i 0 PWL(\n+ 0 {0*vdd} )" in text
    with pytest.raises(ValueError):
        clockpath.control_sources("d", clockpath.code_controls(0), [clockpath.code_controls(1)], [])


# Sweep measurements

def stepped_clock(t, changes, delays, edge=45e-12):
    """Clock whose delay after the I reference steps at each change."""
    which = np.searchsorted(changes, t, side="right")
    return trapezoid(t, np.asarray(delays)[which], edge=edge)


def toy_plan(starts, ends):
    return [{"code": k, "start_ps": a * 1e3, "end_ps": b * 1e3} for k, (a, b) in enumerate(zip(starts, ends))]


def test_sweep_delays_follow_each_step():
    t = np.arange(0, 20e-9, DT)
    reference = trapezoid(t, 0.0)
    output = stepped_clock(t, [7e-9, 13e-9], [600e-12, 631e-12, 690e-12], edge=60e-12)
    plan = toy_plan([3.0, 9.5, 15.5], [7.0, 13.0, 20.0])
    delays = clockpath.code_delays_from_sweep(t, reference, output, VDD / 2, plan)
    np.testing.assert_allclose(delays, [600, 631, 690], atol=0.05)


def test_sweep_window_that_has_not_settled_raises():
    t = np.arange(0, 14e-9, DT)
    reference = trapezoid(t, 0.0)
    output = stepped_clock(t, [7e-9, 9e-9], [600e-12, 620e-12, 640e-12])
    with pytest.raises(ValueError, match="code 1"):
        clockpath.code_delays_from_sweep(t, reference, output, VDD / 2, toy_plan([3.0, 7.5], [7.0, 12.0]))


@pytest.mark.parametrize("late", [12e-12, -7e-12])
def test_duty_distortion_keeps_its_sign(late):
    t = np.arange(0, 6e-9, DT)
    clock = trapezoid(t, 200e-12)
    complement = trapezoid(t, 700e-12 + late)
    assert clockpath.duty_distortion(t, clock, complement, VDD / 2) == pytest.approx(late, abs=0.1e-12)


@pytest.mark.parametrize("start", [0.1e-9, 0.6e-9])
@pytest.mark.parametrize("late", [12e-12, -7e-12])
def test_duty_distortion_reads_one_edge_of_each_in_either_order(start, late):
    t = np.arange(start, start + 1.05e-9, DT)
    clock = trapezoid(t, 200e-12, edge=20e-12)
    complement = trapezoid(t, 700e-12 + late, edge=20e-12)
    assert clockpath.duty_distortion(t, clock, complement, VDD / 2) == pytest.approx(late, abs=0.1e-12)


def test_duty_distortion_rejects_a_complement_in_step():
    t = np.arange(0, 6e-9, DT)
    with pytest.raises(ValueError, match="quarter"):
        clockpath.duty_distortion(t, trapezoid(t, 0.0), trapezoid(t, 30e-12), VDD / 2)


def test_duty_distortion_rejects_a_missing_complement():
    t = np.arange(0, 6e-9, DT)
    with pytest.raises(ValueError):
        clockpath.duty_distortion(t, trapezoid(t, 0.0), np.zeros_like(t), VDD / 2)


@pytest.mark.parametrize("edge", [40e-12, 80e-12])
def test_slope_of_a_linear_edge(edge):
    t = np.arange(0, 4e-9, DT)
    v = trapezoid(t, 100e-12, edge=edge)
    slopes = clockpath.crossing_slopes(t, v, VDD / 2, 0.2 * VDD)
    np.testing.assert_allclose(slopes, VDD / edge, rtol=1e-3)
    falls = clockpath.crossing_slopes(t, v, VDD / 2, 0.2 * VDD, "fall")
    np.testing.assert_allclose(falls, VDD / edge, rtol=1e-3)


def test_slope_without_a_full_edge_raises():
    t = np.arange(0, 1e-9, DT)
    with pytest.raises(ValueError):
        clockpath.crossing_slopes(t, np.full_like(t, 0.5), VDD / 2, 0.2 * VDD)


@pytest.mark.parametrize("skew", [35e-12, -20e-12])
def test_skew_after_keeps_its_sign(skew):
    t = np.arange(0, 40e-9, DT)
    early = trapezoid(t, 300e-12, period=4e-9)
    late = trapezoid(t, 300e-12 + skew, period=8e-9)
    np.testing.assert_allclose(clockpath.skew_after(t, early, late, VDD / 2), skew, atol=0.1e-12)


def word_bench(stuck=None, word_delay=150e-12):
    t = np.arange(0, 30e-9, DT)
    clock = trapezoid(t, 200e-12)
    # ld is high for the cycle around every fourth clock edge
    load = VDD * ((t - 200e-12 + 500e-12) % 4e-9 < 1e-9)
    loads = 200e-12 + 4e-9 * np.arange(1, 7)
    outputs = {}
    for k in range(4):
        delay = word_delay + 10e-12 * k
        outputs[f"q{k}"] = trapezoid(t, loads[0] + delay, period=8e-9)
    if stuck:
        outputs[stuck] = np.zeros_like(t)
    return t, clock, load, outputs


def test_load_edges_and_word_settling():
    t, clock, load, outputs = word_bench()
    loads = clockpath.load_edges(t, clock, load, VDD / 2)
    assert np.all(np.abs(np.diff(loads) - 4e-9) < 1e-12)
    loads = loads[loads < t[-1] - 1e-9]
    settle = clockpath.word_settling(t, loads, outputs, VDD / 2)
    np.testing.assert_allclose(settle, 150e-12 + 30e-12 + 45e-12 / 2 - 45e-12 / 2, atol=0.5e-12)


def test_word_that_never_changes_raises():
    t, clock, load, outputs = word_bench(stuck="q2")
    loads = clockpath.load_edges(t, clock, load, VDD / 2)
    with pytest.raises(ValueError, match="q2"):
        clockpath.word_settling(t, loads[loads < t[-1] - 1e-9], outputs, VDD / 2)


@pytest.mark.parametrize("step", [31e-12, -31e-12])
def test_control_to_clock_finds_the_first_moved_edge(step):
    edges = 0.64e-9 + 1e-9 * np.arange(12)
    edges[5:] += step / 4
    edges[6:] += 3 * step / 4
    delays = clockpath.control_to_clock(edges, 0.0, [4.9e-9], [0.64e-9], [0.64e-9 + step])
    np.testing.assert_allclose(delays, edges[6] - 4.9e-9)


def test_control_to_clock_rejects_a_clock_that_never_moves():
    edges = 0.64e-9 + 1e-9 * np.arange(12)
    with pytest.raises(ValueError):
        clockpath.control_to_clock(edges, 0.0, [4.9e-9], [0.64e-9], [0.671e-9])


# Simulation wrapper

def test_missing_files_raise(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        clockpath.sweep(tmp_path / "none.spice", tmp_path / "none.sp", tmp_path, 1.8)


def test_failed_simulation_raises(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.sp"
    header.write_text("* empty header\n.param vdd=1.8\n")
    netlist.write_text("* no cells\n")
    with pytest.raises(RuntimeError):
        clockpath.sweep(header, netlist, tmp_path / "work", 1.8)


# Whole sweep on ideal waveforms

def wave(t, rises, falls, edge=40e-12, low=0.0, high=VDD):
    """Rail-to-rail wave with linear edges centred on the given crossings."""
    times = np.sort(np.concatenate([rises, falls]))
    up = np.isin(times, rises)
    level = np.zeros_like(t) + (0.0 if up[0] else 1.0)
    for at, rising in zip(times, up):
        ramp = np.clip((t - at) / edge + 0.5, 0, 1)
        level = level + ramp if rising else level - ramp
    return low + (high - low) * level


def clock_rises(stop, codes, delays, effect):
    """clk_d rises, one a cycle, each at the delay of the code in force.

    codes[k + 1] takes over from codes[k] at the first slot whose edge would
    fall after effect[k].
    """
    rises, k = [], 0
    for slot in 30e-12 + 1e-9 * np.arange(int(stop / 1e-9)):
        while k < len(effect) and slot + delays[codes[k]] > effect[k]:
            k += 1
        rises.append(slot + delays[codes[k]])
    rises = np.array(rises)
    return rises[rises < stop - 50e-12]


def word_vectors(t, rises, word_ps=400.0, stuck=None):
    """Word clocks, ld and a toggling word derived from the clk_d rises."""
    c250 = wave(t, rises[0::4] + 400e-12, rises[2::4] + 400e-12)
    c125 = wave(t, rises[0::8] + 385e-12, rises[4::8] + 385e-12)
    loads = rises[3::4]
    ld = wave(t, rises[2::4] + 450e-12, rises[3::4] + 450e-12)
    words = {f"q{k}": wave(t, loads[0::2] + (word_ps + 10 * k) * 1e-12, loads[1::2] + (word_ps + 10 * k) * 1e-12)
             for k in range(4)}
    if stuck:
        words[stuck] = np.zeros_like(t)
    return {"c250": c250, "c125": c125, "load": ld, **words}


def ideal_sweep(lag_ps=300.0, edge_lead_ps=0.0, edge_dcd_ps=3.0):
    plan = clockpath.sweep_plan()
    t = np.arange(0, (plan[-1]["end_ps"] + clockpath.GUARD_PS) * 1e-12, 2e-12)
    delays = 640e-12 + 31.25e-12 * np.arange(32) + 0.3e-12 * np.arange(32) ** 1.5
    changes = np.array([entry["updates"][0][0] for entry in plan[1:]]) * 1e-12
    changes += clockpath.CONTROL_EDGE_PS * 1e-12 / 2
    effect = changes + lag_ps * 1e-12
    rises = clock_rises(t[-1], list(range(32)), delays, effect)
    ckd = wave(t, rises, rises + 500e-12)
    ckdb = wave(t, rises + 490e-12, rises + 990e-12)
    pid = wave(t, rises - 100e-12, rises + 400e-12, edge=300e-12, low=-0.3, high=0.3)

    # Edge clock 8 codes ahead, from its own table folded into one cycle
    edge_delays = (delays - edge_lead_ps * 1e-12) % 1e-9
    edge_rises = clock_rises(t[-1], [(code + 8) % 32 for code in range(32)], edge_delays, effect)
    late = 500e-12 + edge_dcd_ps * 1e-12
    cke = wave(t, edge_rises, edge_rises + 500e-12)
    ckeb = wave(t, edge_rises + late, edge_rises + late + 500e-12)
    vectors = {"ref": trapezoid(t, 0.0), "ckd": ckd, "ckdb": ckdb, "cke": cke, "ckeb": ckeb, "pid": pid}
    return t, vectors, plan, delays, changes, effect, rises


def test_sweep_figures_of_an_ideal_clock_path():
    t, vectors, plan, delays, changes, effect, rises = ideal_sweep()
    figures = clockpath.sweep_figures(t, vectors, VDD, plan)
    assert figures["reference_s"] == pytest.approx(30e-12, abs=0.1e-12)
    np.testing.assert_allclose(figures["code_delay_s"], delays % 1e-9, atol=0.05e-12)
    assert figures["dcd_s"] == pytest.approx(-10e-12, abs=0.1e-12)
    assert figures["clk_slope_v_per_s"] == pytest.approx(VDD / 40e-12, rel=1e-2)
    assert figures["pi_slope_v_per_s"] == pytest.approx(0.6 / 300e-12, rel=1e-2)
    # Each code takes effect at the first clk_d rise after the response lag
    follow = rises[np.searchsorted(rises, effect)] - changes
    assert figures["control_to_clock_s"] == pytest.approx(follow.max(), abs=0.1e-12)
    assert "load_to_word_s" not in figures


@pytest.mark.parametrize("lead_ps, dcd_ps", [(0.0, 3.0), (17.0, -4.0)])
def test_sweep_figures_read_the_edge_clock_by_its_own_code(lead_ps, dcd_ps):
    t, vectors, plan, delays = ideal_sweep(edge_lead_ps=lead_ps, edge_dcd_ps=dcd_ps)[:4]
    figures = clockpath.sweep_figures(t, vectors, VDD, plan)
    expected = (delays - lead_ps * 1e-12) % 1e-9
    np.testing.assert_allclose(figures["edge_code_delay_s"], expected, atol=0.05e-12)
    np.testing.assert_allclose(figures["edge_code_dcd_s"], dcd_ps * 1e-12, atol=0.05e-12)
    assert figures["edge_dcd_s"] == pytest.approx(dcd_ps * 1e-12, abs=0.05e-12)
    assert figures["dcd_s"] == pytest.approx(-10e-12, abs=0.1e-12)


def test_sweep_figures_catch_swapped_edge_clocks():
    t, vectors, plan = ideal_sweep()[:3]
    vectors["cke"], vectors["ckeb"] = vectors["ckeb"], vectors["cke"]
    with pytest.raises(ValueError, match="quarter cycle after clk_d"):
        clockpath.sweep_figures(t, vectors, VDD, plan)


def test_sweep_figures_catch_an_edge_clock_on_the_data_code():
    t, vectors, plan = ideal_sweep()[:3]
    vectors["cke"], vectors["ckeb"] = vectors["ckd"], vectors["ckdb"]
    with pytest.raises(ValueError, match="quarter cycle after clk_d"):
        clockpath.sweep_figures(t, vectors, VDD, plan)


@pytest.mark.parametrize("name", ["cke", "ckeb"])
def test_sweep_figures_without_an_edge_clock_raise(name):
    t, vectors, plan = ideal_sweep()[:3]
    del vectors[name]
    with pytest.raises(KeyError):
        clockpath.sweep_figures(t, vectors, VDD, plan)


def test_sweep_figures_with_a_stuck_edge_clock_raise():
    t, vectors, plan = ideal_sweep()[:3]
    vectors["cke"] = np.zeros_like(t)
    with pytest.raises(ValueError, match="clk_e"):
        clockpath.sweep_figures(t, vectors, VDD, plan)


def test_edge_figures_need_every_edge_code():
    t, vectors, plan = ideal_sweep()[:3]
    with pytest.raises(ValueError, match="31 of the 32 edge codes"):
        clockpath.edge_figures(t, vectors, VDD / 2, plan[:31], np.zeros(31))


def test_sweep_run_without_the_edge_clock_fails(tmp_path):
    t, vectors, plan = ideal_sweep()[:3]
    keep = slice(None, None, 50)
    names = [name for name in clockpath.SWEEP_VECTORS if name != "cke"]
    rows = np.column_stack([t[keep]] + [vectors[name][keep] for name in names])
    path = tmp_path / "sweep.txt"
    np.savetxt(path, rows, header=" ".join(["time"] + names), comments="")
    with pytest.raises(ValueError, match="cke"):
        clockpath.read_wrdata(path, clockpath.SWEEP_VECTORS)


def test_sweep_figures_see_a_later_clock_response():
    early = clockpath.sweep_figures(*ideal_sweep()[:2], VDD, clockpath.sweep_plan())
    late = clockpath.sweep_figures(*ideal_sweep(lag_ps=1300.0)[:2], VDD, clockpath.sweep_plan())
    assert late["control_to_clock_s"] == pytest.approx(early["control_to_clock_s"] + 1e-9, abs=40e-12)


def test_sweep_figures_without_a_pi_output_raise():
    t, vectors, plan = ideal_sweep()[:3]
    del vectors["pid"]
    with pytest.raises(KeyError):
        clockpath.sweep_figures(t, vectors, VDD, plan)


# Interpolator alone

def test_cell_delays_read_the_pi_output_zero_crossing():
    t, vectors, plan, delays = ideal_sweep()[:4]
    found = clockpath.cell_delays(t, vectors, VDD, plan)
    # The ideal pi output crosses zero 100 ps ahead of clk_d
    np.testing.assert_allclose(found, (delays - 100e-12) % 1e-9, atol=0.05e-12)


def test_cell_delays_of_an_inverted_output_read_its_other_edge():
    t, vectors, plan, delays = ideal_sweep()[:4]
    vectors["pid"] = -vectors["pid"]
    found = clockpath.cell_delays(t, vectors, VDD, plan)
    np.testing.assert_allclose(found, (delays + 400e-12) % 1e-9, atol=0.05e-12)


def test_cell_delays_without_a_pi_output_raise():
    t, vectors, plan = ideal_sweep()[:3]
    del vectors["pid"]
    with pytest.raises(KeyError):
        clockpath.cell_delays(t, vectors, VDD, plan)


def test_cell_delays_of_a_stuck_output_raise():
    t, vectors, plan = ideal_sweep()[:3]
    vectors["pid"] = np.full_like(t, -0.3)
    with pytest.raises(ValueError):
        clockpath.cell_delays(t, vectors, VDD, plan)


def test_cell_deck_holds_the_pi_alone_with_its_neighbours():
    deck = clockpath.cell_deck("h.spice", "n.spice", "out.txt", "/cells")
    assert deck.startswith("* Interpolator alone, sweep over 32 codes\n")
    for line in (".include /cells/clkbuf.sp", ".include /cells/c2mos.sp", ".include /cells/rx_bias.sp",
                 "Xpd ki kib kq kqb dsel_i dsel_q dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 nb_pi pdp pdn vdd vss pi",
                 "Xpe ki kib kq kqb esel_i esel_q ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7 nb_pi pep pen vdd vss pi",
                 "Xcd pdp pdn clk_d clk_db vdd vss c2mos", "wrdata out.txt ref pid"):
        assert line in deck, line
    assert "strongarm" not in deck and "clkdiv" not in deck and deck.count(" c2mos\n") == 1


def test_cell_deck_holds_the_second_interpolator_eight_codes_ahead():
    deck = clockpath.cell_deck("h.spice", "n.spice", "out.txt", "/cells")
    ahead = clockpath.code_controls(clockpath.EDGE_OFFSET_CODES)
    behind = clockpath.code_controls(0)
    for j in range(8):
        assert f"Vew{j} ew{j} 0 PWL(\n+ 0 {{{ahead['w'][j]}*vdd}}" in deck
        assert f"Vdw{j} dw{j} 0 PWL(\n+ 0 {{{behind['w'][j]}*vdd}}" in deck
    assert ahead != behind


# Timing run on ideal waveforms

def ideal_timing(lag_ps=300.0, word_ps=400.0, stuck=None, stop_ns=None):
    plan = clockpath.timing_plan()
    stop = (stop_ns * 1e3 if stop_ns else plan["stop_ps"] + clockpath.GUARD_PS) * 1e-12
    t = np.arange(0, stop, 2e-12)
    delays = {18: 203e-12, 17: 172.5e-12}
    codes = [entry["code"] for entry in plan["entries"]]
    changes = np.array([entry["updates"][0][0] for entry in plan["entries"][1:]]) * 1e-12
    changes += clockpath.CONTROL_EDGE_PS * 1e-12 / 2
    effect = changes + lag_ps * 1e-12
    rises = clock_rises(t[-1], codes, delays, effect)
    vectors = {"ref": trapezoid(t, 0.0), "ckd": wave(t, rises, rises + 500e-12),
               **word_vectors(t, rises, word_ps, stuck)}
    return t, vectors, plan, changes, effect, rises


def test_timing_figures_of_an_ideal_word_path():
    t, vectors, plan, changes, effect, rises = ideal_timing()
    figures = clockpath.timing_figures(t, vectors, VDD, plan)
    np.testing.assert_allclose(figures["timing_code_delay_s"], [203e-12, 172.5e-12], atol=0.05e-12)
    assert figures["clk125_skew_s"] == pytest.approx(-15e-12, abs=0.1e-12)
    assert figures["load_to_word_s"] == pytest.approx(430e-12, abs=0.1e-12)
    # The first clk250 rise after a settled word comes one cycle and 400 ps after its load
    assert figures["capture_after_load_s"] == pytest.approx(1.4e-9, abs=40e-12)
    # Loads come every 4 ns, read from 10 ns up to 3 ns before the end at 22.6 ns,
    # the last of them just after the step back at 18 ns
    assert figures["load_edges"] == 3
    follow = rises[np.searchsorted(rises, effect)] - changes
    assert figures["control_to_clock_s"] == pytest.approx(follow.max(), abs=0.1e-12)


@pytest.mark.parametrize("word_ps", [200.0, 600.0])
def test_timing_figures_follow_the_word_delay(word_ps):
    figures = clockpath.timing_figures(*ideal_timing(word_ps=word_ps)[:2], VDD, clockpath.timing_plan())
    assert figures["load_to_word_s"] == pytest.approx((word_ps + 30) * 1e-12, abs=0.1e-12)


def test_timing_figures_see_a_later_clock_response():
    plan = clockpath.timing_plan()
    early = clockpath.timing_figures(*ideal_timing()[:2], VDD, plan)
    late = clockpath.timing_figures(*ideal_timing(lag_ps=1300.0)[:2], VDD, plan)
    assert late["control_to_clock_s"] == pytest.approx(early["control_to_clock_s"] + 1e-9, abs=40e-12)


def test_timing_run_with_a_stuck_word_bit_raises():
    t, vectors, plan = ideal_timing(stuck="q1")[:3]
    with pytest.raises(ValueError, match="q1"):
        clockpath.timing_figures(t, vectors, VDD, plan)


def test_timing_run_too_short_for_two_loads_raises():
    t, vectors, plan = ideal_timing(stop_ns=18.5)[:3]
    with pytest.raises(ValueError, match="load edge"):
        clockpath.timing_figures(t, vectors, VDD, plan)


def test_timing_run_without_a_load_pulse_raises():
    t, vectors, plan = ideal_timing()[:3]
    vectors["load"] = np.zeros_like(t)
    with pytest.raises(ValueError, match="load edges"):
        clockpath.timing_figures(t, vectors, VDD, plan)


def test_timing_run_with_a_garbled_clock_raises():
    t, vectors, plan = ideal_timing()[:3]
    vectors["ckd"] = vectors["ckd"].copy()
    vectors["ckd"][4000] = np.nan
    with pytest.raises(ValueError):
        clockpath.timing_figures(t, vectors, VDD, plan)


def test_timing_plan_that_ends_on_an_unmeasured_code_raises():
    t, vectors, plan = ideal_timing()[:3]
    plan["entries"][2]["code"] = 20
    with pytest.raises(ValueError, match="code 20"):
        clockpath.timing_figures(t, vectors, VDD, plan)


def test_counted_loads_keep_the_load_after_the_last_update():
    loads = np.array([10e-9, 14e-9, 18e-9])
    counted = clockpath.counted_loads(loads, 22e-9, 17.5e-9)
    assert list(counted) == list(loads)


def test_counted_loads_drop_a_load_too_close_to_the_end():
    loads = np.array([10e-9, 14e-9, 18e-9])
    counted = clockpath.counted_loads(loads, 20e-9, 13.5e-9)
    assert list(counted) == [10e-9, 14e-9]


def test_run_that_ends_before_the_load_after_the_update_raises():
    with pytest.raises(ValueError, match="after the last update"):
        clockpath.counted_loads(np.array([10e-9, 14e-9, 18e-9]), 20e-9, 17.5e-9)


@pytest.mark.parametrize("loads", [[], [10e-9], [10e-9, float("nan")], None])
def test_too_few_or_garbled_loads_raise(loads):
    with pytest.raises(ValueError):
        clockpath.counted_loads(loads, 30e-9, 5e-9)


def test_timing_run_that_ends_before_the_load_after_the_step_back_raises():
    t, vectors, plan = ideal_timing(stop_ns=21.0)[:3]
    with pytest.raises(ValueError, match="after the last update"):
        clockpath.timing_figures(t, vectors, VDD, plan)


def lane_gate_count(text, node):
    return sum(1 for line in text.splitlines() if line.startswith("Cg_") and line.split()[1] == node)


def test_every_deck_counts_the_lane_clock_inputs_once():
    # The lane's clk_d drives seven demux and divider clock inputs and clk_db two
    for demux, divider in ((False, False), (False, True), (True, True)):
        text = clockpath.clock_path(demux=demux, divider=divider)
        cells_on_d = int(divider) + int(demux)
        cells_on_db = int(demux)
        assert lane_gate_count(text, "clk_d") + cells_on_d == 7
        assert lane_gate_count(text, "clk_db") + cells_on_db == 2


def subckt_instance_ports(text, name):
    """Ports of the first instance of subckt name in a netlist text."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1] == name:
            return words[1:-1]
    raise AssertionError(f"no instance of {name}")


def test_lane_and_decks_share_the_clock_wires():
    # rx_clocks and the lane take the wire file that the decks include
    lane = (clockpath.CELLS / "rx_lane.sp").read_text()
    clocks = (clockpath.CELLS / "rx_clocks.sp").read_text()
    assert f".include {clockpath.CLOCK_WIRES.name}" in lane
    assert "Cw_clk" not in clocks and "Cw_k" not in clocks
    deck = clockpath.clock_path(edge=True)
    for name in ("clock_wires", "edge_clock_wires", "word_clock_wires"):
        assert subckt_instance_ports(clocks, name) == subckt_instance_ports(deck, name)


def wire_total_ff(node):
    """Sum of the named wire capacitors on node in the clock wire file, in fF."""
    total = 0.0
    for line in clockpath.CLOCK_WIRES.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw_") and words[1] == node:
            total += float(words[3].rstrip("f"))
    return total


def test_clock_wires_hold_each_branch():
    # Trunk and every branch of clk_d and clk_db, one pair of edge clocks
    text = clockpath.CLOCK_WIRES.read_text()
    for name in ("Cw_clk_d_demux", "Cw_clk_d_retime", "Cw_clk_d_divider", "Cw_clk_db_retime"):
        assert f"{name} " in text
    assert wire_total_ff("clk_d") == pytest.approx(38.0)
    assert wire_total_ff("clk_db") == pytest.approx(28.0)
    assert wire_total_ff("clk_e") == pytest.approx(wire_total_ff("clk_eb"))
