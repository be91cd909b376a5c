"""Sinusoidal jitter tolerance from the closed loop and the statistical eye."""

import numpy as np

from boreal import loop, plant, stateye

UI = 500e-12
SJ_HZ = 1e6
SETTLE_WORDS = 48
WINDOW_WORDS = 256
SEED = 7
SEARCH_HIGH_UIPP = 4.0
SEARCH_STEPS = 7
TARGET_BER = 1e-12


def start_phase(params, lock_delay, code=0):
    """Transmitter start that puts the data sampler at `code` on the lock point, so acquisition is short."""
    return params["reference_s"] + params["code_delay_s"][code] + params["aperture_s"] - lock_delay


def track(params, lock_delay, sj_uipp, sj_hz=SJ_HZ, ppm=0.0, ssc=None, seed=SEED,
          settle_words=SETTLE_WORDS, window_words=WINDOW_WORDS):
    """Run the loop on the plant with SJ and return the data sample delays over the window and the trace."""
    lane = plant.Plant(params, sj_uipp=sj_uipp, sj_hz=sj_hz, ppm=ppm, ssc=ssc, seed=seed,
                       start_phase_s=start_phase(params, lock_delay))
    trace = loop.closed_loop(lane, loop.Loop(), 2 * (settle_words + window_words), centre=lock_delay)
    first = 16 * settle_words
    return trace["sample_delay"][first:], trace


def ber_with_tracking(delays, bathtub_ber, sample_delays):
    """Mean of the bathtub over the sampling delays the loop produced; off the grid counts as 0.5."""
    return float(np.mean(np.interp(sample_delays, delays, bathtub_ber, left=0.5, right=0.5)))


def search(passes, high=SEARCH_HIGH_UIPP, steps=SEARCH_STEPS):
    """Largest amplitude that passes, by bisection with a fixed number of steps from [0, high]."""
    low = 0.0
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def tolerance(params, lock_delay, delays, bathtub_ber, report=None, known=None):
    """Jitter tolerance (UIpp) at 1 MHz for a BER estimate of 1e-12.

    `known` maps amplitudes already run with track() to their sample delays.
    """
    known = dict(known or {})

    def passes(amplitude):
        if amplitude not in known:
            known[amplitude], _ = track(params, lock_delay, amplitude)
        sample_delays = known[amplitude]
        ber = ber_with_tracking(delays, bathtub_ber, sample_delays)
        if report:
            report(f"SJ {amplitude:.3f} UIpp at 1 MHz: BER estimate {ber:.3g}")
        return ber <= TARGET_BER
    return search(passes)
