# Block simulation tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boreal import blocks  # noqa: E402

START = 2e-9


def run_of(delay=6.5e-9, height=0.35, offset=0.004, pad_offset=0.0):
    """A slicer and a pad pulse, each a raised cosine one UI wide, on a 1 ps grid."""
    t = np.arange(0, START + 16e-9, 1e-12)
    def bump(centre, peak):
        x = (t - centre) / 500e-12
        return np.where(np.abs(x) < 1, peak * 0.5 * (1 + np.cos(np.pi * x)), 0.0)
    pad = pad_offset + bump(START + delay, 0.8)
    slicer = offset + bump(START + delay + 0.3e-9, height)
    return t, slicer, pad


def test_pulse_starts_at_the_launch_with_the_offset_removed():
    t, slicer, pad = run_of()
    grid, pulse, pad_delay = blocks.pulse_from_run(t, slicer, pad, START)
    assert grid[0] == 0 and np.allclose(np.diff(grid), blocks.T_STEP)
    assert grid[int(np.argmax(pulse))] == pytest.approx(6.8e-9, abs=blocks.T_STEP)
    assert pulse.max() == pytest.approx(0.35, rel=1e-3)
    assert abs(pulse[0]) < 1e-9
    # half height on the rising side of the pad pulse, a quarter UI early
    assert pad_delay == pytest.approx(6.5e-9 - 250e-12, abs=blocks.T_STEP)


@pytest.mark.parametrize("delay", [3e-9, 9e-9])
def test_pad_delay_follows_the_pulse(delay):
    t, slicer, pad = run_of(delay=delay)
    _, _, pad_delay = blocks.pulse_from_run(t, slicer, pad, START)
    assert pad_delay == pytest.approx(delay - 250e-12, abs=blocks.T_STEP)


def test_pulse_that_never_reaches_the_pads_fails():
    t, slicer, pad = run_of()
    with pytest.raises(ValueError, match="pads"):
        blocks.pulse_from_run(t, slicer, -pad, START)


def test_run_without_quiet_time_fails():
    t, slicer, pad = run_of()
    with pytest.raises(ValueError, match="quiet"):
        blocks.pulse_from_run(t[1600:], slicer[1600:], pad[1600:], START)


def test_setting_without_files_fails(tmp_path):
    cfg = {"header": tmp_path / "none.spice", "netlist": tmp_path / "cells.spice", "dir": tmp_path,
           "corner": "tt", "vdd": 1.8}
    with pytest.raises(ValueError, match="missing"):
        blocks.simulate(cfg)
    with pytest.raises(ValueError, match="corner"):
        blocks.simulate(dict(cfg, corner=""))


def test_pulse_deck_holds_zero_until_the_launch():
    cfg = {"header": "h.spice", "netlist": "n.spice", "corner": "tt", "vdd": 1.8, "dir": "."}
    deck = blocks.pulse_deck(cfg)
    assert deck.startswith("* lane pulse at tt\n")
    source = deck.split("vtxp txp_s 0 pwl(")[1].split(")")[0].split()
    times, levels = np.array(source[0::2], dtype=float), np.array(source[1::2], dtype=float)
    assert np.all(levels[times < START - 100e-12] == pytest.approx(0.9))
    assert levels.max() == pytest.approx(1.3)


def timing_runs(sweep_control, timing_control):
    clocks = {"code_delay_s": np.zeros(32), "control_to_clock_s": sweep_control, "dcd_s": -10e-12}
    timing = {"clk125_skew_s": -15e-12, "load_to_word_s": 0.4e-9, "capture_after_load_s": 2.46e-9,
              "control_to_clock_s": timing_control, "load_edges": 2, "timing_code_delay_s": np.zeros(2)}
    return clocks, timing


@pytest.mark.parametrize("sweep_control,timing_control", [(2.2e-9, 1.2e-9), (1.2e-9, 2.2e-9)])
def test_timing_figures_keep_the_slower_control_response(sweep_control, timing_control):
    figures = blocks.timing_figures(*timing_runs(sweep_control, timing_control))
    assert figures["control_to_clock_s"] == 2.2e-9


def test_timing_figures_come_from_the_timing_run():
    figures = blocks.timing_figures(*timing_runs(2.2e-9, 1.2e-9))
    assert figures == {"clk125_skew_s": -15e-12, "load_to_word_s": 0.4e-9, "capture_after_load_s": 2.46e-9,
                       "load_edges": 2, "control_to_clock_s": 2.2e-9}


@pytest.mark.parametrize("name", ["load_to_word_s", "control_to_clock_s"])
def test_timing_figures_without_a_figure_raise(name):
    clocks, timing = timing_runs(2.2e-9, 1.2e-9)
    del timing[name]
    with pytest.raises(KeyError):
        blocks.timing_figures(clocks, timing)
