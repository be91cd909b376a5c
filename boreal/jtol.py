"""Sinusoidal jitter tolerance, spread-spectrum tracking and slips after lock."""

import math
import os
from collections import namedtuple

import numpy as np

from boreal import loop, plant, stateye

UI = 500e-12
SJ_HZ = 1e6
SETTLE_WORDS = 48
SJ_PERIODS = 8
WINDOW_WORDS = 1000
SEED = 7
SEEDS = (1, 2, 3, 4)
EDGE_SIGNS = (1, -1)
SEARCH_HIGH_UIPP = 4.0
SEARCH_STEPS = 9
RESOLUTION_UIPP = SEARCH_HIGH_UIPP / 2 ** SEARCH_STEPS
TARGET_LOG10_BER = -12.0
OFF_GRID_LOG10 = math.log10(0.5)
WORD = 16 * UI
CODE_STEP = 1e-9 / loop.CODES

SSC_DEVIATION = 0.005
SSC_HZ = 33e3
START_PHASES = 32

PPM = -5000.0
PPM_WORDS = 1500
SETTLE_BAND = 0.1

# A sweep asks for more SJ frequencies through this variable, in Hz with commas
SWEEP_VARIABLE = "JTOL_SWEEP_HZ"

Tolerance = namedtuple("Tolerance", "worst best seeds runs worse_signs first_failure")
Case = namedtuple("Case", "log10_ber complete words")


def start_phase(params, lock_delay, code=0):
    """Transmitter start that puts the data sampler at `code` on the lock point, so acquisition is short."""
    return params["reference_s"] + params["code_delay_s"][code] + params["aperture_s"] - lock_delay


def window_words(sj_hz):
    """Words in the BER window: WINDOW_WORDS, or SJ_PERIODS periods of a slower SJ."""
    return max(WINDOW_WORDS, math.ceil(SJ_PERIODS / (sj_hz * WORD)))


def log10_ber_with_tracking(delays, bathtub_log10, sample_delays):
    """log10 of the mean bathtub BER over the sampling delays the loop produced; off the grid fails half."""
    logs = np.interp(sample_delays, delays, bathtub_log10, left=OFF_GRID_LOG10, right=OFF_GRID_LOG10)
    return stateye.log10_mean(logs)


class Watch:
    """Stops a run once its window's BER estimate must end above the target.

    Every sample adds a non-negative BER to the window's mean, so once the
    sum so far exceeds target times the window's sample count no later
    sample can bring the estimate back under the target.
    """

    def __init__(self, lane, centre, delays, bathtub_log10, first_half_word, samples):
        self.lane = lane
        self.centre = centre
        self.delays = delays
        self.bathtub = bathtub_log10
        self.next = first_half_word
        self.limit = TARGET_LOG10_BER + math.log10(samples)
        self.total = -math.inf

    def __call__(self, machine):
        newest = self.lane.next_half_word - 1
        if newest < self.next:
            return False
        instants = np.concatenate([self.lane.record(k)["data_times"] for k in range(self.next, newest + 1)])
        self.next = newest + 1
        found = loop.sample_delays(self.lane, instants, self.centre)
        logs = np.interp(found, self.delays, self.bathtub, left=OFF_GRID_LOG10, right=OFF_GRID_LOG10)
        self.total = stateye.log10_sum([self.total, stateye.log10_sum(logs)])
        return self.total > self.limit


def track(params, lock_delay, sj_uipp, sj_hz=SJ_HZ, ppm=0.0, ssc=None, seed=SEED,
          settle_words=SETTLE_WORDS, window_words=WINDOW_WORDS, edge_offset_v=0.0, watch=None):
    """Run the loop on the plant with SJ and return the data sample delays over the window and the trace.

    Both edge samplers carry edge_offset_v. With watch = (delays,
    bathtub_log10) the run stops early once the window's BER estimate
    can only end above the target, and returns the delays so far.
    """
    lane = plant.Plant(params, sj_uipp=sj_uipp, sj_hz=sj_hz, ppm=ppm, ssc=ssc, seed=seed,
                       start_phase_s=start_phase(params, lock_delay),
                       offsets_v=(0.0, 0.0, edge_offset_v, edge_offset_v))
    stop = None
    if watch is not None:
        stop = Watch(lane, lock_delay, *watch, 2 * settle_words, 16 * window_words)
    trace = loop.closed_loop(lane, loop.Loop(), 2 * (settle_words + window_words), centre=lock_delay, stop=stop)
    first = 16 * settle_words
    return trace["sample_delay"][first:], trace


