# Peak-distortion and pattern eye tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import model_cases  # noqa: E402
from boreal import pda, prbs  # noqa: E402

UI = 500e-12
STEP = 5e-12
DELAY = 1.5e-9
CURSORS = {-1: -0.02, 0: 0.3, 1: 0.08, 2: -0.03, 3: 0.01}


def cursor_pulse(cursors=CURSORS, width=100e-12):
    """Narrow triangles that put exactly each cursor at DELAY + k UI."""
    t = np.arange(0, 6e-9, STEP)
    v = np.zeros_like(t)
    for k, value in cursors.items():
        v += value * np.clip(1 - np.abs(t - DELAY - k * UI) / width, 0, None)
    return t, v


def triangle_pulse(amplitude=0.3, half_base=600e-12, peak=1.5e-9):
    t = np.arange(0, 6e-9, STEP)
    return t, amplitude * np.clip(1 - np.abs(t - peak) / half_base, 0, None)


def test_cursors_of_a_known_pulse():
    t, v = cursor_pulse()
    offsets, values = pda.cursors(t, v, DELAY)
    found = {int(k): float(x) for k, x in zip(offsets, values) if abs(x) > 0}
    assert found == pytest.approx(CURSORS, abs=1e-12)


def test_worst_case_height_takes_every_cursor_as_a_magnitude():
    t, v = cursor_pulse()
    assert pda.eye_height(t, v, DELAY) == pytest.approx(2 * (0.3 - 0.14))
    flipped = {**CURSORS, 1: -0.08}
    assert pda.eye_height(*cursor_pulse(flipped), DELAY) == pytest.approx(2 * (0.3 - 0.14))
    doubled = {**CURSORS, 0: 0.6}
    assert pda.eye_height(*cursor_pulse(doubled), DELAY) == pytest.approx(2 * (0.6 - 0.14))


def test_triangle_eye_height_width_and_delay():
    # Main 0.3 (1 - x/W), neighbours as their distance from the peak, W = 600 ps
    eye = pda.eye(*triangle_pulse())
    print(f"triangle eye: {eye['height'] * 1e3:.1f} mV, {eye['width'] * 1e12:.1f} ps")
    assert eye["height"] == pytest.approx(0.4, abs=1e-3)
    assert eye["width"] == pytest.approx(500e-12, abs=1e-12)
    assert eye["delay"] == pytest.approx(1.5e-9, abs=1e-12)


def test_delay_outside_the_record_fails():
    t, v = cursor_pulse()
    with pytest.raises(ValueError, match="outside"):
        pda.cursors(t, v, 7e-9)
    with pytest.raises(ValueError, match="uniform"):
        pda.cursors(t[::-1], v, DELAY)


def long_tailed_pulse():
    """Triangular main cursor with a slow tail, as a lossy trace leaves after the CTLE."""
    t = np.arange(0, 16e-9, STEP)
    main = 0.2 * np.clip(1 - np.abs(t - 1.5e-9) / UI, 0, None)
    tail = np.where(t > 2e-9, 0.02 * np.exp(-(t - 2e-9) / 2e-9), 0.0)
    return t, main + tail


def test_dr4_pattern_eye_is_wider_than_the_peak_distortion_eye():
    t, v = long_tailed_pulse()
    worst = pda.eye(t, v, step=2e-12)
    pattern = pda.pattern_eye(t, v, prbs.prbs7(254), worst["delay"], step=2e-12)
    print(f"peak distortion {worst['width'] * 1e12:.0f} ps, PRBS7 {pattern['width'] * 1e12:.0f} ps")
    assert pattern["width"] > 1.15 * worst["width"]
    assert pattern["height"] > worst["height"]


def test_pattern_eye_matches_peak_distortion_without_isi():
    t, v = triangle_pulse(half_base=400e-12)
    worst = pda.eye(t, v, step=2e-12)
    pattern = pda.pattern_eye(t, v, prbs.prbs7(254), worst["delay"], step=2e-12)
    assert pattern["height"] == pytest.approx(worst["height"], abs=1e-6)


def test_crossing_slope_of_a_clean_pulse():
    # Gaussian edges of 40 ps rms on 0.2 V: 2 * 0.2 / (40 ps sqrt(2 pi)) at the crossing
    t, v = model_cases.clean_pulse()
    slope = pda.crossing_slope(t, v, prbs.prbs7(254))
    assert slope == pytest.approx(2 * 0.2 / (40e-12 * np.sqrt(2 * np.pi)), rel=0.02)
