"""Sinusoidal jitter tolerance from the closed loop and the statistical eye."""

import math
import os

import numpy as np

from boreal import loop, plant

UI = 500e-12
SJ_HZ = 1e6
SETTLE_WORDS = 48
WINDOW_WORDS = 256
SEED = 7
SEARCH_HIGH_UIPP = 4.0
SEARCH_STEPS = 7
TARGET_BER = 1e-12
WORD = 16 * UI
CODE_STEP = 1e-9 / loop.CODES

SSC_DEVIATION = 0.005
SSC_HZ = 33e3
SSC_WORDS_EACH_SIDE = 300
START_PHASES = 32

# A sweep asks for more SJ frequencies through this variable, in Hz with commas
SWEEP_VARIABLE = "JTOL_SWEEP_HZ"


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


def tolerance(params, lock_delay, delays, bathtub_ber, report=None, known=None, assumed=""):
    """Jitter tolerance (UIpp) at 1 MHz for a BER estimate of 1e-12.

    `known` maps amplitudes already run with track() to their sample delays,
    and `assumed` is the bathtub's noise and jitter, printed with each estimate.
    """
    return tolerance_at(params, lock_delay, delays, bathtub_ber, SJ_HZ, report, assumed, known)


def tolerance_at(params, lock_delay, delays, bathtub_ber, sj_hz, report=None, assumed="", known=None):
    """Jitter tolerance (UIpp) at any SJ frequency, with the search and BER target of tolerance().

    Below 1 MHz the window grows so that it holds as many SJ periods as at
    1 MHz, because a window shorter than one period would miss the peaks of
    the jitter. At 1 MHz this gives tolerance()'s figure. `known` holds
    amplitudes already run at 1 MHz, and is used at 1 MHz only.
    """
    window = max(WINDOW_WORDS, math.ceil(WINDOW_WORDS * SJ_HZ / sj_hz))
    known = dict(known or {}) if sj_hz == SJ_HZ else {}

    def passes(amplitude):
        if amplitude not in known:
            known[amplitude], _ = track(params, lock_delay, amplitude, sj_hz=sj_hz, window_words=window)
        ber = ber_with_tracking(delays, bathtub_ber, known[amplitude])
        if report:
            shown = f"{ber:.3g}" if ber > 1e-40 else "below 1e-40"
            report(f"SJ {amplitude:.3f} UIpp at {sj_hz / 1e6:g} MHz: BER estimate {shown}, {assumed}")
        return ber <= TARGET_BER
    return search(passes)


def sweep_frequencies(environ=None):
    """SJ frequencies (Hz) that JTOL_SWEEP_HZ asks for, none when it is unset or empty."""
    text = (os.environ if environ is None else environ).get(SWEEP_VARIABLE, "").strip()
    if not text:
        return []
    frequencies = []
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            raise ValueError(f"{SWEEP_VARIABLE}: {item!r} is not a frequency") from None
        if not math.isfinite(value) or value <= 0 or value != round(value):
            raise ValueError(f"{SWEEP_VARIABLE}: {item!r} must be a whole number of Hz above 0")
        frequencies.append(int(value))
    return frequencies


def ssc_tracking(params, lock_delay, delays, bathtub_ber, deviation=SSC_DEVIATION, frequency=SSC_HZ,
                 words_each_side=SSC_WORDS_EACH_SIDE, seed=SEED):
    """BER estimate while tracking a triangular down-spread, over a window around its fastest turn.

    The window starts words_each_side words before the spread turns from
    its deepest point back up, with the loop in track and its integral
    holding the frequency offset of that moment, because a whole 30 us
    period would cost ten times the CPU and the turn is where the error peaks.
    """
    period = 1.0 / frequency
    before = words_each_side * WORD
    shift = period / 2 - before
    rate = deviation * (1 - 2 * abs((shift % period) / period - 0.5))
    lane = plant.Plant(params, seed=seed, ssc=(deviation, frequency, shift),
                       start_phase_s=start_phase(params, lock_delay))
    machine = loop.Loop()
    machine.state = loop.TRACK
    machine.integral = int(round(rate * WORD / CODE_STEP * loop.FRACTION))
    trace = loop.closed_loop(lane, machine, 4 * words_each_side, centre=lock_delay)
    settle = 16 * 32
    return ber_with_tracking(delays, bathtub_ber, trace["sample_delay"][settle:]), trace


def lock_time(params, lock_delay, phases=START_PHASES, seed=SEED):
    """Worst time (s) from reset to locked over start phases spread across one clock period.

    Track always ends in locked LOCK_WORDS words later unless the time-out
    comes first, so each run stops when track begins and adds those words.
    """
    worst = 0.0
    for j in range(phases):
        phase = start_phase(params, lock_delay) + j * 1e-9 / phases
        lane = plant.Plant(params, seed=seed + j, start_phase_s=phase)
        machine = loop.Loop()
        timeout = machine.reg("TIMEOUT_WORDS")
        trace = loop.closed_loop(lane, machine, 2 * timeout, centre=lock_delay,
                                 stop=lambda m: m.state != loop.ACQUIRE)
        if machine.state != loop.TRACK or machine.words + machine.reg("LOCK_WORDS") >= timeout:
            return float("inf")
        worst = max(worst, trace["time"][-1] + machine.reg("LOCK_WORDS") * WORD)
    return worst