def search(passes, high=SEARCH_HIGH_UIPP, steps=SEARCH_STEPS, passed=(), failed=()):
    """Largest amplitude that passes: high itself, or else by bisection from [0, high] to high / 2 ** steps.

    The result is the highest amplitude known to pass below the lowest one
    known to fail, so an amplitude that fails below a pass found elsewhere
    (in `passed` and `failed`, from earlier runs) still bounds it. A pass is
    taken as monotone only between the amplitudes tried, and 0 passes
    without a run. The top is tried first because a slow SJ passes there,
    where a bisection that passes at every step would cost a run a step.
    """
    resolution = high / 2 ** steps
    passed = set(passed) | {0.0}
    failed = set(failed)
    if not failed and high not in passed:
        (passed if passes(high) else failed).add(high)
    while failed:
        lowest = min(failed)
        best = max(amplitude for amplitude in passed if amplitude < lowest)
        if lowest - best <= resolution * (1 + 1e-9):
            return best
        middle = resolution * math.floor((best + lowest) / (2 * resolution) + 1e-9)
        (passed if passes(middle) else failed).add(middle)
    return max(passed)


def tolerance(params, lock_delay, delays, bathtub_log10, report=None, assumed="", seeds=None):
    """Jitter tolerance (UIpp) at 1 MHz for a BER estimate of 1e-12, as tolerance_at()."""
    return tolerance_at(params, lock_delay, delays, bathtub_log10, SJ_HZ, report, assumed, seeds)


