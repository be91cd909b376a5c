# Jitter tolerance tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import model_cases  # noqa: E402
from boreal import jtol  # noqa: E402

LOCK = model_cases.PULSE_DELAY + 250e-12


def test_search_takes_a_fixed_number_of_steps():
    tried = []

    def passes(amplitude):
        tried.append(amplitude)
        return amplitude <= 1.3

    found = jtol.search(passes, high=4.0, steps=7)
    assert len(tried) == 7
    assert 1.3 - 4.0 / 128 <= found <= 1.3


def test_search_of_a_loop_that_never_passes_gives_zero():
    assert jtol.search(lambda amplitude: False) == 0.0


def test_ber_with_tracking_averages_the_bathtub():
    delays = np.array([0.0, 1.0, 2.0, 3.0])
    ber = np.array([1e-3, 1e-9, 1e-15, 1e-9])
    assert jtol.ber_with_tracking(delays, ber, [2.0, 2.0, 1.0, 3.0]) == pytest.approx((2e-15 + 2e-9) / 4)
    assert jtol.ber_with_tracking(delays, ber, [5.0]) == 0.5


def test_start_phase_puts_code_0_on_the_lock_point():
    params = model_cases.params()
    delays, trace = jtol.track(params, LOCK, 0.0, settle_words=0, window_words=1)
    assert abs(delays[0] - LOCK) < 1e-15


def test_tracking_error_grows_with_the_jitter():
    params = model_cases.params(capture=1.5e-9, control=1.0e-9)
    small = np.ptp(jtol.track(params, LOCK, 0.2)[0])
    large = np.ptp(jtol.track(params, LOCK, 2.0)[0])
    print(f"tracking error {small * 1e12:.0f} ps at 0.2 UIpp, {large * 1e12:.0f} ps at 2 UIpp")
    assert large > 1.5 * small


def test_spread_spectrum_is_tracked_through_its_turn():
    params = model_cases.params(capture=1.5e-9, control=1.0e-9)
    delays = np.arange(LOCK - 400e-12, LOCK + 400e-12, 2e-12)
    ber = np.where(np.abs(delays - LOCK) < 200e-12, 1e-20, 0.5)
    estimate, trace = jtol.ssc_tracking(params, LOCK, delays, ber, words_each_side=150)
    spread = np.ptp(trace["sample_delay"][16 * 32:])
    print(f"spread-spectrum tracking error {spread * 1e12:.0f} ps pp, BER estimate {estimate:.3g}")
    assert spread < 300e-12
    assert estimate < 1e-12


def test_spread_spectrum_moves_the_launch_by_its_integral():
    from boreal.plant import ssc_displacement
    period = 1 / 33e3
    assert ssc_displacement(period, 0.005, 33e3) == pytest.approx(0.005 * period / 2)
    assert ssc_displacement(period / 2, 0.005, 33e3) == pytest.approx(0.005 * period / 4)
    assert ssc_displacement(period / 4, 0.005, 33e3) == pytest.approx(0.005 * period / 16)


def test_lock_time_from_every_phase():
    params = model_cases.params(capture=1.5e-9, control=1.0e-9)
    worst = jtol.lock_time(params, LOCK, phases=8)
    print(f"worst lock time {worst * 1e6:.2f} us over 8 phases")
    assert 128 * 8e-9 < worst < 4e-6


def test_lock_time_without_transitions_is_never(monkeypatch):
    from boreal import plant
    params = model_cases.params()

    class Quiet(plant.Plant):
        def __init__(self, *args, **kwargs):
            kwargs["bits"] = [1] * 16
            super().__init__(*args, **kwargs)

    monkeypatch.setattr(jtol.plant, "Plant", Quiet)
    assert jtol.lock_time(params, LOCK, phases=1) == float("inf")
