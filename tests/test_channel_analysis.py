# Channel measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import analysis  # noqa: E402

TAU = 100e-12            # RC low-pass, corner 1.59 GHz
DF = 5e6
F_TOP = 40e9


def rc_s21(freq):
    return 1 / (1 + 2j * np.pi * freq * TAU)


def rc_ramp(t):
    """Response of the RC low-pass to a unit-slope ramp starting at t = 0."""
    t = np.maximum(t, 0)
    return t - TAU * (1 - np.exp(-t / TAU))


def rc_pulse(t, times, values):
    """Closed-form RC response to a piecewise-linear pulse, as a sum of ramps."""
    slopes = np.diff(values) / np.diff(times)
    kinks = np.diff(np.concatenate([[0.0], slopes, [0.0]]))
    return sum(k * rc_ramp(t - start) for k, start in zip(kinks, times))


def rc_grid():
    freq = DF * np.arange(1, int(F_TOP / DF) + 1)
    return freq, rc_s21(freq)


def test_loss_of_rc_at_its_corner():
    print("loss at the RC corner is 3.01 dB")
    freq = np.linspace(1e7, 1e10, 2000)
    corner = 1 / (2 * np.pi * TAU)
    loss = analysis.loss_at(freq, rc_s21(freq), corner)
    assert loss == pytest.approx(3.0103, abs=0.01)
    assert analysis.loss_at(freq, 2 * rc_s21(freq), corner) == pytest.approx(3.0103 - 6.0206, abs=0.01)


def test_loss_outside_sweep_raises():
    freq = np.linspace(1e7, 1e9, 100)
    with pytest.raises(ValueError):
        analysis.loss_at(freq, rc_s21(freq), 2e9)


def test_pwl_spectrum_of_trapezoid():
    print("trapezoid spectrum against sinc products")
    width, edge = 500e-12, 100e-12
    times, values = analysis.trapezoid(1e-9, width, edge, 1.0)
    freq = np.array([0.0, 1e8, 7e8, 1.3e9, 3e9])
    closed = width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * (1e-9 + (width + edge) / 2))
    assert np.allclose(analysis.pwl_spectrum(times, values, freq), closed, atol=1e-15)


def test_rc_pulse_matches_closed_form():
    print("RC pulse by inverse FFT against the closed form")
    freq, s21 = rc_grid()
    times, values = analysis.trapezoid(1e-9, 500e-12, 133e-12, 0.4)
    t, wave = analysis.pulse_from_s21(freq, s21, 1.0, times, values, 10e-9)
    exact = rc_pulse(t, times, values)
    assert np.max(np.abs(wave - exact)) < 0.003 * np.max(exact)
    assert t[np.argmax(wave)] == pytest.approx(t[np.argmax(exact)], abs=6e-12)


def test_rc_pulse_catches_factor_two_and_sign():
    freq, s21 = rc_grid()
    times, values = analysis.trapezoid(1e-9, 500e-12, 133e-12, 0.4)
    t, exact_wave = analysis.pulse_from_s21(freq, s21, 1.0, times, values, 10e-9)
    exact = rc_pulse(t, times, values)
    for wrong, dc in ((2 * s21, 2.0), (np.conj(s21), 1.0), (-s21, -1.0)):
        _, wave = analysis.pulse_from_s21(freq, wrong, dc, times, values, 10e-9)
        assert np.max(np.abs(wave - exact)) > 0.2 * np.max(exact)


def test_pulse_error_against_closed_form():
    print("pulse error of a transient with a known bump")
    freq, s21 = rc_grid()
    times, values = analysis.trapezoid(1e-9, 500e-12, 133e-12, 0.4)
    t, wave = analysis.pulse_from_s21(freq, s21, 1.0, times, values, 10e-9)
    t_fine = np.linspace(0, 10e-9, 20001)
    exact = rc_pulse(t_fine, times, values)
    peak = np.max(exact)
    assert analysis.pulse_error_pct(t, wave, t_fine, exact) < 0.3
    bumped = exact + 0.05 * peak * np.exp(-((t_fine - 4e-9) / 50e-12) ** 2)
    assert analysis.pulse_error_pct(t, wave, t_fine, bumped) == pytest.approx(5.0, abs=0.3)


def test_pulse_error_picks_the_largest_either_way():
    t = np.linspace(0, 1e-9, 1001)
    reference = np.sin(np.pi * t / 1e-9)
    small = 0.02 * np.exp(-((t - 0.3e-9) / 20e-12) ** 2)
    large = 0.03 * np.exp(-((t - 0.7e-9) / 20e-12) ** 2)
    assert analysis.pulse_error_pct(t, reference, t, reference + small - large) == pytest.approx(3.0, abs=0.01)
    assert analysis.pulse_error_pct(t, reference, t, reference + large - small) == pytest.approx(3.0, abs=0.01)
    assert analysis.pulse_error_pct(t, reference, t, reference - large + small) == pytest.approx(3.0, abs=0.01)


def test_pulse_error_needs_full_cover():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        analysis.pulse_error_pct(t, np.sin(t * 1e9), t[10:], np.sin(t[10:] * 1e9))
    with pytest.raises(ValueError):
        analysis.pulse_error_pct(t, np.zeros_like(t), t, np.sin(t * 1e9))