def tolerance_at(params, lock_delay, delays, bathtub_log10, sj_hz, report=None, assumed="", seeds=None):
    """Jitter tolerance (UIpp) at one SJ frequency, worst and best over the seeds.

    An amplitude passes when every seed passes with the edge samplers at
    +offset and at -offset, the offset being the plant's sampler offset at
    3 sigma. Below 1 MHz the window grows to hold SJ_PERIODS periods, as
    at 1 MHz. Returns the worst and best over the seeds, each seed's own
    tolerance, the count of loop runs, the worse sign of each seed at the
    worst amplitude, and the lowest failing (amplitude, seed, sign).
    """
    seeds = SEEDS if seeds is None else tuple(seeds)
    if len(seeds) < 1 or len(set(seeds)) != len(seeds):
        raise ValueError(f"seeds must be distinct and at least one, got {seeds!r}")
    window = window_words(sj_hz)
    offset = params["sampler_offset_3sigma_v"]
    watch = (np.asarray(delays, dtype=float), np.asarray(bathtub_log10, dtype=float))
    cases = {}
    latest = {}

    def run(amplitude, seed, sign):
        key = (amplitude, seed, sign)
        if key not in cases:
            found, _ = track(params, lock_delay, amplitude, sj_hz=sj_hz, seed=seed, window_words=window,
                             edge_offset_v=sign * offset, watch=watch)
            # A stopped run's sum over the whole window is a lower bound
            logs = np.interp(found, delays, bathtub_log10, left=OFF_GRID_LOG10, right=OFF_GRID_LOG10)
            words = found.size // 16
            cases[key] = Case(stateye.log10_sum(logs) - math.log10(16 * window), words == window, words)
        latest[(seed, sign)] = cases[key].log10_ber
        return cases[key]

    def passes(amplitude, chosen):
        # Try first the cases nearest to failing at the last amplitude they ran
        order = sorted(((seed, sign) for seed in chosen for sign in EDGE_SIGNS),
                       key=lambda pair: -latest.get(pair, math.inf))
        worst = None
        for seed, sign in order:
            case = run(amplitude, seed, sign)
            if worst is None or case.log10_ber > worst[0].log10_ber:
                worst = (case, seed, sign)
            if case.log10_ber > TARGET_LOG10_BER:
                break
        case, seed, sign = worst
        verdict = case.log10_ber <= TARGET_LOG10_BER
        if report:
            which = "every seed" if len(chosen) > 1 else f"seed {chosen[0]}"
            bound = "" if case.complete else f"at least, stopped after {case.words} of {window} words, "
            report(f"SJ {amplitude:.4f} UIpp at {sj_hz / 1e6:g} MHz, {which}: {'passes' if verdict else 'fails'}, "
                   f"worst log10 BER estimate {case.log10_ber:.4g} ({bound}seed {seed}, edge offset "
                   f"{sign * offset * 1e3:+.3g} mV), {assumed}")
        return verdict

    def known(chosen):
        """Amplitudes already run at every case of the chosen seeds and passed, and those failed at any."""
        amplitudes = {amplitude for amplitude, seed, _ in cases if seed in chosen}
        failed = {amplitude for (amplitude, seed, _), case in cases.items()
                  if seed in chosen and case.log10_ber > TARGET_LOG10_BER}
        passed = {amplitude for amplitude in amplitudes - failed
                  if all((amplitude, seed, sign) in cases for seed in chosen for sign in EDGE_SIGNS)}
        return passed, failed

    worst = search(lambda amplitude: passes(amplitude, list(seeds)))
    each = {}
    for seed in seeds:
        passed, failed = known([seed])
        each[seed] = search(lambda amplitude, seed=seed: passes(amplitude, [seed]), passed=passed, failed=failed)
    worst = min(worst, min(each.values()))

    # Worse sign of each seed at the result, and the lowest failure above it
    worse = {}
    for seed in seeds:
        found = {sign: cases[(worst, seed, sign)].log10_ber for sign in EDGE_SIGNS if (worst, seed, sign) in cases}
        worse[seed] = max(found, key=found.get) if found else 0
    failures = sorted((amplitude, seed, sign) for (amplitude, seed, sign), case in cases.items()
                      if case.log10_ber > TARGET_LOG10_BER)
    return Tolerance(worst, max(each.values()), each, len(cases), worse, failures[0] if failures else None)


def offset_assumption(params):
    """How the edge samplers' offset enters the tolerance, as text."""
    offset = params["sampler_offset_3sigma_v"]
    source = params["sampler_offset_source"]
    what = {"assumed": "assumed, the specification's limit at 3 sigma untrimmed",
            "measured": "measured at 3 sigma untrimmed over the corner's mismatch samples"}
    if source not in what:
        raise ValueError(f"sampler offset source {source!r} is neither assumed nor measured")
    return (f"edge samplers at {offset * 1e3:.3g} mV ({what[source]}), both signs run at every amplitude and "
            f"the worse one kept, seeds {', '.join(str(seed) for seed in SEEDS)} each passing, {SJ_PERIODS} SJ "
            f"periods and at least {WINDOW_WORDS} words a window")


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


def slips(lane, instants, centre):
    """Bit lag of each data sample: the index of the bit it reads less its own slot, which moves at a slip.

    The bit read is the one launched nearest `centre` before the instant,
    searched a few bits either side of the launch index because that index
    drifts under a deep spread.
    """
    instants = np.asarray(instants, dtype=float)
    guess = np.rint(lane.launch_index(instants - centre)).astype(int)
    candidates = guess[:, None] + np.arange(-3, 4)[None, :]
    best = np.argmin(np.abs(instants[:, None] - lane.tx_time(candidates) - centre), axis=1)
    read = candidates[np.arange(instants.size), best]
    return read - np.arange(read.size)


