#!/usr/bin/env python3
"""Receiver lane and model bench."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boreal import clockpath, measure, placement, prbs, sampler, tx, waves  # noqa: E402

UI = 500e-12
PERIOD = 1e-9
T_START = 20e-9          # zero differential through the operating point and settling
T_STEP = 5e-12
TX_SWING = 0.4           # each leg's open-circuit swing: 800 mVppd into 100 ohm
TX_COMMON = 0.9
BITS_SENT = 280
BITS_CHECKED = 260
PIPELINE_TAIL = 15e-9
MAX_LAG = 120

# Sampling slot of each word bit, in quarter cycles of clk_d from its load
# edge. Data even and edge odd retime on clk_db, the others on clk_d.
WORD_ORDER = (
    [("de", q, -20 + 4 * q) for q in range(4)]
    + [("do", q, -22 + 4 * q) for q in range(4)]
    + [("ee", q, -23 + 4 * q) for q in range(4)]
    + [("eo", q, -21 + 4 * q) for q in range(4)]
)
DEMUXES = ("de", "do", "ee", "eo")


def say(message):
    print(f"# {message}", flush=True)


def setting():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane: not set: {' '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def run_ngspice(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "Error" in text or "error:" in text.lower():
        tail = "\n".join(text.splitlines()[-15:])
        raise RuntimeError(f"ngspice failed on {path} (exit {done.returncode}):\n{tail}")
    return text


def front_end(cfg):
    """Bench TX, pads, AC coupling, trace and the receiver's supply."""
    return f"""
* bench transmitter: 50 ohm each side, 200 fF pads, AC coupling of 1 us
rtxp txp_s txp 50
rtxn txn_s txn 50
ctxp txp 0 200f
ctxn txn 0 200f
cacp txp chp 10n
cacn txn chn 10n
xtrace chp chn padp padn trace

* supply
vdd vdd 0 {cfg['vdd']}
"""


def tx_sources(symbols):
    points = tx.symbol_pwl(symbols, T_START)
    return (f"vtxp txp_s 0 pwl({tx.pwl_text(points, TX_SWING, TX_COMMON)})\n"
            f"vtxn txn_s 0 pwl({tx.pwl_text(points, -TX_SWING, TX_COMMON)})\n")


def header_lines(cfg, title):
    return f"""* {title} at {cfg['corner']}
.include {cfg['header']}
.include {cfg['netlist']}
.include {ROOT}/channel/trace.sp
"""


def pulse_response(cfg):
    """One +1 symbol through pads, trace and front end, at the slicer input."""
    folder = cfg["dir"]
    tstop = T_START + 16e-9
    deck = header_lines(cfg, "lane pulse") + f""".include {ROOT}/cells/rx_afe.sp
{front_end(cfg)}
{tx_sources([1])}
xbias vdd 0 nb_ctle nb_pi rx_bias
xafe padp padn slp sln nb_ctle vdd 0 rx_afe

* four sampler inputs, clocks low
xs0 slp sln 0 s0p s0n vdd 0 strongarm
xs1 slp sln 0 s1p s1n vdd 0 strongarm
xs2 slp sln 0 s2p s2n vdd 0 strongarm
xs3 slp sln 0 s3p s3n vdd 0 strongarm
cw_slp slp 0 20f
cw_sln sln 0 20f

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p {tstop:.4e} 0 10p
linearize v(slp) v(sln) v(padp) v(padn)
let slicer = v(slp) - v(sln)
let pad = v(padp) - v(padn)
wrdata pulse.txt slicer pad
.endc
.end
"""
    run_ngspice(deck, "pulse", folder)
    t, vec = waves.read_wrdata(folder / "pulse.txt", ["slicer", "pad"])
    keep = t >= T_START - 1e-9
    t = t[keep] - T_START
    slicer = vec["slicer"][keep]
    pad = vec["pad"][keep]
    before = t < 0
    slicer = slicer - np.mean(slicer[before])
    pad = pad - np.mean(pad[before])

    # resample onto the placement grid, launch at t = 0
    grid = np.arange(0, t[-1] - 1e-12, T_STEP)
    pulse = np.interp(grid, t, slicer)
    pad_pulse = np.interp(grid, t, pad)
    peak = int(np.argmax(pad_pulse))
    half = np.nonzero(pad_pulse[:peak + 1] < pad_pulse[peak] / 2)[0]
    if half.size == 0 or pad_pulse[peak] <= 0:
        raise RuntimeError("pulse never reached the pads")
    pad_delay = grid[half[-1]] + T_STEP / 2
    return grid, pulse, pad_delay


