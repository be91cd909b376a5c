# Statistical eye and BER estimate tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import model_cases  # noqa: E402
from boreal import stateye  # noqa: E402


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def test_gaussian_tail_against_erfc():
    for x in (-2.0, 0.0, 3.0, 7.034, 15.0):
        assert stateye.gaussian_tail(x) == pytest.approx(q(x), rel=1e-4)


def test_isi_distribution_of_two_cursors():
    levels, odds = stateye.isi_distribution([0.1, -0.05])
    assert levels == pytest.approx([-0.15, -0.05, 0.05, 0.15], abs=1e-9)
    assert odds == pytest.approx([0.25] * 4)


def test_error_rate_without_isi():
    levels, odds = np.array([0.0]), np.array([1.0])
    assert stateye.error_rate(0.1, levels, odds, 0.01) == pytest.approx(q(10), rel=1e-3)
    shifted = stateye.error_rate(0.1, levels, odds, 0.01, threshold=0.03)
    assert shifted == pytest.approx(0.5 * (q(7) + q(13)), rel=1e-3)


def test_offset_is_taken_on_its_worse_side():
    t, v = model_cases.clean_pulse()
    centre = model_cases.PULSE_DELAY + 250e-12
    plain = stateye.ber_at(t, v, centre, 0.02)
    with_offset = stateye.ber_at(t, v, centre, 0.02, offset_v=0.04)
    assert with_offset == pytest.approx(0.5 * (q(8) + q(12)), rel=1e-2)
    assert with_offset > 100 * plain


def test_bathtub_with_jitter_of_a_clean_eye():
    # Clean pulse, no noise: the BER only rises where jitter carries the
    # instant past a crossing that a change of bit puts there, 0.5 Q(d / sigma_t)
    t, v = model_cases.clean_pulse()
    delays = np.arange(150e-12, 750e-12, 1e-12)
    sigma_t = 10e-12
    ber = stateye.bathtub(t, v, delays, 1e-4, sigma_t)
    centre = model_cases.PULSE_DELAY + 250e-12
    for distance in (30e-12, 50e-12):
        k = int(np.argmin(np.abs(delays - (centre + 250e-12 - distance))))
        assert ber[k] == pytest.approx(0.5 * q(distance / sigma_t), rel=0.1)


def test_width_of_a_known_bathtub():
    delays = np.arange(-300e-12, 300e-12, 1e-12)
    sigma = 10e-12
    ber = np.array([q((200e-12 - abs(d)) / sigma) for d in delays])
    assert stateye.width_at(delays, ber) == pytest.approx(2 * (200e-12 - 7.034 * sigma), abs=0.2e-12)


def test_height_of_a_clean_eye_at_1e12():
    t, v = model_cases.clean_pulse()
    centre = model_cases.PULSE_DELAY + 250e-12
    height = stateye.height_at(t, v, centre, 0.01)
    assert height == pytest.approx(2 * (0.2 - 7.034 * 0.01), abs=0.5e-3)


def test_estimate_states_its_noise_and_jitter():
    t, v = model_cases.clean_pulse()
    centre = model_cases.PULSE_DELAY + 250e-12
    ber, text = stateye.estimate(t, v, centre, 0.05, 3e-12, 0.0)
    print(f"BER {ber:.3g}, {text}")
    assert ber == pytest.approx(q(4), rel=0.02)
    assert "50 mV rms" in text and "3 ps rms" in text and "offset 0 mV" in text


def test_bathtub_that_never_rises_fails():
    delays = np.arange(0, 100e-12, 1e-12)
    with pytest.raises(ValueError, match="does not rise"):
        stateye.width_at(delays, np.full(delays.size, 1e-20))
    assert stateye.width_at(delays, np.full(delays.size, 1e-3)) == 0.0
