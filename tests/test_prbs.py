"""PRBS7 generator and checker tests."""

import numpy as np
import pytest

from boreal.prbs import prbs7, prbs7_check


def runs(bits):
    # Split one period, taken as circular, into (bit, length) runs
    start = next(k for k in range(1, len(bits)) if bits[k] != bits[k - 1])
    rotated = bits[start:] + bits[:start]
    found = []
    for bit in rotated:
        if found and found[-1][0] == bit:
            found[-1][1] += 1
        else:
            found.append([bit, 1])
    return [tuple(run) for run in found]


def test_start_from_all_ones():
    # Taps 7 and 6 give seven ones, six zeros, a one, five zeros, two ones
    assert prbs7(21) == [1] * 7 + [0] * 6 + [1] + [0] * 5 + [1, 1]


def test_recurrence_is_x7_x6_1():
    # Every bit is the XOR of the bits 7 and 6 places before it, which rules
    # out the mirror polynomial x^7 + x + 1 with the same period and runs
    bits = prbs7(400)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 400))


def test_period_balance_and_runs():
    bits = prbs7(381)
    assert bits[:127] == bits[127:254] == bits[254:381]
    assert len(set(bits[:127])) == 2
    assert sum(bits[:127]) == 64

    period = runs(bits[:127])
    assert max(length for bit, length in period if bit == 1) == 7
    assert max(length for bit, length in period if bit == 0) == 6
    assert period.count((1, 7)) == 1
    assert period.count((0, 6)) == 1


def test_seed_comes_out_first_and_is_a_phase():
    bits = prbs7(7, seed=0b1010011)
    assert bits == [1, 0, 1, 0, 0, 1, 1]

    # Any non-zero seed is a phase of the same sequence
    reference = prbs7(254)
    shifted = prbs7(127, seed=0b1010011)
    phases = [k for k in range(127) if reference[k:k + 127] == shifted]
    assert len(phases) == 1


@pytest.mark.parametrize("count, seed", [
    (10, 0), (10, 128), (10, -1), (10, 1.0), (10, None), (10, "0x7F"), (10, True),
    (0, 0x7F), (-5, 0x7F), (2.5, 0x7F), ("10", 0x7F), (None, 0x7F),
])
def test_generator_rejects_bad_arguments(count, seed):
    with pytest.raises(ValueError):
        prbs7(count, seed)


def test_checker_passes_clean_stream_from_any_phase():
    assert prbs7_check(prbs7(254)) == 0
    assert prbs7_check(prbs7(300)[41:]) == 0
    assert prbs7_check(np.array(prbs7(200, seed=0x15))) == 0


def test_checker_counts_one_error_three_times():
    # A wrong bit fails itself and the two later predictions that use it
    bits = prbs7(254)
    bits[100] ^= 1
    assert prbs7_check(bits) == 3

    # At the end no later prediction uses it
    bits = prbs7(254)
    bits[-1] ^= 1
    assert prbs7_check(bits) == 1


def test_checker_fails_inverted_and_stuck_streams():
    inverted = [1 - bit for bit in prbs7(254)]
    assert prbs7_check(inverted) == 247
    assert prbs7_check([0] * 254) == 247
    assert prbs7_check([1] * 254) == 247


@pytest.mark.parametrize("bits", [
    None, [], prbs7(7), 5, "1111111000000", prbs7(20) + [2], prbs7(20) + [-1],
    prbs7(20) + [0.5], [None] * 10,
])
def test_checker_rejects_garbled_input(bits):
    with pytest.raises(ValueError):
        prbs7_check(bits)