def from_reset(lane, centre, words_after_lock, limit_words):
    """Run the loop from reset until words_after_lock words after locked asserts, or limit_words in all.

    Returns the trace, the integral at every clk125 edge and the time of
    the first locked edge (inf when locked never asserts).
    """
    machine = loop.Loop()
    integral = []
    since = []

    def stop(machine):
        integral.append(machine.integral)
        if machine.state == loop.LOCKED and not since:
            since.append(len(integral))
        return bool(since) and len(integral) - since[0] >= words_after_lock
    trace = loop.closed_loop(lane, machine, 2 * limit_words, centre=centre, stop=stop)
    locked = np.flatnonzero(trace["state"] == loop.LOCKED)
    lock_time = float(trace["time"][locked[0]]) if locked.size else math.inf
    return trace, np.array(integral), lock_time


def after_lock(lane, trace, centre, lock_time):
    """Slip figures after locked asserts: UI slipped at most and time from locked to the last slip (s)."""
    instants = trace["instant"]
    lag = slips(lane, instants, centre)
    later = instants >= lock_time
    if not later.any():
        return math.inf, math.inf
    moved = lag[later] - lag[later][0]
    changes = np.flatnonzero(np.diff(lag[later]) != 0)
    last = float(instants[later][changes[-1] + 1] - lock_time) if changes.size else 0.0
    return int(np.max(np.abs(moved))), last


def ssc_tracking(params, lock_delay, delays, bathtub_log10, deviation=SSC_DEVIATION, frequency=SSC_HZ, seed=SEED):
    """BER estimate over a whole spread period after lock, from reset at the deepest point of a down-spread.

    The loop starts from reset with the integral cleared, where the
    transmitter runs slowest, acquires, and runs one spread period past
    locked. Returns the log10 BER estimate of the samples after locked,
    the UI slipped after locked, the time from locked to the last slip
    (s), the lock time (s) and the trace.
    """
    period = 1.0 / frequency
    lane = plant.Plant(params, seed=seed, ssc=(deviation, frequency, period / 2),
                       start_phase_s=start_phase(params, lock_delay))
    period_words = math.ceil(period / WORD)
    timeout = loop.Loop().reg("TIMEOUT_WORDS")
    trace, _, lock_time = from_reset(lane, lock_delay, period_words, timeout + period_words)
    if not math.isfinite(lock_time):
        return {"log10_ber": 0.0, "slip_ui": math.inf, "last_slip_s": math.inf, "lock_s": math.inf, "trace": trace}
    later = trace["instant"] >= lock_time
    slipped, last = after_lock(lane, trace, lock_delay, lock_time)
    return {"log10_ber": log10_ber_with_tracking(delays, bathtub_log10, trace["sample_delay"][later]),
            "slip_ui": slipped, "last_slip_s": last, "lock_s": lock_time, "trace": trace}


def offset_lock(params, lock_delay, ppm=PPM, words=None, seed=SEED):
    """Lock at a constant frequency offset from reset: lock time, slips after it and integral settling.

    The integral has settled once it stays within SETTLE_BAND of the value
    that the offset needs on average, ppm * WORD / CODE_STEP in 1/256 code.
    """
    words = PPM_WORDS if words is None else words
    lane = plant.Plant(params, seed=seed, ppm=ppm, start_phase_s=start_phase(params, lock_delay))
    trace, integral, lock_time = from_reset(lane, lock_delay, words, words)
    needed = abs(ppm) * 1e-6 * WORD / CODE_STEP * loop.FRACTION
    if integral.size:
        needed *= np.sign(integral[-1]) or 1.0
    outside = np.flatnonzero(np.abs(integral - needed) > SETTLE_BAND * abs(needed))
    if not outside.size:
        settle = 0.0
    elif outside[-1] == integral.size - 1:
        settle = math.inf
    else:
        settle = float(trace["time"][outside[-1] + 1])
    slipped, last = after_lock(lane, trace, lock_delay, lock_time) if math.isfinite(lock_time) else (math.inf,
                                                                                                      math.inf)
    return {"lock_s": lock_time, "slip_ui": slipped, "last_slip_s": last, "settle_s": settle,
            "needed": needed, "integral": integral, "trace": trace}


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
