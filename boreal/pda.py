"""Peak distortion analysis of a pulse response."""

import numpy as np

from boreal import measure, placement, tx, waves

UI = 500e-12


def cursors(t, pulse, delay, ui=UI):
    """Cursor offsets k and values of the pulse sampled at delay + k * ui inside the record."""
    t, pulse = placement.pulse_grid(t, pulse)
    if not t[0] <= delay <= t[-1]:
        raise ValueError(f"delay {delay:.4g} s lies outside the pulse record")
    first = -int(np.floor((delay - t[0]) / ui + 1e-9))
    last = int(np.floor((t[-1] - delay) / ui + 1e-9))
    offsets = np.arange(first, last + 1)
    return offsets, np.interp(delay + offsets * ui, t, pulse)


def split(offsets, values):
    """Main cursor and the others."""
    main = values[offsets == 0]
    if main.size != 1:
        raise ValueError("no main cursor")
    return float(main[0]), values[offsets != 0]


def eye_height(t, pulse, delay, ui=UI):
    """Worst-case eye height (V peak to peak) at a sampling delay: 2 (main - sum |ISI|)."""
    main, others = split(*cursors(t, pulse, delay, ui))
    return 2.0 * (main - np.sum(np.abs(others)))


def eye(t, pulse, ui=UI, step=1e-12):
    """Worst-case eye: best height (V), its delay (s) and the open width around it (s)."""
    t, pulse = placement.pulse_grid(t, pulse)
    peak = t[int(np.argmax(pulse))]
    delays = np.arange(max(t[0], peak - ui), min(t[-1], peak + ui), step)
    heights = np.array([eye_height(t, pulse, delay, ui) for delay in delays])
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return {"height": float(heights[best]), "delay": float(delays[best]), "width": 0.0}

    # Interpolate where the open run around the best delay closes
    edges = []
    for direction in (-1, 1):
        k = best
        while 0 <= k + direction < delays.size and heights[k + direction] > 0:
            k += direction
        outer = k + direction
        if not 0 <= outer < delays.size:
            raise ValueError("peak-distortion eye does not close within a UI of the peak")
        fraction = heights[k] / (heights[k] - heights[outer])
        edges.append(delays[k] + fraction * (delays[outer] - delays[k]))
    return {"height": float(heights[best]), "delay": float(delays[best]), "width": float(edges[1] - edges[0])}


def pattern_eye(t, pulse, bits, delay, ui=UI, step=1e-12, settle=None):
    """Eye of the pulse superposed on the given bits, read at delay after each launch.

    Bits within `settle` of the start (default the pulse length) are left out,
    so the tail of every bit read is filled in.
    """
    t, pulse = placement.pulse_grid(t, pulse)
    settle = int(np.ceil((t[-1] - t[0]) / ui)) if settle is None else settle
    wave_t, wave = placement.superpose(t, pulse, tx.bits_to_symbols(bits), ui)
    index = np.arange(settle, len(bits))
    if index.size < 8:
        raise ValueError(f"only {index.size} bits after the pulse has filled in")
    instants = delay + index * ui
    read = np.asarray(bits)[index]
    height = measure.eye_height(waves.value_at(wave_t, wave, instants), read) / 1e3
    width = measure.eye_width(wave_t, wave, instants, read, ui, step) * 1e-12
    return {"height": height, "width": width}


def crossing_slope(t, pulse, bits, ui=UI):
    """Median |dV/dt| (V/s) at the zero crossings of the pulse superposed on the bits."""
    t, pulse = placement.pulse_grid(t, pulse)
    wave_t, wave = placement.superpose(t, pulse, tx.bits_to_symbols(bits), ui)
    settle = t[-1] - t[0]
    keep = wave_t > settle
    wave_t, wave = wave_t[keep], wave[keep]
    sign = np.sign(wave)
    change = np.nonzero(sign[1:] * sign[:-1] < 0)[0]
    if change.size < 8:
        raise ValueError(f"only {change.size} crossings")
    slopes = np.abs(wave[change + 1] - wave[change]) / (wave_t[change + 1] - wave_t[change])
    return float(np.median(slopes))
