"""Interpolator code steps and their clock checks."""

import numpy as np

from boreal.clockpath import CODES, code_controls
from boreal.waves import crossings, finite_number, waveform

MAX_STEP = 2
BOUNDARIES = (0, 8, 16, 24)


def pair_weights(setting):
    """Units on the I pair and on the Q pair of one control setting."""
    q_units = sum(setting["w"])
    return {"sel_i": 8 - q_units, "sel_q": q_units}


def code_step(code_from, code_to):
    """Signed step from one code to another, the shorter way round the cycle."""
    for name, code in (("code_from", code_from), ("code_to", code_to)):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            raise ValueError(f"{name} must be an integer code 0..{CODES - 1}, got {code!r}")
    step = (int(code_to) - int(code_from)) % CODES
    if step > CODES // 2:
        step -= CODES
    if abs(step) > MAX_STEP:
        raise ValueError(f"step from {code_from} to {code_to} is {step:+d} codes, "
                         f"more than {MAX_STEP}")
    return step


def setting(code, **signs):
    """Controls of a code with its nominal code attached, signs optionally overridden."""
    controls = code_controls(code)
    controls.update(signs)
    controls["code"] = code
    return controls


def update_sequence(code_from, code_to):
    """Control settings applied one per update to move from code_from to code_to.

    A pair's sign changes only in an update that starts from a setting where
    that pair carries no unit. When a step would flip a sign while the pair
    still carries weight, the step stops first at the quadrant boundary with
    the old sign, which has the same phase as the boundary with the new sign.
    """
    step = code_step(code_from, code_to)
    if step == 0:
        return []
    current = setting(code_from)
    target = setting(code_to)

    # Find a sign that would flip while its pair still carries weight
    weights = pair_weights(current)
    blocked = {sign: current[sign] for sign in ("sel_i", "sel_q")
               if current[sign] != target[sign] and weights[sign] > 0}
    if not blocked:
        return [target]

    # Stop at the boundary with the old sign, then move on
    direction = 1 if step > 0 else -1
    path = [(code_from + direction * k) % CODES for k in range(1, abs(step) + 1)]
    boundary = next(code for code in path if code in BOUNDARIES)
    return [setting(boundary, **blocked), target]


def pulse_edges(t, v, level):
    """Crossing times of a digital waveform and their kinds, +1 rising and -1 falling."""
    t, v = waveform(t, v)
    level = finite_number(level, "level")
    if not v.min() < level < v.max():
        raise ValueError(f"waveform from {v.min():.3g} to {v.max():.3g} V never crosses {level:g} V")

    # Merge the edges and check that they alternate
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    edges = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(len(rises)), -np.ones(len(falls))])
    order = np.argsort(edges, kind="stable")
    edges, kinds = edges[order], kinds[order]
    if np.any(kinds[1:] == kinds[:-1]):
        raise ValueError("rising and falling crossings do not alternate")
    if len(edges) < 3:
        raise ValueError(f"only {len(edges)} crossings of {level:g} V, need 3 for a high and a low pulse")
    return edges, kinds


def pulse_widths(t, v, level):
    """Widths in s of every complete high and low pulse of a digital waveform.

    Returns (high, low), each in time order. A pulse is complete when both
    of its edges lie inside the record.
    """
    edges, kinds = pulse_edges(t, v, level)
    widths = np.diff(edges)
    high = widths[kinds[:-1] > 0]
    low = widths[kinds[:-1] < 0]
    return high, low


def narrowest_pulses(t, v, level):
    """Width and start (s) of the narrowest complete high pulse and low pulse.

    Returns {"high": (width, start), "low": (width, start)}. Of pulses
    equally narrow, the first is taken.
    """
    edges, kinds = pulse_edges(t, v, level)
    widths = np.diff(edges)
    narrowest = {}
    for kind, sign in (("high", 1), ("low", -1)):
        index = np.nonzero(kinds[:-1] == sign)[0]
        k = index[np.argmin(widths[index])]
        narrowest[kind] = (float(widths[k]), float(edges[k]))
    return narrowest


def divider_slips(t, ck, divided, level, ratio):
    """Divided-clock periods that do not hold exactly ratio rising edges of ck.

    Periods run from one rising edge of the divided clock to the next. The
    first complete period only sets the count going and is not judged. An
    edge of ck exactly on a period boundary belongs to the later period.
    """
    t, ck = waveform(t, ck)
    _, divided = waveform(t, divided)
    level = finite_number(level, "level")
    if isinstance(ratio, bool) or not isinstance(ratio, (int, np.integer)) or ratio < 2:
        raise ValueError(f"ratio must be an integer of at least 2, got {ratio!r}")
    for name, v in (("ck", ck), ("divided", divided)):
        if not v.min() < level < v.max():
            raise ValueError(f"{name} from {v.min():.3g} to {v.max():.3g} V never crosses {level:g} V")

    # Count the clock edges in each divided period
    ck_edges = crossings(t, ck, level, "rise")
    bounds = crossings(t, divided, level, "rise")
    if len(bounds) < 3:
        raise ValueError(f"divided clock has {len(bounds)} rising edges, need 3 for two periods")
    counts = np.diff(np.searchsorted(ck_edges, bounds, side="left"))[1:]
    return int(np.count_nonzero(counts != ratio))
