"""Bench transmitter waveforms."""

import numpy as np

UI = 500e-12
EDGE_20_80 = 80e-12

# A linear ramp covers 20 to 80 % in 0.6 of its length
RAMP = EDGE_20_80 / 0.6


def symbol_pwl(symbols, t_start, ui=UI, ramp=RAMP, t_hold=0.0):
    """PWL points (time, level) for a list of symbols in [-1, 1].

    The line holds 0 until t_start, so the operating point and the settling
    see zero differential. Each symbol's 50 % crossing sits on its boundary.
    """
    if len(symbols) == 0:
        raise ValueError("no symbols")
    if ramp <= 0 or ramp >= ui:
        raise ValueError(f"ramp {ramp} must lie inside one UI {ui}")
    levels = [float(s) for s in symbols]
    if any(abs(s) > 1 for s in levels):
        raise ValueError("symbols must lie in [-1, 1]")

    points = [(0.0, 0.0)]
    previous = 0.0
    for k, level in enumerate(levels + [0.0]):
        boundary = t_start + k * ui
        if level != previous:
            points.append((boundary - ramp / 2, previous))
            points.append((boundary + ramp / 2, level))
            previous = level
    end = t_start + (len(levels) + 1) * ui + t_hold
    if end > points[-1][0]:
        points.append((end, previous))
    return points


def bits_to_symbols(bits):
    """Map bits to symbols, 1 -> +1 and 0 -> -1."""
    out = []
    for b in bits:
        if b not in (0, 1):
            raise ValueError(f"not a bit: {b!r}")
        out.append(1 if b else -1)
    return out


def pwl_text(points, scale, offset=0.0):
    """Render PWL points as an ngspice pwl() argument list."""
    times = [p[0] for p in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError("PWL times must rise strictly")
    return " ".join(f"{t:.6e} {offset + scale * v:.6f}" for t, v in points)


def pwl_value(points, t):
    """Level of the PWL at time(s) t, as ngspice interpolates it."""
    times = np.array([p[0] for p in points])
    values = np.array([p[1] for p in points])
    return np.interp(t, times, values)
