"""Sweep results from signoff sim printouts."""

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

from boreal import jtol

RUN = re.compile(r"^(?P<bench>[a-z]\w*) (?P<corner>[a-z]\w*)(?P<conditions>(?: [a-z]\w*=\S+)*): (?P<rest>.*)$")
CONDITION = re.compile(r"([a-z]\w*)=(\S+)")
SUMMARY_FIGURE = re.compile(r"^\w+=\S+( and \d+ more)?$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
EXTRACTED = re.compile(r"^\* (\w+), extracted\b", re.M)
LOGS = ("run.log", "command.log")

SMALL_INPUT_V = 0.005

# Grid figures: bench, figure, heading, unit, limit of the specification
GRID_FIGURES = [
    ("ctle_ac", "pair_peaking_db", "CTLE peaking, both stages", "dB", None),
    ("sampler_timing", "decision_ps", "Sampler clock to q at 5 mV", "ps", None),
    ("pi", "inl_deg", "Interpolator INL", "deg", ("max", 20.0)),
]
GRID_EXTRA = {"sampler_timing": {"vsmall": SMALL_INPUT_V}}

# Jitter tolerance sweep
JTOL_LIMIT_UIPP = 1.0
SEARCH_RESOLUTION = jtol.RESOLUTION_UIPP
SEARCH_TOP = jtol.SEARCH_HIGH_UIPP
ASSUMED = [("noise_slicer_mv", "slicer noise, mV rms"), ("rj_clock_ps", "clock jitter, ps rms"),
           ("sampler_offset_mv", "sampler offset at 3 sigma, mV")]

# Long lane run: figure, heading, limit of the specification
LANE_FIGURES = [
    ("bits_sent", "PRBS7 bits sent", None),
    ("bits_checked", "PRBS7 bits checked", ("min", 254)),
    ("bit_errors", "Bit errors", ("max", 0)),
    ("edge_bits_checked", "Edge samples checked", ("min", 120)),
    ("edge_errors", "Edge errors between equal bits", ("max", 0)),
    ("eye_height_mv", "Eye height at the data instants, mVppd", ("min", 120)),
    ("eye_width_ps", "Eye width, ps", None),
    ("lane_cpu_s", "CPU seconds of the lane transient", None),
    ("cpu_s_per_bit", "CPU seconds a bit", None),
    ("total_cpu_s", "CPU seconds of the bench", None),
]

# pi_step at every boundary: figure, heading, limit of the specification
PI_STEP_BOUNDARIES = (0, 8, 16, 24)
PI_STEP_FIGURES = [
    ("min_pulse_ps", "Narrowest clock pulse, ps", ("min", 400)),
    ("divider_slips", "Divider slips", ("max", 0)),
    *[(f"min_pulse_b{boundary}_ps", f"Narrowest pulse at boundary {boundary}, ps", None)
      for boundary in PI_STEP_BOUNDARIES],
    ("boundaries_crossed", "Boundaries crossed", ("min", 4)),
    ("rounds_per_pattern", "Rounds of each pattern", None),
    ("instants_per_boundary", "Phases of each update against one clock", None),
    ("cpu_s", "CPU seconds of the bench", None),
]

# Interpolator mismatch: figure, heading, limit of the drawn cell
PI_MISMATCH_FIGURES = [
    ("step_max_ps", "Largest step, ps", ("max", 50.0)),
    ("inl_deg", "INL, deg", ("max", 20.0)),
    ("monotonic", "Monotonic", ("min", 1.0)),
    ("step_min_ps", "Smallest step, ps", None),
]
MISMATCH_ON = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", re.M | re.I)
SEED = re.compile(r"^\.option\b.*?\bseed\s*=\s*(\d+)", re.M | re.I)


def say(message):
    print(f"# {message}", flush=True)


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{text} is not a finite number")
    return value


def parse_runs(text, benches):
    """Runs that a signoff sim printout reports for the given benches.

    Each run is a dict of bench, corner, conditions, the folder of its
    files, and the reason printed when it failed (None when it gave figures).
    signoff shortens a long list of figures to "and N more", so the figures
    themselves are read from the run's own log.
    """
    runs = []
    for line in text.splitlines():
        if not any(line.startswith(f"{bench} ") for bench in benches):
            continue
        found = RUN.match(line)
        if not found or found["bench"] not in benches:
            raise ValueError(f"garbled run line: {line!r}")
        pairs = CONDITION.findall(found["conditions"])
        run = {"bench": found["bench"], "corner": found["corner"],
               "conditions": {name: number(value) for name, value in pairs},
               "folder": found["corner"] + "".join(f"_{name}_{value}" for name, value in pairs),
               "figures": None, "reason": None, "extracted": set()}
        if not all(SUMMARY_FIGURE.match(item) for item in found["rest"].split(", ")):
            run["reason"] = found["rest"].strip() or "no reason printed"
        runs.append(run)
    return runs


def read_figures(text):
    """Every 'name = value' line of a run's log; a name printed twice or not as a number is kept as text."""
    figures, counts = {}, {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, value = found.groups()
        counts[name] = counts.get(name, 0) + 1
        try:
            figures[name] = number(value)
        except ValueError:
            figures[name] = value
    for name, count in counts.items():
        if count > 1:
            figures[name] = f"printed {count} times"
    return figures


def load_runs(printout, bench, spec_folder, extracted):
    """Runs of one bench with the figures of their logs, each checked for the extracted cells wanted."""
    runs = parse_runs(printout, [bench])
    for run in runs:
        if run["reason"] is not None:
            continue
        folder = Path(spec_folder) / bench / run["folder"]
        logs = [folder / name for name in LOGS if (folder / name).is_file()]
        cells = folder / "cells.spice"
        if len(logs) != 1 or not cells.is_file():
            run["reason"] = f"no single log and cells file in {folder}"
            continue
        run["extracted"] = set(EXTRACTED.findall(cells.read_text()))
        if run["extracted"] != set(extracted):
            run["reason"] = (f"extracted cells {sorted(run['extracted']) or 'none'}, "
                             f"where {sorted(extracted) or 'none'} were wanted")
            continue
        run["figures"] = read_figures(logs[0].read_text())
    return runs


def last_words(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "nothing printed"


def find_run(runs, bench, corner, conditions):
    """The one run of a bench at a corner and conditions, or None."""
    def same(found):
        if set(found) != set(conditions):
            return False
        return all(math.isclose(found[name], value, rel_tol=1e-9, abs_tol=1e-12) for name, value in conditions.items())
    matches = [run for run in runs if run["bench"] == bench and run["corner"] == corner and same(run["conditions"])]
    if len(matches) > 1:
        raise ValueError(f"{bench} at {corner} {conditions} is reported {len(matches)} times")
    return matches[0] if matches else None


def judge(run, figure, limit, missing):
    """Value, status and reason of one figure of one run; a run that gave no value fails."""
    if run is None:
        return None, "failed", missing
    if run["figures"] is None:
        return None, "failed", run["reason"]
    if figure not in run["figures"]:
        return None, "failed", f"no value of {figure} printed"
    value = run["figures"][figure]
    if isinstance(value, str):
        return None, "failed", f"{figure} printed as {value}"
    if limit is None:
        return value, "recorded", ""
    kind, bound = limit
    met = value <= bound if kind == "max" else value >= bound
    return value, "met" if met else "missed", "" if met else f"{'above' if kind == 'max' else 'below'} {bound:g}"


def grid_rows(runs_of, printouts, corners, supplies, temperatures):
    """Every grid figure at every condition, from the loaded runs and the printout of each bench.

    Each corner is the base of its process, whose supply and temperature
    the sweep sets.
    """
    rows = []
    for bench, figure, _, unit, limit in GRID_FIGURES:
        runs = runs_of[bench]
        missing = f"no run reported, signoff printed last: {last_words(printouts[bench])}"
        for corner in corners:
            process = corner.split("_")[0]
            for vdd in supplies:
                for temp in temperatures:
                    conditions = {"temp": float(temp), "vdd": vdd, **GRID_EXTRA.get(bench, {})}
                    run = find_run(runs, bench, corner, conditions)
                    value, status, reason = judge(run, figure, limit, missing)
                    if bench == "sampler_timing" and value is not None:
                        small = judge(run, "vsmall_mv", None, missing)[0]
                        if small is None or not math.isclose(small, 1e3 * SMALL_INPUT_V, rel_tol=1e-6):
                            value, status, reason = None, "failed", "the run does not say it applied 5 mV"
                    rows.append({"process": process, "base_corner": corner, "vdd_v": vdd, "temp_c": temp,
                                 "bench": bench, "figure": figure, "value": value, "unit": unit,
                                 "limit": limit_text(limit), "status": status, "reason": reason})
    return rows


def limit_text(limit):
    if limit is None:
        return ""
    return f"{'at most' if limit[0] == 'max' else 'at least'} {limit[1]:g}"


def jtol_rows(runs, text, corners, frequencies):
    """Jitter tolerance at each corner and SJ frequency, with what each estimate assumes."""
    missing = f"no run reported, signoff printed last: {last_words(text)}"
    rows = []
    for corner in corners:
        run = find_run(runs, "model", corner, {})
        assumed = {name: judge(run, name, None, missing)[0] for name, _ in ASSUMED}
        ci_value = judge(run, "jtol_uipp", None, missing)[0]
        for hz in frequencies:
            limit = ("min", JTOL_LIMIT_UIPP) if hz == jtol.SJ_HZ else None
            value, status, reason = judge(run, f"jtol_uipp_{hz}hz", limit, missing)
            top = value is not None and abs(value - SEARCH_TOP) < SEARCH_RESOLUTION / 4
            if top:
                reason = f"every amplitude of the search passed, so at least {SEARCH_TOP:g}"
            if value is not None and hz == jtol.SJ_HZ and value != ci_value:
                value, status, reason = None, "failed", f"differs from the bench's own jtol_uipp ({ci_value})"
            rows.append({"corner": corner, "sj_hz": hz, "jtol_uipp": value, "at_search_top": int(top),
                         "limit": limit_text(limit), "status": status, "reason": reason, **assumed})
    return rows


def lane_rows(runs, text, corner, bits):
    """The long lane run's figures at one corner, checked against the bits asked for."""
    run = find_run(runs, "lane", corner, {})
    missing = f"no run reported, signoff printed last: {last_words(text)}"
    rows = []
    for figure, heading, limit in LANE_FIGURES:
        value, status, reason = judge(run, figure, limit, missing)
        if figure == "bits_sent" and value is not None and value != bits:
            status, reason = "failed", f"{bits} bits were asked for"
        if figure == "bits_checked" and value is not None and value < 1000:
            status, reason = "failed", "fewer than 1000 bits checked"
        rows.append({"corner": corner, "figure": figure, "heading": heading, "value": value,
                     "limit": limit_text(limit),
                     "status": status, "reason": reason})
    return rows


def pi_step_rows(runs, text, corners, rounds, label=""):
    """pi_step's figures at each corner, checked for the rounds asked for."""
    missing = f"no run reported, signoff printed last: {last_words(text)}"
    rows = []
    for corner in corners:
        run = find_run(runs, "pi_step", corner, {})
        for figure, heading, limit in PI_STEP_FIGURES:
            value, status, reason = judge(run, figure, limit, missing)
            if figure == "rounds_per_pattern" and value is not None and value != rounds:
                status, reason = "failed", f"{rounds} rounds were asked for"
            rows.append({"run": label, "corner": corner, "figure": figure, "heading": heading, "value": value,
                         "limit": limit_text(limit), "status": status, "reason": reason})
    return rows


def read_times(path):
    """Wall and CPU seconds summed over the lines 'label wall user system' of /usr/bin/time."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    wall = cpu = 0.0

    # Skip the line that time adds above a command that failed
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("Command ")]
    if not lines:
        raise ValueError(f"{path}: no times")
    for fields in lines:
        if len(fields) != 4:
            raise ValueError(f"{path}: garbled line {' '.join(fields)!r}")
        wall += number(fields[1])
        cpu += number(fields[2]) + number(fields[3])
    return wall, cpu


def shown(value, digits=4):
    if value is None:
        return ""
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


def csv_text(rows, header_lines):
    out = io.StringIO()
    for line in header_lines:
        out.write(f"# {line}\n")
    writer = csv.DictWriter(out, fieldnames=list(rows[0]), lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({name: shown(value) if isinstance(value, float) else value for name, value in row.items()})
    return out.getvalue()


def cell(row, key="value"):
    if row["status"] == "failed":
        return f"failed ({row['reason']})"
    text = shown(row[key])
    return f"**{text}, missed**" if row["status"] == "missed" else text


def grid_markdown(rows, made, source, times):
    table = {}
    for row in rows:
        table.setdefault((row["process"], row["vdd_v"], row["temp_c"]), {})[row["bench"]] = row
    heads = [f"{heading} ({unit}{', ' + limit_text(limit) if limit else ''})"
             for _, _, heading, unit, limit in GRID_FIGURES]
    lines = ["# Process, supply and temperature grid", "",
             f"{made} {source}", "",
             "| Process | VDD (V) | Temperature (C) | " + " | ".join(heads) + " |",
             "|---|---|---|" + "---|" * len(heads)]
    for (process, vdd, temp), found in table.items():
        values = " | ".join(cell(found[bench]) for bench, *_ in GRID_FIGURES)
        lines.append(f"| {process} | {vdd:.2f} | {temp} | {values} |")
    lines += ["", summary_lines(rows), "", time_line(times), ""]
    return "\n".join(lines)


def summary_lines(rows):
    failed = [row for row in rows if row["status"] == "failed"]
    missed = [row for row in rows if row["status"] == "missed"]
    parts = []
    for bench, figure, heading, unit, _ in GRID_FIGURES:
        values = [row for row in rows if row["bench"] == bench and row["value"] is not None]
        if values:
            low = min(values, key=lambda row: row["value"])
            high = max(values, key=lambda row: row["value"])
            parts.append(f"{heading} runs from {shown(low['value'])} {unit} ({where(low)}) "
                         f"to {shown(high['value'])} {unit} ({where(high)}).")
    parts.append(f"{len(failed)} of {len(rows)} figures failed to give a value and "
                 f"{len(missed)} missed the specification's limit.")
    return " ".join(parts)


def where(row):
    return f"{row['process']}, {row['vdd_v']:.2f} V, {row['temp_c']} C"


def time_line(times, jobs=3):
    wall, cpu = times
    at_once = "one simulation at a time" if jobs == 1 else f"at most {jobs} simulations at once"
    return f"The target took {cpu:.0f} CPU seconds and {wall:.0f} seconds of wall time, {at_once}."


def read_jobs(path, default=3):
    """Simulations at once that a target ran with, from its jobs file when there is one."""
    path = Path(path)
    if not path.exists():
        return default
    text = path.read_text().strip()
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"{path} holds {text!r}, not a count of simulations")
    return int(text)


def jtol_markdown(rows, made, source, times):
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    frequencies = list(dict.fromkeys(row["sj_hz"] for row in rows))
    lines = ["# Jitter tolerance against SJ frequency", "", f"{made} {source}", "",
             "| SJ frequency | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for hz in frequencies:
        found = {row["corner"]: row for row in rows if row["sj_hz"] == hz}
        cells = []
        for corner in corners:
            row = found[corner]
            text = cell(row, "jtol_uipp")
            if row["at_search_top"]:
                text = f"at least {text}"
            cells.append(text)
        lines.append(f"| {hz / 1e6:g} MHz | " + " | ".join(cells) + " |")
    lines += ["", "| Assumed in every estimate | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name, heading in ASSUMED:
        first = {row["corner"]: row[name] for row in rows}
        lines.append(f"| {heading} | " + " | ".join(shown(first[corner]) or "failed" for corner in corners) + " |")
    failed = sum(row["status"] == "failed" for row in rows)
    lines += ["", f"Each figure is the largest SJ amplitude whose BER estimate stays at or below 1e-12 at every "
              f"one of {len(jtol.SEEDS)} noise seeds, with the edge samplers at either sign of the sampler offset, "
              f"so it is the worst over the seeds. The model bench tries {jtol.SEARCH_HIGH_UIPP:g} UIpp first, "
              f"and a pass there is shown as at least {SEARCH_TOP:g}. Otherwise it bisects from 0 in "
              f"{jtol.SEARCH_STEPS} steps to {SEARCH_RESOLUTION:.2g} UIpp. The specification's limit of "
              f"{JTOL_LIMIT_UIPP:g} UIpp applies at 1 MHz only. Each BER window holds at least "
              f"{jtol.SJ_PERIODS} SJ periods and {jtol.WINDOW_WORDS} words. {failed} of {len(rows)} points "
              f"failed to give a value.", "", time_line(times), "",
              "![Jitter tolerance](jtol.png)", ""]
    return "\n".join(lines)


def lane_markdown(rows, made, source, times):
    lines = [f"# Long transistor lane at {rows[0]['corner']}", "", f"{made} {source}", "",
             "| Figure (limit) | Value |", "|---|---|"]
    for row in rows:
        limit = f" ({row['limit']})" if row["limit"] else ""
        lines.append(f"| {row['heading']}{limit} | {cell(row)} |")
    lines += ["", "ngspice's devices are noiseless in transient, so the run proves no low error rate.", "",
              time_line(times), ""]
    return "\n".join(lines)


def pi_step_markdown(title, rows, made, source, times, jobs, note):
    columns = list(dict.fromkeys((row["run"], row["corner"]) for row in rows))
    heads = [" ".join(part for part in column if part) for column in columns]
    lines = [f"# {title}", "", f"{made} {source}", "",
             "| Figure (limit) | " + " | ".join(heads) + " |", "|---|" + "---|" * len(columns)]
    for figure, heading, limit in PI_STEP_FIGURES:
        found = {(row["run"], row["corner"]): row for row in rows if row["figure"] == figure}
        shown_limit = f" ({limit_text(limit)})" if limit else ""
        lines.append(f"| {heading}{shown_limit} | " + " | ".join(cell(found[column]) for column in columns) + " |")
    lines += ["", note, "", time_line(times, jobs), ""]
    return "\n".join(lines)


def jtol_plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=80)
    for corner in dict.fromkeys(row["corner"] for row in rows):
        points = [row for row in rows if row["corner"] == corner and row["jtol_uipp"] is not None]
        if not points:
            continue
        line, = axes.semilogx([row["sj_hz"] for row in points], [row["jtol_uipp"] for row in points],
                              marker="o", label=corner)
        top = [row for row in points if row["at_search_top"]]
        axes.plot([row["sj_hz"] for row in top], [row["jtol_uipp"] for row in top], ls="none", marker="^",
                  color=line.get_color(), ms=9, mfc="none")
    axes.plot([jtol.SJ_HZ], [JTOL_LIMIT_UIPP], "kx", ms=10, label="limit at 1 MHz")
    axes.set_xlabel("SJ frequency (Hz)")
    axes.set_ylabel("jitter tolerance (UIpp)")
    axes.set_title("Model, BER estimate 1e-12 (triangles: search top, at least)")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def made_line(target, revision):
    revision = revision.strip()
    if not revision:
        raise ValueError("no commit recorded for the run")
    note = " (with changes not yet committed)" if revision.endswith("-dirty") else ""
    return f"Made by `make {target}` at commit {revision.removesuffix('-dirty')}{note}."


def write(folder, stem, csv_body, markdown):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{stem}.csv").write_text(csv_body)
    (folder / f"{stem}.md").write_text(markdown)
    say(f"wrote {folder / stem}.csv and .md")


def grid(run_folder, out_folder, corners, supplies, temperatures):
    run_folder = Path(run_folder)
    made = made_line("grid", (run_folder / "revision").read_text())
    printouts = {bench: (run_folder / f"{bench}.log").read_text() for bench, *_ in GRID_FIGURES}
    runs_of = {bench: load_runs(printouts[bench], bench, run_folder / bench / "spec",
                                ["pi"] if bench == "pi" else [])
               for bench in printouts}
    source = ("The CTLE peaking and the sampler's decision time come from schematics. The INL comes from the "
              "drawn interpolator's extracted netlist (wiring capacitance), with the other blocks of the clock "
              "path as schematics.")
    rows = grid_rows(runs_of, printouts, corners, supplies, temperatures)
    times = read_times(run_folder / "time.txt")
    write(out_folder, "grid", csv_text(rows, [made.replace("`", ""), source]),
          grid_markdown(rows, made, source, times))
    return rows


def bench_runs(run_folder, target, bench):
    """Commit line, printout, runs and times of a sweep that ran one bench."""
    run_folder = Path(run_folder)
    made = made_line(target, (run_folder / "revision").read_text())
    text = (run_folder / f"{bench}.log").read_text()
    runs = load_runs(text, bench, run_folder / bench / "spec", ["pi"])
    return made, text, runs, read_times(run_folder / "time.txt")


def jtol_sweep(run_folder, out_folder, corners, frequencies):
    made, text, runs, times = bench_runs(run_folder, "jtol", "model")
    source = ("The figures come from the model, built at each corner from the block simulations of the same "
              "run, with the drawn interpolator's extracted netlist (wiring capacitance) and the other blocks "
              "as schematics.")
    rows = jtol_rows(runs, text, corners, frequencies)
    write(out_folder, "jtol", csv_text(rows, [made.replace("`", ""), source]),
          jtol_markdown(rows, made, source, times))
    jtol_plot(rows, Path(out_folder) / "jtol.png")
    return rows


def lane_long(run_folder, out_folder, corner, bits):
    made, text, runs, times = bench_runs(run_folder, "lane-long", "lane")
    source = ("The figures come from the transistor lane, with the drawn interpolator's extracted netlist "
              "(wiring capacitance) in both positions and the other blocks as schematics.")
    rows = lane_rows(runs, text, corner, bits)
    write(out_folder, "lane_long", csv_text(rows, [made.replace("`", ""), source]),
          lane_markdown(rows, made, source, times))
    return rows


PI_STEP_SOURCE = ("The figures come from the pi_step bench, with the drawn interpolator's extracted netlist in both "
                  "positions and the other blocks of the clock path as schematics.")


def pi_step_full(run_folder, out_folder, corners, rounds):
    made, text, runs, times = bench_runs(run_folder, "pi-step-full", "pi_step")
    source = PI_STEP_SOURCE + " The extraction holds wiring capacitance only."
    note = (f"Each of the two round patterns ran {rounds} rounds in its own simulation, so every update lands at "
            f"{2 * rounds} phases of the cycle on each interpolator's pair of clocks. The data interpolator "
            f"crosses boundaries 0 and 16 and the edge interpolator 8 and 24, both stepping together.")
    rows = pi_step_rows(runs, text, corners, rounds)
    write(out_folder, "pi_step_full", csv_text(rows, [made.replace("`", ""), source]),
          pi_step_markdown(f"pi_step at every boundary, {rounds} rounds", rows, made, source, times,
                           read_jobs(Path(run_folder) / "jobs"), note))
    return rows


def pi_step_rc(run_folder, out_folder, corners, rounds):
    """The same pi_step rounds with the extraction's capacitance only and with wire resistance too."""
    run_folder = Path(run_folder)
    made = made_line("pi-step-rc", (run_folder / "revision").read_text())
    rows = []
    for label, wanted in (("c", "capacitance only"), ("rc", "with wire resistance")):
        text = (run_folder / f"{label}.log").read_text()
        runs = load_runs(text, "pi_step", run_folder / label / "spec", ["pi"])
        rows += pi_step_rows(runs, text, corners, rounds, wanted)
    source = PI_STEP_SOURCE + " The two columns differ only in the interpolator's extraction."
    note = (f"Both runs hold the bench's own rounds ({rounds} of each pattern), the same in each column.")
    write(out_folder, "pi_step_rc", csv_text(rows, [made.replace("`", ""), source]),
          pi_step_markdown("pi_step with and without wire resistance", rows, made, source,
                           read_times(run_folder / "time.txt"), read_jobs(run_folder / "jobs"), note))
    return rows


def sample_run(folder, seed):
    """Figures of one mismatch sample of the drawn cell, or the reason it gave none."""
    folder = Path(folder)
    log, header, cells = (folder / name for name in ("command.log", "header.spice", "cells.spice"))
    for path in (log, header, cells):
        if not path.is_file():
            return None, f"no {path.name} in {folder}"
    text = header.read_text()
    if not MISMATCH_ON.search(text):
        return None, "the run's header does not switch mismatch on"
    seeds = SEED.findall(text)
    if seeds != [str(seed)]:
        return None, f"the run's header sets seed {', '.join(seeds) or 'none'}, where {seed} was wanted"
    if set(EXTRACTED.findall(cells.read_text())) != {"pi"}:
        return None, "the run does not hold the extracted interpolator alone"
    figures = read_figures(log.read_text())
    if not figures:
        return None, f"no figures, the log ends: {last_words(log.read_text())}"
    return figures, None


def pi_mismatch_rows(spec_folder, corner, samples):
    """One row for each seed of the drawn cell's mismatch run, each figure judged against the cell's limits."""
    rows = []
    for seed in range(1, samples + 1):
        figures, reason = sample_run(Path(spec_folder) / "pi_cell" / f"{corner}_sample_{seed}", seed)
        row = {"corner": corner, "seed": seed}
        problems = []
        for figure, _, limit in PI_MISMATCH_FIGURES:
            value, status, why = judge({"figures": figures, "reason": reason}, figure, limit, reason)
            row[figure] = value
            if status in ("failed", "missed"):
                problems.append((status, why if status == "failed" else f"{figure} {why}"))
        failed = [why for status, why in problems if status == "failed"]
        row["status"] = "failed" if failed else "missed" if problems else "met"
        row["reason"] = "; ".join(dict.fromkeys(why for _, why in problems))
        rows.append(row)
    return rows


def spread_line(rows, figure, unit):
    values = [row[figure] for row in rows if row[figure] is not None]
    if len(values) < 2:
        return f"{figure}: fewer than two values"
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    high = max(rows, key=lambda row: -math.inf if row[figure] is None else row[figure])
    low = min(rows, key=lambda row: math.inf if row[figure] is None else row[figure])
    return (f"{shown(low[figure])} {unit} (seed {low['seed']}) to {shown(high[figure])} {unit} "
            f"(seed {high['seed']}), mean {shown(mean)} {unit}, sigma {shown(sigma, 3)} {unit}")


def rst_table(heads, body):
    widths = [max(len(text) for text in column) for column in zip(heads, *body)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"

    def line(cells):
        return "| " + " | ".join(text.ljust(width) for text, width in zip(cells, widths)) + " |"
    lines = [rule, line(heads), rule.replace("-", "=")]
    for cells in body:
        lines += [line(cells), rule]
    return lines


def pi_mismatch_rst(rows, made, source, times, jobs):
    corner = rows[0]["corner"]
    title = f"Interpolator mismatch at {corner}"
    failed = [row for row in rows if row["status"] == "failed"]
    missed = [row for row in rows if row["status"] == "missed"]
    lines = [".. Written by python3 -m boreal.sweeps pi-mismatch from the runs of make pi-mismatch. Do not edit.", "",
             title, "=" * len(title), "",
             f"The drawn interpolator runs on {len(rows)} fixed mismatch seeds at {corner}, where its largest "
             f"step reads highest without mismatch. {made} {source}", "",
             f"The largest step runs from {spread_line(rows, 'step_max_ps', 'ps')}. The INL runs from "
             f"{spread_line(rows, 'inl_deg', 'deg')}. Every seed must hold the cell's limits (largest step at "
             f"most 50 ps, INL at most 20 deg, monotonic). {len(failed)} of {len(rows)} seeds failed to give a "
             f"value and {len(missed)} missed a limit.", ""]
    for row in failed + missed:
        lines.append(f"- seed {row['seed']}: {row['status']}, {row['reason']}")
    if failed or missed:
        lines.append("")
    heads = ["Seed"] + [heading for _, heading, _ in PI_MISMATCH_FIGURES] + ["Status"]
    body = []
    for row in rows:
        values = ["" if row[figure] is None else shown(row[figure]) for figure, _, _ in PI_MISMATCH_FIGURES]
        body.append([str(row["seed"])] + values + [row["status"]])
    lines += rst_table(heads, body)
    lines += ["", time_line(times, jobs), ""]
    return "\n".join(lines)


def pi_mismatch(run_folder, out_folder, corner, samples):
    run_folder = Path(run_folder)
    made = made_line("pi-mismatch", (run_folder / "revision").read_text())
    source = ("The interpolator is the drawn cell's extracted netlist (wiring capacitance), driven by the clock "
              "buffer and loaded by c2mos as schematics, in the pi_cell bench.")
    rows = pi_mismatch_rows(run_folder / "pi_cell" / "spec", corner, samples)
    times = read_times(run_folder / "time.txt")
    jobs = read_jobs(run_folder / "jobs")
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    header = [made.replace("`", "") + " Written by python3 -m boreal.sweeps pi-mismatch.", source]
    (out_folder / "pi_mismatch.csv").write_text(csv_text(rows, header))
    (out_folder / "pi_mismatch.rst").write_text(pi_mismatch_rst(rows, made, source, times, jobs))
    say(f"wrote {out_folder / 'pi_mismatch'}.csv and .rst")
    return rows


def numbers(text):
    return [number(item) for item in text.split(",")]


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m boreal.sweeps")
    parser.add_argument("sweep", choices=["grid", "jtol", "lane-long", "pi-step-full", "pi-step-rc", "pi-mismatch"])
    parser.add_argument("run_folder")
    parser.add_argument("out_folder")
    parser.add_argument("--corners", type=lambda text: text.split(","), required=True)
    parser.add_argument("--vdd", type=numbers, help="grid supplies, V")
    parser.add_argument("--temp", type=numbers, help="grid temperatures, C")
    parser.add_argument("--hz", type=numbers, help="SJ frequencies of jtol")
    parser.add_argument("--bits", type=int, help="bits that lane-long sends")
    parser.add_argument("--rounds", type=int, help="rounds of each pi_step pattern")
    parser.add_argument("--samples", type=int, help="mismatch seeds of pi-mismatch")
    args = parser.parse_args(argv)
    needed = {"grid": ["vdd", "temp"], "jtol": ["hz"], "lane-long": ["bits"],
              "pi-step-full": ["rounds"], "pi-step-rc": ["rounds"], "pi-mismatch": ["samples"]}[args.sweep]
    for name in needed:
        if getattr(args, name) is None:
            parser.error(f"{args.sweep} needs --{name}")
    return args


def main(argv):
    args = arguments(argv)
    try:
        if args.sweep == "grid":
            rows = grid(args.run_folder, args.out_folder, args.corners, args.vdd, [int(t) for t in args.temp])
        elif args.sweep == "jtol":
            rows = jtol_sweep(args.run_folder, args.out_folder, args.corners, [int(hz) for hz in args.hz])
        elif args.sweep == "pi-step-full":
            rows = pi_step_full(args.run_folder, args.out_folder, args.corners, args.rounds)
        elif args.sweep == "pi-step-rc":
            rows = pi_step_rc(args.run_folder, args.out_folder, args.corners, args.rounds)
        elif args.sweep == "pi-mismatch":
            if len(args.corners) != 1 or args.samples < 2:
                raise ValueError("pi-mismatch runs at one corner and at least two seeds")
            rows = pi_mismatch(args.run_folder, args.out_folder, args.corners[0], args.samples)
        else:
            if len(args.corners) != 1:
                raise ValueError("lane-long runs at one corner")
            rows = lane_long(args.run_folder, args.out_folder, args.corners[0], args.bits)
    except (ValueError, OSError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 2

    # Print the figures that failed or missed
    failed = [row for row in rows if row["status"] in ("failed", "missed")]
    for row in failed:
        print(f"# {row['status']}: " + ", ".join(f"{name} {value}" for name, value in row.items()
                                                   if name not in ("status",)))
    print(f"figures = {len(rows)}")
    print(f"failed_or_missed = {len(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
