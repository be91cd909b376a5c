# Channel measurements

import math
import re
import subprocess
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run_ngspice(deck, name, folder):
    """Run one deck in batch mode and return its log, raising on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if re.search(r"\berror\b|not available|checkvalid", line, re.IGNORECASE)]
    if done.returncode != 0 or failed:
        tail = "\n".join((failed or text.splitlines())[-10:])
        raise RuntimeError(f"ngspice failed on {path} (exit {done.returncode}):\n{tail}")
    return text


def read_printed(text, name):
    """Value of a `name = number` line that ngspice printed."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise ValueError(f"no '{name} = value' line in the ngspice output")
    try:
        value = float(found[-1])
    except ValueError:
        raise ValueError(f"'{name}' printed as '{found[-1]}', not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"'{name}' is {value}")
    return value


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds fewer than two rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} has no column {' '.join(missing)} (header {' '.join(header)})")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as err:
        raise ValueError(f"{path}: unreadable row ({err})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not finite")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: {header[0]} does not rise")
    return scale, {name: table[:, header.index(name)] for name in names}


def loss_at(freq, s21, at):
    """Insertion loss |S21| in positive dB at one frequency, by interpolation in dB."""
    freq = np.asarray(freq, dtype=float)
    level = 20 * np.log10(np.abs(np.asarray(s21)))
    if not (freq[0] <= at <= freq[-1]):
        raise ValueError(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    if not np.all(np.isfinite(level)):
        raise ValueError("S21 holds a zero or a value that is not finite")
    return -float(np.interp(at, freq, level))


def loss_difference(freq, s21, reference, top):
    """Loss of s21 minus loss of reference in dB, at each frequency up to top."""
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    reference = np.asarray(reference, dtype=complex)
    if freq.ndim != 1 or freq.size < 2 or s21.shape != freq.shape or reference.shape != freq.shape:
        raise ValueError("frequency, S21 and reference need the same length and at least two points")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("the frequencies do not rise")
    if not (freq[0] <= top <= freq[-1]):
        raise ValueError(f"{top:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    band = freq <= top
    levels = np.abs(np.array([s21[band], reference[band]]))
    if not np.all(np.isfinite(levels)) or np.any(levels == 0):
        raise ValueError("S21 or its reference holds a zero or a value that is not finite")
    return freq[band], 20 * np.log10(levels[1] / levels[0])


def largest(freq, values):
    """Value of largest magnitude and its frequency."""
    worst = int(np.argmax(np.abs(values)))
    return float(values[worst]), float(freq[worst])


def pwl_spectrum(times, values, freq):
    """Fourier transform of a piecewise-linear waveform that starts and ends at zero."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if values[0] != 0 or values[-1] != 0 or np.any(np.diff(times) <= 0):
        raise ValueError("the waveform must rise in time and start and end at zero")
    slopes = np.diff(values) / np.diff(times)
    kinks = np.diff(np.concatenate([[0.0], slopes, [0.0]]))
    spectrum = np.empty(freq.shape, dtype=complex)
    zero = freq == 0
    area = float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))
    spectrum[zero] = area
    omega = 2 * np.pi * freq[~zero]

    # second derivative is a train of impulses at the kinks
    phase = np.exp(-1j * np.outer(omega, times))
    spectrum[~zero] = -(phase @ kinks) / omega ** 2
    return spectrum


def taper(freq, start):
    """Raised-cosine window, flat up to start and zero at the last frequency."""
    freq = np.asarray(freq, dtype=float)
    top = freq[-1]
    window = np.ones_like(freq)
    edge = freq > start
    window[edge] = 0.5 * (1 + np.cos(np.pi * (freq[edge] - start) / (top - start)))
    return window


def pulse_from_s21(freq, s21, s21_dc, times, values, t_stop, step=5e-12, taper_from=0.8):
    """Response to the incident wave (times, values) of a port pair with S21, by inverse FFT.

    freq must be the linear grid df, 2 df, ... of the sweep, which the response
    is taken on directly. The T line's phase turns fast on that grid, but no
    interpolation touches it, so its delay comes out exact. The top of the band
    is tapered to avoid ringing from the cut, and the grid's period must be at
    least twice t_stop, so the tail that wraps round lands past the window.
    """
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.size < 16 or freq.shape != s21.shape:
        raise ValueError("S21 needs a frequency grid of the same length and at least 16 points")
    df = freq[0]
    if df <= 0 or not np.allclose(np.diff(freq), df, rtol=1e-6, atol=0):
        raise ValueError("the sweep must be linear from df in steps of df")
    if 1 / df < 2 * t_stop:
        raise ValueError(f"a grid of {df:g} Hz repeats every {1 / df:g} s, too short for {t_stop:g} s")
    if not (np.all(np.isfinite(s21)) and math.isfinite(s21_dc)):
        raise ValueError("S21 holds a value that is not finite")

    grid = np.concatenate([[0.0], freq])
    transfer = np.concatenate([[s21_dc], s21]) * taper(grid, taper_from * grid[-1])
    spectrum = transfer * pwl_spectrum(times, values, grid)

    # zero-pad so the time step is `step`, then scale to volts
    points = int(round(1 / (df * step)))
    points += points % 2
    if points // 2 + 1 < grid.size:
        raise ValueError("time step too coarse for the sweep's top frequency")
    wave = np.fft.irfft(spectrum, points) * points * df
    time = np.arange(points) / (points * df)
    keep = time <= t_stop
    return time[keep], wave[keep]


def pulse_error_pct(t_reference, reference, t_other, other):
    """Largest difference between two waveforms, in % of the reference's peak."""
    t_reference = np.asarray(t_reference, dtype=float)
    reference = np.asarray(reference, dtype=float)
    t_other = np.asarray(t_other, dtype=float)
    other = np.asarray(other, dtype=float)
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))):
        raise ValueError("a waveform holds a value that is not finite")
    if t_other[0] > t_reference[0] or t_other[-1] < t_reference[-1]:
        raise ValueError("the second waveform does not cover the reference's time span")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("the reference waveform is zero")
    difference = np.interp(t_reference, t_other, other) - reference
    return float(100 * np.max(np.abs(difference)) / peak)


def trapezoid(start, width, edge, amplitude):
    """Corners of a pulse of the given 50 % width with linear 0-100 % edges."""
    return (np.array([0.0, start, start + edge, start + width, start + width + edge, start + width + 2 * edge]),
            np.array([0.0, 0.0, amplitude, amplitude, 0.0, 0.0]))