def cursors(grid, pulse, data_delay):
    main = np.interp(data_delay, grid, pulse)
    shifts = [data_delay + k * UI for k in (-2, -1, 1, 2)]
    values = np.interp(shifts, grid, pulse, left=0.0, right=0.0)
    later = data_delay + np.arange(1, int((grid[-1] - data_delay) / UI) + 1) * UI
    earlier = data_delay - np.arange(1, int(data_delay / UI) + 1) * UI
    isi = np.sum(np.abs(np.interp(later, grid, pulse))) + np.sum(np.abs(np.interp(earlier, grid, pulse)))
    return main, values, 2 * (main - isi)


def place(cfg):
    """Block simulations at the corner and the first-cut code placement."""
    say("pulse through pads, trace and front end")
    grid, pulse, pad_delay = pulse_response(cfg)
    symbols = tx.bits_to_symbols(prbs.prbs7(254))
    data_delay, spread = placement.lock_delay(grid, pulse, symbols)
    main, side, pda_eye = cursors(grid, pulse, data_delay)

    say("clock path delay for each code")
    clock_delays = 1e-12 * np.array(clockpath.code_delays(cfg["header"], cfg["netlist"], cfg["dir"] / "clockpath", report=say))

    say("sampler aperture")
    aperture = sampler.aperture(cfg["header"], cfg["netlist"], cfg["dir"] / "aperture")

    # the delays count from the I source's mid-swing crossing
    target = T_START + data_delay
    sample_delays = clockpath.REFERENCE_PS * 1e-12 + clock_delays + aperture
    data_code, error = placement.choose_code(sample_delays, target)
    figures = {
        "pad_delay_ns": pad_delay * 1e9,
        "slicer_delay_ns": data_delay * 1e9,
        "crossing_spread_ps": spread * 1e12,
        "pulse_main_mv": main * 1e3,
        "pulse_pre1_mv": side[1] * 1e3,
        "pulse_post1_mv": side[2] * 1e3,
        "pda_eye_mv": pda_eye * 1e3,
        "aperture_ps": aperture * 1e12,
        "code0_delay_ps": clock_delays[0] * 1e12,
        "data_code": data_code,
        "edge_code": placement.edge_code(data_code),
        "placement_error_ps": error * 1e12,
    }
    return figures, {"grid": grid, "pulse": pulse, "pad_delay": pad_delay,
                     "data_delay": data_delay, "aperture": aperture}


def code_sources(prefix, code, vdd):
    controls = clockpath.code_controls(code)
    lines = [f"v{prefix}sel_i {prefix}sel_i 0 {vdd * controls['sel_i']}",
             f"v{prefix}sel_q {prefix}sel_q 0 {vdd * controls['sel_q']}"]
    lines += [f"v{prefix}w{j} {prefix}w{j} 0 {vdd * w}" for j, w in enumerate(controls["w"])]
    return "\n".join(lines)


def lane_deck(cfg, bits, data_code):
    outputs = " ".join(f"{d}{q}" for d in DEMUXES for q in range(4))
    loads = "\n".join(f"cl_{d}{q} {d}{q} 0 15f" for d in DEMUXES for q in range(4))
    tstop = T_START + len(bits) * UI + PIPELINE_TAIL
    probes = ("v(padp) v(padn) v(xlane.slp) v(xlane.sln) v(xlane.clk_d) v(xlane.clk_db) "
              "v(xlane.clk_e) v(xlane.clk_eb) v(xlane.ld) "
              + " ".join(f"v({d}{q})" for d in DEMUXES for q in range(4)) + " i(vdd)")
    names = ("slicer clk_d clk_db ld " + " ".join(f"{d}{q}" for d in DEMUXES for q in range(4)) + " isup")
    return header_lines(cfg, "lane") + f""".include {ROOT}/cells/rx_lane.sp
{front_end(cfg)}
{tx_sources(tx.bits_to_symbols(bits))}

* bench quadrature clocks
{clockpath.bench_clock_sources()}

* interpolator codes
{code_sources('d', data_code, cfg['vdd'])}
{code_sources('e', placement.edge_code(data_code), cfg['vdd'])}

xlane padp padn cki ckib ckq ckqb
+ dsel_i dsel_q dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7
+ esel_i esel_q ew0 ew1 ew2 ew3 ew4 ew5 ew6 ew7
+ {outputs}
+ clk250 clk250b clk125 vdd 0 rx_lane

* logic inputs as loads
{loads}
cl_clk250 clk250 0 50f
cl_clk250b clk250b 0 50f
cl_clk125 clk125 0 50f

.options method=gear
.save {probes}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {tstop:.4e} 0 20p
linearize {probes}
let slicer = v(xlane.slp) - v(xlane.sln)
let clk_d = v(xlane.clk_d)
let clk_db = v(xlane.clk_db)
let ld = v(xlane.ld)
let isup = i(vdd)
{chr(10).join(f'let {d}{q} = v({d}{q})' for d in DEMUXES for q in range(4))}
wrdata lane.txt {names}
.endc
.end
"""


