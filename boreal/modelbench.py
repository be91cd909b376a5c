"""Model bench: noise, plant, eyes, budget and jitter tolerance at one corner."""

import time
from pathlib import Path

import numpy as np

from boreal import budget, jtol, noise, offset as sampler_offset, pda, placement, plant, prbs, stateye, tx

UI = 500e-12
OFFSET_3SIGMA_V = 0.03
BATHTUB_STEP = 2e-12
PATTERN_BITS = 254


def say(message):
    print(f"# {message}", flush=True)


def report(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {float(value):.4g}")
    print("", end="", flush=True)


def noise_figures(cfg, blocks):
    """Slicer and clock path noise from .noise at the corner, with the specification's offset limit."""
    folder = cfg["dir"] / "noise"
    say("noise of the front end and the sampler at the slicer input")
    slicer = noise.slicer_noise(cfg["header"], cfg["netlist"], folder, blocks["aperture_window_s"])
    say("noise of clkbuf, interpolator and c2mos, each at its crossing")
    clock = noise.clock_jitter(cfg["header"], cfg["netlist"], folder, cfg["dir"] / "clockpath" / "sweep.txt",
                               blocks["pi_slope_v_per_s"])
    report({
        "aperture_window_ps": blocks["aperture_window_s"] * 1e12,
        "sampler_noise_band_ghz": slicer["band_hz"] * 1e-9,
        "noise_frontend_mv": slicer["frontend"] * 1e3,
        "noise_sampler_mv": slicer["sampler"] * 1e3,
        "clkbuf_slope_v_per_ns": clock["slopes"]["kid"] * 1e-9,
        "pi_slope_both_edges_v_per_ns": clock["pi_slope"] * 1e-9,
        "rj_clkbuf_ps": clock["sigma_t"]["clkbuf"] * 1e12,
        "rj_pi_ps": clock["sigma_t"]["pi"] * 1e12,
        "rj_c2mos_ps": clock["sigma_t"]["c2mos"] * 1e12,
        "noise_cpu_s": slicer["cpu_s"] + clock["cpu_s"],
    })
    return {
        "sigma_v_slicer_v": slicer["slicer"],
        "sigma_t_clock_s": clock["sigma_t_clock_s"],
        "sigma_v_clock_v": clock["sigma_v"]["pi"],
        "sampler_offset_3sigma_v": OFFSET_3SIGMA_V,
        "sampler_offset_source": "assumed",
    }


def offset_figures(cfg, samples=sampler_offset.SAMPLES):
    """Sampler offset at 3 sigma over the sampler offset row's seeds at the corner."""
    say(f"sampler offset testbench on mismatch seeds 1 to {samples}")
    offsets, common_modes, cpu = sampler_offset.measure(cfg["header"], cfg["netlist"], cfg["dir"] / "offset",
                                                        samples)
    mean, sigma, worst = sampler_offset.three_sigma(offsets)
    report({
        "sampler_offset_mean_mv": mean,
        "sampler_offset_sigma_mv": sigma,
        "sampler_offset_used_mv": worst,
        "sampler_offset_vcm_v": sum(common_modes) / len(common_modes),
        "sampler_offset_cpu_s": cpu,
    })
    say(f"sampler offset {worst:.4g} mV, the larger side of mean and 3 sigma over mismatch seeds 1 to {samples} "
        f"of the sampler offset testbench at {cfg['corner']}")
    return {"sampler_offset_3sigma_v": worst * 1e-3, "sampler_offset_source": "measured"}


def build_plant(cfg, blocks, measure_offset=False):
    figures = noise_figures(cfg, blocks)
    if measure_offset:
        figures.update(offset_figures(cfg))
    params = plant.build(blocks, figures)
    plant.save(params, cfg["dir"] / "plant.json")
    return params, figures


def analyse(params, report_line=say):
    """Every model figure of a plant, in the units printed."""
    t = np.arange(len(params["pulse_v"])) * params["pulse_step_s"]
    pulse = np.array(params["pulse_v"])
    bits = prbs.prbs7(PATTERN_BITS)
    sigma_v = params["sigma_v_slicer_v"]
    sigma_t = params["sigma_t_clock_s"]
    offset = params["sampler_offset_3sigma_v"]

    # Lock point and peak-distortion eye
    lock_delay, _ = placement.lock_delay(t, pulse, tx.bits_to_symbols(bits))
    worst = pda.eye(t, pulse)
    slope = pda.crossing_slope(t, pulse, bits)

    # Statistical eyes, with noise and with ISI alone
    peak = t[int(np.argmax(pulse))]
    delays = np.arange(peak - 0.75 * UI, peak + 0.75 * UI, BATHTUB_STEP)
    delays = delays[(delays > t[0]) & (delays < t[-1])]
    found = [stateye.isi_at(t, pulse, delay) for delay in delays]
    ber_log10 = stateye.bathtub_log10(t, pulse, delays, sigma_v, sigma_t, offset, distributions=found)
    ber = 10.0 ** ber_log10
    isi_only = stateye.bathtub(t, pulse, delays, 0.0, 0.0, 0.0, distributions=found)
    ber_lock_log10 = float(np.interp(lock_delay, delays, ber_log10))
    assumed = stateye.assumption(sigma_v, sigma_t, offset)

    # Loop tracking at 1 UIpp and 1 MHz
    report_line("loop at 1 UIpp and 1 MHz")
    sample_delays, _ = jtol.track(params, lock_delay, 1.0)
    tracking = float(np.ptp(sample_delays))

    # Budget
    random_terms = {"clock": sigma_t, "data": budget.sigma_t(sigma_v, slope)}
    spacing = budget.spacing_error(params["code_delay_s"], params["edge_code_delay_s"], params["dcd_s"],
                                   params["edge_dcd_s"])
    lines = budget.lines(
        isi_width=stateye.width_at(delays, isi_only), tracking_pp=tracking,
        spacing=spacing, edge_offset_v=offset,
        crossing_slope=slope, dcd=params["dcd_s"], aperture_window=params["aperture_window_s"],
        random_terms=random_terms)

    # Jitter tolerance search
    report_line("jitter tolerance search at 1 MHz")
    edges = jtol.offset_assumption(params)
    tolerance = jtol.tolerance(params, lock_delay, delays, ber_log10, report=report_line,
                               assumed=f"{edges}, {assumed}")

    # Stretch rows, spread-spectrum tracking and lock time
    report_line("spread-spectrum tracking from reset over a whole spread period after lock")
    ssc = jtol.ssc_tracking(params, lock_delay, delays, ber_log10)
    report_line(f"lock from reset at {jtol.PPM:.0f} ppm")
    offset_lock = jtol.offset_lock(params, lock_delay)
    lock_time = jtol.lock_time(params, lock_delay)

    figures = {"jtol_uipp": tolerance.worst,
               "jtol_uipp_best": tolerance.best,
               "jtol_seed_spread_uipp": tolerance.best - tolerance.worst,
               "ssc_log10_ber": ssc["log10_ber"],
               "ssc_slip_ui_after_lock": ssc["slip_ui"],
               "ssc_last_slip_after_lock_us": ssc["last_slip_s"] * 1e6,
               "ppm_lock_us": offset_lock["lock_s"] * 1e6,
               "ppm_slip_ui_after_lock": offset_lock["slip_ui"],
               "ppm_last_slip_after_lock_us": offset_lock["last_slip_s"] * 1e6,
               "ppm_integral_settle_us": offset_lock["settle_s"] * 1e6,
               "lock_time_us": lock_time * 1e6}
    figures.update({f"budget_{name}_ps": value * 1e12 for name, value in lines.items()})
    figures.update({
        "pda_eye_height_mv": worst["height"] * 1e3,
        "pda_eye_width_ps": worst["width"] * 1e12,
        "pda_height_at_lock_mv": pda.eye_height(t, pulse, lock_delay) * 1e3,
        "stateye_width_ps": stateye.width_at(delays, ber) * 1e12,
        "stateye_height_at_lock_mv": stateye.height_at(t, pulse, lock_delay, sigma_v) * 1e3,
        "lock_from_peak_ps": (lock_delay - peak) * 1e12,
        "crossing_slope_mv_per_ps": slope * 1e-9,
        "noise_slicer_mv": sigma_v * 1e3,
        "rj_clock_ps": sigma_t * 1e12,
        "rj_data_ps": random_terms["data"] * 1e12,
        "sampler_offset_mv": offset * 1e3,
        "ber_log10": ber_lock_log10,
    })
    per_seed = ", ".join(f"{value:.4g} at seed {seed}" for seed, value in tolerance.seeds.items())
    signs = ", ".join(f"{sign * offset * 1e3:+.3g} mV at seed {seed}" for seed, sign in tolerance.worse_signs.items())
    first = tolerance.first_failure
    failed = (f"the lowest failure {first[0]:.4g} UIpp at seed {first[1]} with {first[2] * offset * 1e3:+.3g} mV"
              if first else "no amplitude failed")
    notes = {
        "ber": (f"ber_log10 at the lock point, a log10 with no floor, deep in the eye set by Gaussian tails "
                f"that no run could check, {assumed}"),
        "ssc": (f"ssc_log10_ber over the whole {1e6 / jtol.SSC_HZ:.1f} us period of a 0.5 % down-spread at "
                f"33 kHz after locked asserts, from reset at the slowest point of the spread with the integral "
                f"cleared, locked at {ssc['lock_s'] * 1e6:.3g} us, then {ssc['slip_ui']} UI slipped, the last "
                f"{ssc['last_slip_s'] * 1e6:.3g} us after locked, {assumed}"),
        "ppm": (f"at a constant {jtol.PPM:.0f} ppm from reset locked asserts at {offset_lock['lock_s'] * 1e6:.3g} us, "
                f"then {offset_lock['slip_ui']} UI slip, the last {offset_lock['last_slip_s'] * 1e6:.3g} us after "
                f"locked, and the integral stays within {jtol.SETTLE_BAND:.0%} of the "
                f"{offset_lock['needed']:.0f} that the offset needs from {offset_lock['settle_s'] * 1e6:.3g} us on"),
        "jtol": (f"jtol_uipp is the largest SJ at 1 MHz whose BER estimate stays at or below 1e-12 at every seed "
                 f"with the edge samplers at either sign, worst over the seeds ({per_seed}), found from "
                 f"{jtol.SEARCH_HIGH_UIPP:g} UIpp and then by bisection to {jtol.RESOLUTION_UIPP:.2g} UIpp, every "
                 f"amplitude tried at or below it passing and every one above it failing, "
                 f"{tolerance.runs} loop runs, worse edge offset at jtol_uipp {signs}, {failed}, {edges}, "
                 f"{assumed}"),
        "offset": (f"sampler offset {offset * 1e3:.3g} mV at 3 sigma, {params['sampler_offset_source']}"
                   + (" (not measured in this run)" if params["sampler_offset_source"] == "assumed" else
                      f" over the sampler offset testbench's mismatch seeds 1 to {sampler_offset.SAMPLES} at "
                      f"{params['corner']}")
                   + ", in both the BER estimate and the edge samplers of the jitter tolerance"),
    }
    return figures, notes, {"delays": delays, "ber_log10": ber_log10, "lock_delay": lock_delay}


def run(cfg, blocks, entry):
    """Model entry prints the model's figures; lane entry returns the plant."""
    if entry not in ("model", "lane"):
        raise ValueError(f"entry must be model or lane, got {entry!r}")
    cfg = dict(cfg, dir=Path(cfg["dir"]))
    cfg["dir"].mkdir(parents=True, exist_ok=True)
    params, figures = build_plant(cfg, blocks, measure_offset=entry == "model")
    say(f"slicer noise {figures['sigma_v_slicer_v'] * 1e3:.3g} mV rms, interpolator noise "
        f"{figures['sigma_v_clock_v'] * 1e3:.3g} mV rms, clock jitter {figures['sigma_t_clock_s'] * 1e12:.3g} ps rms")
    if entry == "lane":
        return plant.Plant(params)

    frequencies = jtol.sweep_frequencies()
    start = time.process_time()
    results, notes, found = analyse(params)
    results["model_cpu_s"] = time.process_time() - start
    for note in notes.values():
        say(note)
    report(results)

    # Sweep the SJ frequency when asked
    if frequencies:
        curve = tolerance_curve(params, found, frequencies)
        report(curve)
        results.update(curve)
    return results


def tolerance_curve(params, found, frequencies, report_line=say):
    """Jitter tolerance at each SJ frequency, worst over the seeds, named jtol_uipp_<Hz>hz."""
    assumed = (f"{jtol.offset_assumption(params)}, "
               + stateye.assumption(params["sigma_v_slicer_v"], params["sigma_t_clock_s"],
                                    params["sampler_offset_3sigma_v"]))
    report_line(f"jitter tolerance at {len(frequencies)} SJ frequencies, {assumed}")
    return {f"jtol_uipp_{hz}hz": jtol.tolerance_at(params, found["lock_delay"], found["delays"], found["ber_log10"],
                                                   hz, report=report_line, assumed=assumed).worst
            for hz in frequencies}
