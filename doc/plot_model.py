#!/usr/bin/env python3
"""Bathtub and training plots from a model bench run."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boreal import jtol, loop, placement, plant, prbs, stateye, tx  # noqa: E402

UI = 500e-12
TRAINING_WORDS = 200
TRAINING_PHASE = 8


def say(message):
    print(f"# {message}", flush=True)


def bathtub_plot(params, axes_module, path):
    t = np.arange(len(params["pulse_v"])) * params["pulse_step_s"]
    pulse = np.array(params["pulse_v"])
    lock_delay, _ = placement.lock_delay(t, pulse, tx.bits_to_symbols(prbs.prbs7(254)))
    delays = lock_delay + np.arange(-0.6 * UI, 0.6 * UI, 2e-12)
    sigma_v, sigma_t = params["sigma_v_slicer_v"], params["sigma_t_clock_s"]
    offset = params["sampler_offset_3sigma_v"]
    found = [stateye.isi_at(t, pulse, delay) for delay in delays]
    full = stateye.bathtub(t, pulse, delays, sigma_v, sigma_t, offset, distributions=found)
    isi = stateye.bathtub(t, pulse, delays, sigma_v, sigma_t, 0.0, distributions=found)

    figure, axes = axes_module.subplots(figsize=(6.4, 3.8), dpi=80)
    x = (delays - lock_delay) * 1e12
    axes.plot(x, np.log10(np.maximum(full, 1e-40)), label=f"noise, jitter and {offset * 1e3:.0f} mV offset")
    axes.plot(x, np.log10(np.maximum(isi, 1e-40)), ls="--", label="noise and jitter, no offset")
    axes.axhline(-12, color="k", lw=0.8)
    axes.set_ylim(-40, 0)
    axes.set_xlabel("sampling instant from the lock point (ps)")
    axes.set_ylabel("log10 BER estimate")
    axes.set_title(f"Statistical eye at {params['corner']}: {sigma_v * 1e3:.2g} mV rms, "
                   f"{sigma_t * 1e12:.2g} ps rms")
    axes.legend(loc="lower center", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    axes_module.close(figure)


def training_plot(params, axes_module, path):
    t = np.arange(len(params["pulse_v"])) * params["pulse_step_s"]
    pulse = np.array(params["pulse_v"])
    lock_delay, _ = placement.lock_delay(t, pulse, tx.bits_to_symbols(prbs.prbs7(254)))
    phase = jtol.start_phase(params, lock_delay) + TRAINING_PHASE * 1e-9 / loop.CODES
    lane = plant.Plant(params, seed=jtol.SEED, start_phase_s=phase)
    machine = loop.Loop()
    trace = loop.closed_loop(lane, machine, 2 * TRAINING_WORDS, centre=lock_delay)

    figure, axes = axes_module.subplots(figsize=(6.4, 3.8), dpi=80)
    # Start from the reset codes, and keep the edge code beside the data code
    time_us = np.concatenate([[0.0], trace["time"] * 1e6])
    data_codes = np.concatenate([[0], trace["data_code"]])
    edge_codes = np.concatenate([[machine.reg("EDGE_OFFSET")], trace["edge_code"]])
    data = unwrapped(data_codes)
    edge = data + np.array([loop.fold(int(e) - int(d)) for d, e in zip(data_codes, edge_codes)])
    axes.step(time_us, data, where="post", label="data code")
    axes.step(time_us, edge, where="post", label="edge code", alpha=0.6)
    for state in (loop.TRACK, loop.LOCKED):
        reached = np.nonzero(trace["state"] >= state)[0]
        if reached.size:
            axes.axvline(time_us[reached[0]], color="k", ls=":", lw=0.8)
            axes.text(time_us[reached[0]], edge.max() + 1.5, f" {loop.STATE_NAMES[state]}", va="top", fontsize=8)
    axes.set_ylim(min(data.min(), edge.min()) - 2, max(data.max(), edge.max()) + 2)
    axes.set_xlabel("time from reset (us)")
    axes.set_ylabel("interpolator code, unwrapped")
    axes.set_title(f"Training at {params['corner']} from a start phase of {TRAINING_PHASE} codes")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    axes_module.close(figure)


def unwrapped(codes):
    """Codes made continuous across the wrap from 31 to 0."""
    steps = [loop.fold(int(b) - int(a)) for a, b in zip(codes[:-1], codes[1:])]
    return int(codes[0]) + np.concatenate([[0], np.cumsum(steps)])


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_model.py PLANT_JSON OUTPUT_DIR")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = plant.load(sys.argv[1])
    folder = Path(sys.argv[2])
    corner = params["corner"]
    say(f"bathtub at {corner}")
    bathtub_plot(params, plt, folder / f"bathtub_{corner}.png")
    say(f"training at {corner}")
    training_plot(params, plt, folder / f"training_{corner}.png")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as failure:
        print(f"plot_model: {failure}", file=sys.stderr)
        sys.exit(1)
