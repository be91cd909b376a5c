import numpy as np
import pytest

from boreal import tx


def crossing_times(points, level, t0, t1):
    t = np.linspace(t0, t1, 200001)
    v = tx.pwl_value(points, t)
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    return t[idx]


def test_edges_are_80ps_20_to_80():
    points = tx.symbol_pwl([-1, 1, 1, -1], t_start=10e-9)
    # rising edge from -1 to +1 at the boundary 10.5 ns
    t20 = crossing_times(points, -1 + 0.4, 10.2e-9, 10.8e-9)[0]
    t80 = crossing_times(points, -1 + 1.6, 10.2e-9, 10.8e-9)[0]
    assert t80 - t20 == pytest.approx(80e-12, abs=0.5e-12)


def test_crossings_sit_on_bit_boundaries():
    symbols = tx.bits_to_symbols([1, 0, 1, 1, 0])
    points = tx.symbol_pwl(symbols, t_start=20e-9)
    zeros = crossing_times(points, 0.0, 20.2e-9, 22.3e-9)
    assert np.allclose(zeros, [20.5e-9, 21.0e-9, 22.0e-9], atol=0.05e-12 + 1e-14)


def test_holds_zero_before_start_and_signs():
    points = tx.symbol_pwl([1, -1], t_start=5e-9)
    assert tx.pwl_value(points, 4.0e-9) == 0.0
    assert tx.pwl_value(points, 5.25e-9) == pytest.approx(1.0)
    assert tx.pwl_value(points, 5.75e-9) == pytest.approx(-1.0)


def test_pwl_text_scales_and_offsets():
    points = [(0.0, 0.0), (1e-9, 1.0)]
    assert tx.pwl_text(points, 0.4, 0.9) == "0.000000e+00 0.900000 1.000000e-09 1.300000"


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        tx.symbol_pwl([], 1e-9)
    with pytest.raises(ValueError):
        tx.bits_to_symbols([0, 2])
    with pytest.raises(ValueError):
        tx.symbol_pwl([1, 3], 1e-9)
    with pytest.raises(ValueError):
        tx.pwl_text([(1e-9, 0), (1e-9, 1)], 1.0)
