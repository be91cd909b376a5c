import numpy as np
import pytest

from boreal import placement
from boreal.prbs import prbs7

UI = 500e-12
DT = 5e-12


def gaussian_pulse(delay, width=150e-12, length=8e-9, tail=0.0):
    t = np.arange(0, length, DT)
    p = 0.3 * np.exp(-0.5 * ((t - delay) / width) ** 2)
    p += tail * np.exp(-0.5 * ((t - delay - UI) / width) ** 2)
    return t, p


def symbols(count=200):
    return [1 if b else -1 for b in prbs7(count)]


def test_superpose_single_symbol_is_the_pulse():
    t, p = gaussian_pulse(2e-9)
    yt, y = placement.superpose(t, p, [1, 0, 0])
    assert np.allclose(y[:t.size], p)
    assert yt.size == t.size + 2 * int(UI / DT)


def test_symmetric_pulse_samples_at_its_peak():
    delay = 2.3e-9
    t, p = gaussian_pulse(delay)
    data_delay, spread = placement.lock_delay(t, p, symbols())
    # symmetric pulse: crossings half a UI from the peak, so the data
    # sampler sits on the peak of a symbol launched at 0
    assert data_delay == pytest.approx(delay, abs=3e-12)
    assert spread < 20e-12


def test_postcursor_moves_the_lock_point_late():
    delay = 2.3e-9
    t, p = gaussian_pulse(delay, tail=0.12)
    data_delay, _ = placement.lock_delay(t, p, symbols())
    assert data_delay > delay + 10e-12


def test_inverted_pulse_fails():
    t, p = gaussian_pulse(2e-9)
    with pytest.raises(ValueError):
        placement.lock_delay(t, -p, symbols())


def test_uneven_grid_fails():
    t, p = gaussian_pulse(2e-9)
    t = t.copy()
    t[10] += 1e-12
    with pytest.raises(ValueError):
        placement.superpose(t, p, [1, -1])


def test_choose_code_known_answer():
    delays = 400e-12 + 31.25e-12 * np.arange(32)
    # 400 + 31.25 * 9 = 681.25 ps, seen modulo 500 ps as 181.25 ps
    code, error = placement.choose_code(delays, 185e-12)
    assert code in (9, 25)
    assert abs(error) <= 15.7e-12
    code, error = placement.choose_code(delays, 681.25e-12)
    assert abs(error) < 1e-15
    assert placement.choose_code(delays, 400e-12 + 31.25e-12 * 3)[0] in (3, 19)


def test_choose_code_sign_of_error():
    delays = 31.25e-12 * np.arange(32)
    code, error = placement.choose_code(delays, 40e-12)
    assert code in (1, 17) and error == pytest.approx(-8.75e-12)
    code, error = placement.choose_code(delays, 55e-12)
    assert code in (2, 18) and error == pytest.approx(7.5e-12)


def test_choose_code_needs_32_finite_delays():
    with pytest.raises(ValueError):
        placement.choose_code(np.arange(31) * 1e-12, 0)
    bad = np.arange(32) * 1e-12
    bad[4] = np.nan
    with pytest.raises(ValueError):
        placement.choose_code(bad, 0)


def test_edge_code_wraps():
    assert placement.edge_code(3) == 11
    assert placement.edge_code(28) == 4
    with pytest.raises(ValueError):
        placement.edge_code(32)
