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


def clocks(delay, stop=9e-9, out_period=PERIOD, out_edge=45e-12):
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


# Simulation wrapper

def test_deck_loads_the_clock_with_samplers():
    deck = clockpath.bench_deck(13, "h.spice", "n.spice", "out.txt")
    assert "Xsd sa_p sa_n clk_d sd_p sd_n vdd vss strongarm" in deck
    assert "Xso sa_p sa_n clk_db so_p so_n vdd vss strongarm" in deck
    assert "rx_bias" in deck
    assert deck.count(" clkbuf\n") == 4
    # Code 13 is quadrant 1 with three units on the Q pair; the edge code is 21
    assert "Vdsel_i dsel_i 0 {1*vdd}" in deck
    assert "Vdw2 dw2 0 {1*vdd}" in deck and "Vdw3 dw3 0 {0*vdd}" in deck
    assert "Vesel_q esel_q 0 {1*vdd}" in deck and "Vew4 ew4 0 {1*vdd}" in deck


def test_missing_files_raise(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        clockpath.run_code(0, tmp_path / "none.spice", tmp_path / "none.sp", tmp_path)


def test_failed_simulation_raises(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.sp"
    header.write_text("* empty header\n.param vdd=1.8\n")
    netlist.write_text("* no cells\n")
    with pytest.raises(RuntimeError):
        clockpath.run_code(0, header, netlist, tmp_path / "work")