def check_lane(cfg, bits, info):
    """Compare the demux words with the bits sent and measure the eye."""
    vdd = cfg["vdd"]
    names = ["slicer", "clk_d", "clk_db", "ld", "isup"] + [f"{d}{q}" for d in DEMUXES for q in range(4)]
    t, vec = waves.read_wrdata(cfg["dir"] / "lane.txt", names)

    # load edges: clk_d rising while ld is high
    rises = waves.crossings(t, vec["clk_d"], vdd / 2, "rise")
    rises = rises[(rises > t[0] + 100e-12) & (rises < t[-1] - 2.5e-9)]
    ld_bits, ld_unknown = measure.bits_at(t, [vec["ld"]], rises - 60e-12, vdd)
    loads = rises[ld_bits[:, 0] == 1]
    if loads.size < 10:
        raise RuntimeError(f"only {loads.size} load edges seen")

    # words, read in the middle of their 4 ns
    words = {}
    unknown = 0
    for d in DEMUXES:
        b, u = measure.bits_at(t, [vec[f"{d}{q}"] for q in range(4)], loads + 2e-9, vdd)
        words[d] = b
        unknown += u
    data, data_slots, edge, edge_slots = measure.assemble(words, WORD_ORDER)
    data = np.asarray(data)
    data_slots = np.asarray(data_slots)
    edge = np.asarray(edge)
    edge_slots = np.asarray(edge_slots)

    # sampling time of each slot, from a straight fit of the load edges
    slope, start = np.polyfit(np.arange(loads.size), loads, 1)
    slot_time = start + slope * data_slots / 16.0

    # keep bits sampled once the pattern has filled the trace
    first = T_START + info["data_delay"] + 3 * UI
    index = np.nonzero(slot_time > first)[0]
    if index.size < BITS_CHECKED:
        raise RuntimeError(f"only {index.size} data bits after the pattern started")
    index = index[:BITS_CHECKED]
    received = data[index]
    # Every lag tried must compare the whole checked run, so a short overlap
    # can never win with fewer raw errors.
    max_lag = min(MAX_LAG, len(bits) - received.size)
    if max_lag < 0:
        raise RuntimeError(f"{len(bits)} bits sent cannot cover {received.size} checked")
    lag, errors = measure.align(received, bits, max_lag)
    expected = int(round((slot_time[index[0]] - T_START - info["data_delay"]) / UI))
    sent = np.asarray(bits[lag:lag + BITS_CHECKED])
    index = index[:sent.size]

    # The eye is read against the bits that timing puts at the instants, so a
    # broken word order shows as bit errors and not as a closed eye.
    if expected < 0 or expected + index.size > len(bits):
        raise RuntimeError(f"timing puts the first checked bit at {expected}, outside the bits sent")
    at_instants = np.asarray(bits[expected:expected + index.size])

    # edge samples between the checked data bits
    lo, hi = data_slots[index[0]], data_slots[index[-1]]
    pick = (edge_slots > lo) & (edge_slots < hi)
    edge_errors, edge_checked = measure.edge_errors(edge[pick], sent)

    # slicer input at the data sampling instants
    clk_rises = np.sort(np.concatenate([
        waves.crossings(t, vec["clk_d"], vdd / 2, "rise"),
        waves.crossings(t, vec["clk_db"], vdd / 2, "rise")]))
    nearest = np.searchsorted(clk_rises, slot_time[index])
    nearest = np.clip(nearest, 1, clk_rises.size - 1)
    left = clk_rises[nearest - 1]
    right = clk_rises[nearest]
    edges_at = np.where(np.abs(slot_time[index] - left) < np.abs(right - slot_time[index]), left, right)
    instants = edges_at + info["aperture"]
    values = waves.value_at(t, vec["slicer"], instants)
    height = measure.eye_height(values, at_instants)

    # the transistor eye's highest point against the data instants
    offsets = np.arange(-UI / 2, UI / 2 + T_STEP / 2, T_STEP)
    heights = []
    for off in offsets:
        shifted = instants + off
        if shifted[0] < t[0] or shifted[-1] > t[-1]:
            heights.append(-np.inf)
            continue
        heights.append(measure.eye_height(waves.value_at(t, vec["slicer"], shifted), at_instants))
    heights = np.array(heights)
    peak = int(np.argmax(heights))
    peak_offset = offsets[peak]

    # measure the width about the middle of the open run that holds the peak
    lo = peak
    while lo > 0 and heights[lo - 1] > 0:
        lo -= 1
    hi = peak
    while hi < heights.size - 1 and heights[hi + 1] > 0:
        hi += 1
    middle = (offsets[lo] + offsets[hi]) / 2
    width = measure.eye_width(t, vec["slicer"], instants + middle, at_instants, UI, T_STEP)

    # the model's eye: the corner's pulse superposed on the same bits, same phase
    model_t, model_v = placement.superpose(info["grid"], info["pulse"], tx.bits_to_symbols(bits))
    model_width = measure.eye_width(model_t, model_v, instants - T_START + middle, at_instants, UI, T_STEP)

    plot_eye(t, vec["slicer"], instants, height, cfg)

    t0, t1 = instants[0], instants[-1]
    energy = measure.energy_pj_per_bit(t, vec["isup"], vdd, t0, t1, 1 / UI)
    mean_mv = measure.mean_differential(t, vec["slicer"], t0, t1)

    # pad to 4-bit word, data demuxes, oldest bit of each word
    t_cq = word_delay(t, vec, loads, vdd)
    pad_times, word_times = [], []
    for n, load in enumerate(loads):
        for d, base in (("de", -20), ("do", -22)):
            slot = 16 * n + base
            k = np.nonzero(data_slots == slot)[0]
            if k.size == 0 or k[0] not in index:
                continue
            j = int(np.nonzero(index == k[0])[0][0]) + lag
            pad_times.append(T_START + j * UI + info["pad_delay"])
            word_times.append(load + t_cq)
    latency = measure.latency_ns(np.array(pad_times), np.array(word_times))

    return {
        "bit_errors": errors,
        "bits_checked": int(sent.size),
        "edge_errors": edge_errors,
        "edge_bits_checked": edge_checked,
        "unknown_bits": unknown,
        "lag_bits": lag,
        "lag_from_timing_bits": lag - expected,
        "eye_height_mv": height,
        "eye_width_ps": width,
        "model_eye_width_ps": model_width,
        "eye_width_error_pct": 100 * abs(model_width - width) / width,
        "sample_from_eye_peak_ps": -peak_offset * 1e12,
        "slicer_mean_mv": mean_mv,
        "energy_pj_per_bit": energy,
        "pad_to_word4_ns": latency,
    }


