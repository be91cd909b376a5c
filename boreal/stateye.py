"""Statistical eye, bathtub and BER estimate."""

import math

import numpy as np

from boreal import pda

UI = 500e-12
BIN_V = 0.2e-3
TARGET_BER = 1e-12
JITTER_REACH = 7.0


# Table of log10 P(N(0, 1) > x), read by interpolation because numpy has no erfc
TAIL_X = np.linspace(-38.0, 38.0, 76001)
TAIL_LOG10 = np.log10(np.maximum([0.5 * math.erfc(x / math.sqrt(2.0)) for x in TAIL_X], 1e-320))


def gaussian_tail(x):
    """P(N(0, 1) > x), to a relative error under 1e-4 down to 1e-300."""
    return 10.0 ** np.interp(x, TAIL_X, TAIL_LOG10, left=0.0, right=-400.0)


def isi_distribution(others, bin_v=BIN_V):
    """Levels (V) and probabilities of the ISI sum, each cursor +-c with equal odds."""
    others = np.asarray(others, dtype=float)
    others = others[np.abs(others) > bin_v / 100]
    reach = float(np.sum(np.abs(others))) + (others.size + 2) * bin_v
    centre = int(np.ceil(reach / bin_v)) + 1
    size = 2 * centre + 1
    density = np.zeros(size)
    density[centre] = 1.0

    # Add each cursor, splitting a fractional shift between two bins
    for value in others:
        shift = abs(value) / bin_v
        whole = int(np.floor(shift))
        part = shift - whole
        moved = np.zeros(size)
        for extra, weight in ((whole, 0.5 * (1 - part)), (whole + 1, 0.5 * part)):
            if weight > 0 and extra < size:
                moved[extra:] += weight * density[:size - extra]
                moved[:size - extra] += weight * density[extra:]
        density = moved
    levels = (np.arange(size) - centre) * bin_v
    keep = density > 1e-30
    return levels[keep], density[keep]


def error_rate(main, levels, odds, sigma_v, threshold=0.0):
    """BER of one sampling delay: both symbols, ISI, Gaussian noise and a threshold shift."""
    if sigma_v > 0:
        one = np.sum(odds * gaussian_tail((main + levels - threshold) / sigma_v))
        zero = np.sum(odds * gaussian_tail((main - levels + threshold) / sigma_v))
    else:
        one = np.sum(odds[main + levels < threshold])
        zero = np.sum(odds[-main + levels > threshold])
    return float(0.5 * (one + zero))


def ber_at(t, pulse, delay, sigma_v, offset_v=0.0, ui=UI, distribution=None):
    """BER at one sampling delay, the sampler offset taken on its worse side."""
    main, levels, odds = distribution or isi_at(t, pulse, delay, ui)
    return max(error_rate(main, levels, odds, sigma_v, offset_v),
               error_rate(main, levels, odds, sigma_v, -offset_v))


def isi_at(t, pulse, delay, ui=UI):
    """Main cursor and the ISI distribution at one sampling delay."""
    main, others = pda.split(*pda.cursors(t, pulse, delay, ui))
    return (main,) + isi_distribution(others)


def bathtub(t, pulse, delays, sigma_v, sigma_t, offset_v=0.0, ui=UI, distributions=None):
    """BER against sampling delay, with Gaussian timing jitter of sigma_t (s rms).

    The ISI distributions of the delays can be passed in to reuse them.
    """
    delays = np.asarray(delays, dtype=float)
    if distributions is None:
        distributions = [isi_at(t, pulse, delay, ui) for delay in delays]
    ber = np.array([ber_at(t, pulse, delay, sigma_v, offset_v, ui, found)
                    for delay, found in zip(delays, distributions)])
    if sigma_t <= 0:
        return ber
    step = delays[1] - delays[0]
    if not np.allclose(np.diff(delays), step):
        raise ValueError("delays must be a uniform grid to add timing jitter")

    # Average the BER over the jitter, treating delays off the grid as failing half the bits
    reach = int(np.ceil(JITTER_REACH * sigma_t / step))
    shifts = np.arange(-reach, reach + 1)
    weights = np.exp(-0.5 * (shifts * step / sigma_t) ** 2)
    weights /= weights.sum()
    padded = np.concatenate([np.full(reach, 0.5), ber, np.full(reach, 0.5)])
    return np.convolve(padded, weights[::-1], mode="valid")


def width_at(delays, ber, target=TARGET_BER):
    """Width (s) of the run of delays around the lowest BER where the BER stays at or below target."""
    delays = np.asarray(delays, dtype=float)
    ber = np.asarray(ber, dtype=float)
    best = int(np.argmin(ber))
    if ber[best] > target:
        return 0.0
    logs = np.log10(np.maximum(ber, 1e-300))
    goal = math.log10(target)
    edges = []
    for direction in (-1, 1):
        k = best
        while 0 <= k + direction < delays.size and ber[k + direction] <= target:
            k += direction
        outer = k + direction
        if not 0 <= outer < delays.size:
            raise ValueError("bathtub does not rise above the target inside the delays given")
        fraction = (goal - logs[k]) / (logs[outer] - logs[k])
        edges.append(delays[k] + fraction * (delays[outer] - delays[k]))
    return float(edges[1] - edges[0])


def height_at(t, pulse, delay, sigma_v, target=TARGET_BER, ui=UI):
    """Vertical opening (V peak to peak) at one delay where each symbol's tail reaches target."""
    main, others = pda.split(*pda.cursors(t, pulse, delay, ui))
    levels, odds = isi_distribution(others)

    # Bisect the lowest level a one reaches with probability target
    low, high = -main - levels.max() - 10 * sigma_v, main
    for _ in range(60):
        middle = 0.5 * (low + high)
        if sigma_v > 0:
            below = np.sum(odds * gaussian_tail((main + levels - middle) / sigma_v))
        else:
            below = np.sum(odds[main + levels < middle])
        if below > target:
            high = middle
        else:
            low = middle
    return 2.0 * low


def assumption(sigma_v, sigma_t, offset_v, extra=""):
    """The noise and jitter a BER estimate assumes, as one line of text."""
    text = (f"assumes slicer noise {sigma_v * 1e3:.3g} mV rms, random jitter {sigma_t * 1e12:.3g} ps rms, "
            f"sampler offset {offset_v * 1e3:.3g} mV on its worse side, random data with the corner's ISI")
    return text + (f", {extra}" if extra else "")


def estimate(t, pulse, delay, sigma_v, sigma_t, offset_v, ui=UI, extra=""):
    """BER estimate at one sampling delay and the line stating what it assumes."""
    step = 1e-12
    reach = 2 * max(int(np.ceil(JITTER_REACH * sigma_t / step)), 1)
    delays = delay + step * np.arange(-reach, reach + 1)
    ber = bathtub(t, pulse, delays, sigma_v, sigma_t, offset_v, ui)
    return float(ber[reach]), assumption(sigma_v, sigma_t, offset_v, extra)
