"""First-cut placement of the sampling clocks from block simulations."""

import numpy as np

UI = 500e-12
CODES = 32
CLOCK_PERIOD = 1e-9
EDGE_OFFSET_CODES = 8


def pulse_grid(t, pulse):
    """A pulse and its time grid as float arrays, checked for a uniform rising grid."""
    t = np.asarray(t, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if t.ndim != 1 or t.size < 3 or t.size != pulse.size:
        raise ValueError("pulse and time grid must be equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(pulse))):
        raise ValueError("pulse holds a non-finite value")
    step = t[1] - t[0]
    if step <= 0 or not np.allclose(np.diff(t), step, rtol=1e-6, atol=1e-18):
        raise ValueError("time grid must be uniform and rising")
    return t, pulse


def superpose(t, pulse, symbols, ui=UI):
    """Signal of a linear channel: the pulse superposed on the symbols.

    `t` is a uniform grid starting at the launch of symbol 0, `pulse` the
    response to one +1 symbol launched at t = 0.
    """
    t, pulse = pulse_grid(t, pulse)
    dt = t[1] - t[0]
    shift = ui / dt
    if abs(shift - round(shift)) > 1e-6:
        raise ValueError("the UI must be a whole number of grid steps")
    shift = int(round(shift))
    length = t.size + shift * (len(symbols) - 1)
    y = np.zeros(length)
    for j, a in enumerate(symbols):
        y[j * shift:j * shift + t.size] += a * pulse
    return t[0] + dt * np.arange(length), y


def lock_delay(t, pulse, symbols, ui=UI):
    """Delay from a symbol's launch to where a bang-bang loop samples it.

    The loop puts its edge sampler on the median crossing and the data
    sampler half a UI later. Returns (data_delay, spread), where spread is
    the peak-to-peak spread of the crossings (s).
    """
    pulse = np.asarray(pulse, dtype=float)
    peak = int(np.argmax(pulse))
    if pulse[peak] <= 0 or pulse[peak] < abs(np.min(pulse)):
        raise ValueError("pulse has no positive main cursor")
    center = t[peak] - t[0]
    yt, y = superpose(t, pulse, symbols, ui)

    # Take crossings once the pulse's tail has filled in
    settle = center + 4 * ui
    offsets = []
    for j in range(1, len(symbols)):
        if symbols[j] == symbols[j - 1]:
            continue
        nominal = t[0] + center + (j - 0.5) * ui
        if nominal - t[0] < settle:
            continue
        window = (yt > nominal - ui / 2) & (yt < nominal + ui / 2)
        index = np.nonzero(window)[0]
        if index.size < 3:
            continue
        segment = y[index]
        sign = np.sign(segment)
        change = np.nonzero(sign[1:] != sign[:-1])[0]
        if change.size == 0:
            continue
        # the crossing nearest the nominal boundary
        k = change[np.argmin(np.abs(yt[index][change] - nominal))]
        t0, t1 = yt[index][k], yt[index][k + 1]
        v0, v1 = segment[k], segment[k + 1]
        crossing = t0 - v0 * (t1 - t0) / (v1 - v0)
        offsets.append(crossing - nominal)
    if len(offsets) < 8:
        raise ValueError(f"only {len(offsets)} crossings found")
    offsets = np.array(offsets)
    median = float(np.median(offsets))
    data_delay = center + median
    return data_delay, float(np.ptp(offsets))


def choose_code(sample_delays, target, period=CLOCK_PERIOD):
    """Pick the code whose sampling instant lands on target, modulo half a period.

    `sample_delays[c]` is the delay (s) from the bench clock to the data
    sampler's instant for code c; target is the wanted instant modulo
    half a period (both the clock and its complement sample). Returns
    (code, error) with error in s, signed, within half a code step.
    """
    delays = np.asarray(sample_delays, dtype=float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"need {CODES} finite code delays")
    half = period / 2
    error = (delays - target + half / 2) % half - half / 2
    code = int(np.argmin(np.abs(error)))
    return code, float(error[code])


def edge_code(data_code, offset=EDGE_OFFSET_CODES):
    """Edge interpolator code at the fixed reset offset after the data code."""
    if not 0 <= data_code < CODES:
        raise ValueError(f"code {data_code} out of range")
    return (data_code + offset) % CODES