def plot_eye(t, v, instants, height, cfg):
    """Fold the slicer input over two UI around each data instant."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    span = np.arange(-UI, UI, T_STEP / 2)
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=80)
    for instant in instants:
        axes.plot(span * 1e12, 1e3 * np.interp(instant + span, t, v), color="tab:blue", lw=0.4, alpha=0.35)
    axes.axvline(0, color="k", lw=0.8, ls="--")
    axes.set_xlabel("time from the data sampling instant (ps)")
    axes.set_ylabel("slicer input (mV differential)")
    axes.set_title(f"Transistor lane at {cfg['corner']}: {len(instants)} PRBS7 bits, "
                   f"eye height {height:.0f} mVppd at the instant")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(cfg["dir"] / "eye.png")
    plt.close(figure)


def word_delay(t, vec, loads, vdd):
    """Median delay from a load edge to the demux outputs' crossings."""
    delays = []
    for d in DEMUXES:
        for q in range(4):
            for direction in ("rise", "fall"):
                for c in waves.crossings(t, vec[f"{d}{q}"], vdd / 2, direction):
                    k = np.searchsorted(loads, c) - 1
                    if k >= 0 and c - loads[k] < 1e-9:
                        delays.append(c - loads[k])
    if len(delays) < 16:
        raise RuntimeError("too few word transitions to time the demux")
    return float(np.median(delays))


def report(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {float(value):.4g}")
    sys.stdout.flush()


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("lane", "model"):
        raise SystemExit("usage: lane.py lane|model")
    cfg = setting()
    cfg["dir"].mkdir(parents=True, exist_ok=True)
    figures, info = place(cfg)
    report(figures)
    if sys.argv[1] == "model":
        return

    bits = prbs.prbs7(BITS_SENT)
    say(f"transistor lane, {BITS_SENT} bits, data code {figures['data_code']}")
    run_ngspice(lane_deck(cfg, bits, figures["data_code"]), "lane", cfg["dir"])
    report(check_lane(cfg, bits, info))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as failure:
        print(f"lane: {failure}", file=sys.stderr)
        sys.exit(1)