def test_pulse_rejects_bad_grids():
    times, values = analysis.trapezoid(1e-9, 500e-12, 133e-12, 0.4)
    freq = np.logspace(7, 10, 400)
    with pytest.raises(ValueError):
        analysis.pulse_from_s21(freq, rc_s21(freq), 1.0, times, values, 10e-9)
    freq = 100e6 * np.arange(1, 201)
    with pytest.raises(ValueError):
        analysis.pulse_from_s21(freq, rc_s21(freq), 1.0, times, values, 10e-9)
    freq, s21 = rc_grid()
    s21[5] = np.nan
    with pytest.raises(ValueError):
        analysis.pulse_from_s21(freq, s21, 1.0, times, values, 10e-9)


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency s21_re s21_im\n 1e6 0.9 -0.1\n 2e6 0.8 -0.2\n")
    scale, cols = analysis.read_columns(good, ["s21_re", "s21_im"])
    assert list(scale) == [1e6, 2e6]
    assert list(cols["s21_im"]) == [-0.1, -0.2]


@pytest.mark.parametrize("text", [
    None,
    "",
    " frequency s21_re\n 1e6 0.9\n 2e6 0.8\n",
    " frequency s21_re s21_im\n 1e6 0.9 -0.1\n 2e6 0.8 oops\n",
    " frequency s21_re s21_im\n 1e6 0.9 -0.1\n 2e6 0.8\n",
    " frequency s21_re s21_im\n 1e6 0.9 -0.1\n 2e6 nan -0.2\n",
    " frequency s21_re s21_im\n 2e6 0.9 -0.1\n 1e6 0.8 -0.2\n",
])
def test_read_columns_rejects_missing_or_garbled(tmp_path, text):
    path = tmp_path / "s21.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises((ValueError, OSError)):
        analysis.read_columns(path, ["s21_re", "s21_im"])


def test_read_printed():
    log = "Circuit: * x\ns21_dc = 8.941e-01\n"
    assert analysis.read_printed(log, "s21_dc") == pytest.approx(0.8941)
    for text in ("Circuit: * x\n", "s21_dc = nan\n", "s21_dc = 8.9e-01x\n"):
        with pytest.raises(ValueError):
            analysis.read_printed(text, "s21_dc")


@pytest.mark.parametrize("body", [
    "r1 a 0 1k\nx1 a 0 nosuchcell\n",
    "r1 a 0 1k\n.control\nset num_threads=1\nop\nprint v(nowhere)\n.endc\n",
])
def test_ngspice_error_raises(tmp_path, body):
    print("a deck that ngspice rejects")
    with pytest.raises(RuntimeError):
        analysis.run_ngspice(f"* broken\n{body}.end\n", "broken", tmp_path)


def bumps(freq, *pairs):
    """Loss in dB made of Gaussian bumps, each (dB, centre)."""
    return sum(height * np.exp(-((freq - centre) / 100e6) ** 2) for height, centre in pairs)


def test_loss_difference_known_answer():
    print("loss difference of a reference with two bumps")
    freq = np.linspace(10e6, 8e9, 800)
    reference = rc_s21(freq)
    lossier = reference * 10 ** (-bumps(freq, (1.5, 2e9), (-0.8, 1e9), (3.0, 6e9)) / 20)
    band, difference = analysis.loss_difference(freq, lossier, reference, 5e9)
    assert band[-1] <= 5e9
    assert analysis.largest(band, difference) == pytest.approx((1.5, 2e9), rel=1e-2)
    assert analysis.largest(*analysis.loss_difference(freq, reference, lossier, 5e9)) == pytest.approx((-1.5, 2e9), rel=1e-2)
    half = analysis.loss_difference(freq, reference / 2, reference, 5e9)[1]
    assert np.allclose(half, 6.0206, atol=1e-4)


def test_largest_either_sign_and_order():
    freq = np.array([1e9, 2e9, 3e9])
    assert analysis.largest(freq, np.array([0.5, -1.2, 0.9])) == (-1.2, 2e9)
    assert analysis.largest(freq, np.array([-0.5, 1.2, -0.9])) == (1.2, 2e9)
    assert analysis.largest(freq, np.array([0.9, -1.2, 0.5])) == (-1.2, 2e9)
    assert analysis.largest(freq, np.array([1.3, -1.2, 0.5])) == (1.3, 1e9)


@pytest.mark.parametrize("case", ["nan", "zero", "short", "top", "order"])
def test_loss_difference_rejects_garbled(case):
    freq = np.linspace(10e6, 8e9, 100)
    s21 = rc_s21(freq)
    reference = rc_s21(freq)
    top = 5e9
    if case == "nan":
        s21[3] = np.nan
    elif case == "zero":
        reference[5] = 0
    elif case == "short":
        s21 = s21[:-1]
    elif case == "top":
        top = 9e9
    elif case == "order":
        freq = freq[::-1]
    with pytest.raises(ValueError):
        analysis.loss_difference(freq, s21, reference, top)
