# Sweep collector tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import model_cases  # noqa: E402
from boreal import jtol, lanecheck, modelbench, sweeps  # noqa: E402

PI_LOG = "\n".join([
    "pi tt temp=-40.0 vdd=1.8: monotonic=1, inl_deg=1.772, step_max_ps=35.926",
    "row pi_inl, met on the schematic: 1.772 deg (at most 20) at tt temp=-40.0 vdd=1.8",
    "pi tt temp=125.0 vdd=1.8: monotonic=1, inl_deg=25.5, step_max_ps=35.926",
    "Not a sign-off. Schematic of clkbuf, c2mos, rx_bias, strongarm; runs in build/x/spec",
])
CTLE_LOG = "\n".join([
    "ctle_ac tt temp=-40.0 vdd=1.8: peaking_db=6.48, pair_peaking_db=13.014",
    "ctle_ac tt temp=125.0 vdd=1.8: peaking_db=5.66, pair_peaking_db=nan",
])
SAMPLER_LOG = "\n".join([
    "sampler_timing tt temp=-40.0 vdd=1.8 vsmall=0.005: the measure tq found nothing, and other figures rest "
    "on it; see build/x/run.log",
    "sampler_timing tt temp=125.0 vdd=1.8 vsmall=0.005: tclk=1.42e-09..1.43e-09, vsmall_mv=5, decision_ps=296.33",
])
RUN_LOGS = {
    ("pi", "tt_temp_-40.0_vdd_1.8"): "# code 0: 702.38 ps\nmonotonic = 1\ninl_deg = 1.772\n",
    ("pi", "tt_temp_125.0_vdd_1.8"): "monotonic = 1\ninl_deg = 25.5\n",
    ("ctle_ac", "tt_temp_-40.0_vdd_1.8"): "dc_gain_db          =  3.6e-01\npair_peaking_db = 1.3014e+01\n",
    ("ctle_ac", "tt_temp_125.0_vdd_1.8"): "pair_peaking_db = nan\n",
    ("sampler_timing", "tt_temp_125.0_vdd_1.8_vsmall_0.005"):
        "tclk = 1.42e-09\ntclk = 1.43e-09\nvsmall_mv = 5\ndecision_ps = 296.331\n",
}
EXTRACTED_PI = "* The cells of bench pi\n* pi, extracted by Magic\n.subckt pi a b\n.ends\n"
SCHEMATICS = "* The cells of bench ctle_ac\n.subckt ctle_stage a b\n.ends\n"


def write_runs(folder, logs=None):
    """Printouts and run folders of a grid sweep as signoff sim leaves them."""
    folder.mkdir(parents=True, exist_ok=True)
    for bench, text in {"pi": PI_LOG, "ctle_ac": CTLE_LOG, "sampler_timing": SAMPLER_LOG}.items():
        (folder / f"{bench}.log").write_text(text)
    for (bench, name), text in (logs or RUN_LOGS).items():
        run = folder / bench / "spec" / bench / name
        run.mkdir(parents=True, exist_ok=True)
        (run / ("command.log" if bench == "pi" else "run.log")).write_text(text)
        (run / "cells.spice").write_text(EXTRACTED_PI if bench == "pi" else SCHEMATICS)
    return folder


def loaded(folder):
    printouts = {bench: (folder / f"{bench}.log").read_text() for bench in ("ctle_ac", "sampler_timing", "pi")}
    runs = {bench: sweeps.load_runs(text, bench, folder / bench / "spec", ["pi"] if bench == "pi" else [])
            for bench, text in printouts.items()}
    return runs, printouts


def test_run_lines_give_the_folder_or_the_reason():
    runs = sweeps.parse_runs(SAMPLER_LOG + "\n" + PI_LOG, ["sampler_timing", "pi"])
    assert len(runs) == 4
    failed, passed = runs[0], runs[1]
    assert failed["reason"].startswith("the measure tq found nothing")
    assert failed["conditions"] == {"temp": -40.0, "vdd": 1.8, "vsmall": 0.005}
    assert passed["reason"] is None and passed["folder"] == "tt_temp_125.0_vdd_1.8_vsmall_0.005"
    shortened = sweeps.parse_runs("model tt: jtol_uipp=1.625, budget_isi_ps=46.09 and 29 more", ["model"])
    assert shortened[0]["reason"] is None and shortened[0]["folder"] == "tt"


def test_garbled_run_line_fails():
    with pytest.raises(ValueError):
        sweeps.parse_runs("pi tt temp=0.0 vdd=1.8 monotonic=1", ["pi"])
    with pytest.raises(ValueError):
        sweeps.parse_runs("pi tt temp=cold: inl_deg=1", ["pi"])


def test_log_figures_once_and_as_numbers():
    figures = sweeps.read_figures("# note = 3\na = 1.5\nb          =  2e-3\nc = 1\nc = 2\nd = nan\nSJ 1 UIpp\n")
    assert figures == {"a": 1.5, "b": 0.002, "c": "printed 2 times", "d": "nan"}


def test_limit_is_judged_on_both_sides():
    run = {"figures": {"x": 20.0, "y": 20.5}, "reason": None}
    assert sweeps.judge(run, "x", ("max", 20.0), "")[1] == "met"
    assert sweeps.judge(run, "y", ("max", 20.0), "")[1] == "missed"
    assert sweeps.judge(run, "y", ("min", 20.0), "")[1] == "met"
    assert sweeps.judge(run, "x", ("min", 20.5), "")[1] == "missed"
    assert sweeps.judge(None, "x", None, "no run") == (None, "failed", "no run")


def test_grid_keeps_every_condition_and_each_failure(tmp_path):
    runs, printouts = loaded(write_runs(tmp_path))
    rows = sweeps.grid_rows(runs, printouts, ["tt", "ss_hot"], [1.8], [-40, 125])
    assert len(rows) == 3 * 2 * 2
    found = {(row["bench"], row["base_corner"], row["temp_c"]): row for row in rows}

    assert found[("ctle_ac", "tt", -40)]["value"] == pytest.approx(13.014)
    assert found[("ctle_ac", "tt", 125)]["status"] == "failed"
    assert "nan" in found[("ctle_ac", "tt", 125)]["reason"]
    assert found[("sampler_timing", "tt", -40)]["reason"].startswith("the measure tq found nothing")
    assert found[("sampler_timing", "tt", 125)]["value"] == pytest.approx(296.331)
    assert found[("pi", "tt", -40)]["status"] == "met"
    assert found[("pi", "tt", 125)]["status"] == "missed"
    for bench in ("ctle_ac", "sampler_timing", "pi"):
        missing = found[(bench, "ss_hot", -40)]
        assert missing["status"] == "failed" and missing["reason"].startswith("no run reported")
        assert missing["process"] == "ss"


def test_run_without_its_log_or_with_the_schematic_interpolator_fails(tmp_path):
    logs = dict(RUN_LOGS)
    del logs[("pi", "tt_temp_125.0_vdd_1.8")]
    folder = write_runs(tmp_path, logs)
    (folder / "pi" / "spec" / "pi" / "tt_temp_-40.0_vdd_1.8" / "cells.spice").write_text(SCHEMATICS)
    runs, printouts = loaded(folder)
    rows = [row for row in sweeps.grid_rows(runs, printouts, ["tt"], [1.8], [-40, 125]) if row["bench"] == "pi"]
    assert [row["status"] for row in rows] == ["failed", "failed"]
    assert "where ['pi'] were wanted" in rows[0]["reason"]
    assert rows[1]["reason"].startswith("no single log")


def test_sampler_run_without_the_small_input_fails(tmp_path):
    key = ("sampler_timing", "tt_temp_125.0_vdd_1.8_vsmall_0.005")
    logs = dict(RUN_LOGS)
    logs[key] = RUN_LOGS[key].replace("vsmall_mv = 5", "vsmall_mv = 20")
    runs, printouts = loaded(write_runs(tmp_path, logs))
    rows = sweeps.grid_rows(runs, printouts, ["tt"], [1.8], [125])
    sampler = [row for row in rows if row["bench"] == "sampler_timing"][0]
    assert sampler["status"] == "failed" and sampler["value"] is None


def test_grid_writes_its_files_and_fails_the_target(tmp_path):
    run = write_runs(tmp_path / "run")
    (run / "revision").write_text("abc1234\n")
    (run / "time.txt").write_text("ctle_ac 2.0 3.0 0.5\nCommand exited with non-zero status 1\n"
                                  "sampler_timing 10 20 1\npi 100 250 5\n")
    code = sweeps.main(["grid", str(run), str(tmp_path / "out"), "--corners", "tt", "--vdd", "1.8",
                        "--temp=-40,125"])
    assert code == 1
    table = (tmp_path / "out" / "grid.md").read_text()
    assert "commit abc1234" in table and "extracted" in table
    assert "**25.5, missed**" in table and "failed (the measure tq found nothing" in table
    assert "280 CPU seconds and 112 seconds of wall time" in table
    body = (tmp_path / "out" / "grid.csv").read_text()
    assert body.startswith("# Made by make grid at commit abc1234")
    assert len([line for line in body.splitlines() if not line.startswith("#")]) == 1 + 6


def test_missing_printout_or_revision_fails(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "revision").write_text("abc1234\n")
    (run / "pi.log").write_text(PI_LOG)
    assert sweeps.main(["grid", str(run), str(tmp_path / "out"), "--corners", "tt", "--vdd", "1.8",
                        "--temp=27"]) == 2
    with pytest.raises(ValueError):
        sweeps.made_line("grid", "  \n")


def test_times_add_up_and_garbled_times_fail(tmp_path):
    path = tmp_path / "time.txt"
    path.write_text("a 10 4 1\nb 5 2 0.5\n")
    assert sweeps.read_times(path) == pytest.approx((15.0, 7.5))
    path.write_text("a 10 4\n")
    with pytest.raises(ValueError):
        sweeps.read_times(path)
    with pytest.raises(ValueError):
        sweeps.read_times(tmp_path / "none.txt")


def model_run(corner, one_mhz, low):
    figures = {"jtol_uipp": 1.625, "noise_slicer_mv": 0.94, "rj_clock_ps": 0.47, "sampler_offset_mv": 30,
               "jtol_uipp_100000hz": low, "jtol_uipp_1000000hz": one_mhz}
    return {"bench": "model", "corner": corner, "conditions": {}, "figures": figures, "reason": None}


def test_jtol_marks_the_search_top_and_the_limit():
    runs = [model_run("tt", 1.625, jtol.SEARCH_HIGH_UIPP), model_run("ss_hot", 1.5, 2.5)]
    rows = sweeps.jtol_rows(runs, "model ss_hot: x=1", ["tt", "ss_hot", "ff_cold"], [100_000, 1_000_000])
    assert len(rows) == 6
    found = {(row["corner"], row["sj_hz"]): row for row in rows}
    assert found[("tt", 100_000)]["at_search_top"] == 1
    assert found[("tt", 100_000)]["status"] == "recorded"
    assert found[("ss_hot", 100_000)]["at_search_top"] == 0
    assert found[("tt", 1_000_000)]["status"] == "met" and found[("tt", 1_000_000)]["limit"] == "at least 1"
    assert found[("ss_hot", 1_000_000)]["status"] == "failed"
    assert found[("ff_cold", 1_000_000)]["status"] == "failed"
    assert found[("tt", 1_000_000)]["noise_slicer_mv"] == pytest.approx(0.94)


def test_lane_checks_the_bits_asked_for():
    figures = {"bit_errors": 0, "bits_checked": 1000, "edge_errors": 1, "edge_bits_checked": 500,
               "eye_height_mv": 466.9, "eye_width_ps": 456, "bits_sent": 1016, "lane_cpu_s": 1100,
               "cpu_s_per_bit": 1.08, "total_cpu_s": 1400}
    run = {"bench": "lane", "corner": "tt", "conditions": {}, "figures": figures, "reason": None}
    rows = {row["figure"]: row for row in sweeps.lane_rows([run], "", "tt", 1016)}
    assert rows["bits_sent"]["status"] == "recorded" and rows["bit_errors"]["status"] == "met"
    assert rows["edge_errors"]["status"] == "missed"
    rows = {row["figure"]: row for row in sweeps.lane_rows([run], "", "tt", 2000)}
    assert rows["bits_sent"]["status"] == "failed"
    failed = dict(run, figures=None, reason="the lane timed out")
    rows = {row["figure"]: row for row in sweeps.lane_rows([failed], "", "tt", 1016)}
    assert all(row["status"] == "failed" and row["reason"] == "the lane timed out" for row in rows.values())


def test_lane_bits_from_the_environment():
    assert lanecheck.bits_sent({}) == 272
    assert lanecheck.bits_sent({"LANE_BITS": "1016"}) == 1016
    for garbled in ("abc", "100", "-5", "1e3"):
        with pytest.raises(ValueError):
            lanecheck.bits_sent({"LANE_BITS": garbled})


def test_sweep_frequencies_from_the_environment():
    assert jtol.sweep_frequencies({}) == []
    assert jtol.sweep_frequencies({"JTOL_SWEEP_HZ": "1e5,2000000"}) == [100_000, 2_000_000]
    for garbled in ("fast", "1e5,,2e5", "0", "1.5", "nan"):
        with pytest.raises(ValueError):
            jtol.sweep_frequencies({"JTOL_SWEEP_HZ": garbled})


def test_tolerance_at_1_mhz_is_the_bench_figure(monkeypatch):
    model_cases.quick_jtol(monkeypatch)
    params = model_cases.params(capture=1.5e-9, control=1.0e-9, sigma_t=0.5e-12)
    figures, _, found = modelbench.analyse(params, report_line=lambda line: None)
    figure = jtol.tolerance(params, found["lock_delay"], found["delays"], found["ber_log10"]).worst
    curve = modelbench.tolerance_curve(params, found, [1_000_000, 20_000_000], report_line=print)
    print(f"1 MHz {figure} UIpp, curve {curve}")
    assert curve["jtol_uipp_1000000hz"] == figure == figures["jtol_uipp"]
    assert curve["jtol_uipp_20000000hz"] < figure


def test_window_holds_as_many_periods_below_1_mhz(monkeypatch):
    windows = []

    def track(params, lock_delay, amplitude, sj_hz, seed, window_words, edge_offset_v, watch):
        windows.append((sj_hz, window_words))
        return np.zeros(16 * window_words), None
    monkeypatch.setattr(jtol, "track", track)
    params = model_cases.params()
    for hz in (100_000, 1_000_000, 20_000_000):
        jtol.tolerance_at(params, 0.0, [-1.0, 1.0], [-20.0, -20.0], hz)
    assert set(windows) == {(100_000, 10_000), (1_000_000, 1000), (20_000_000, 1000)}


# pi_step at every boundary

PI_STEP_FIGURES = {"min_pulse_ps": 408.9, "divider_slips": 0, "min_pulse_b0_ps": 408.9, "min_pulse_b8_ps": 428.1,
                   "min_pulse_b16_ps": 425.7, "min_pulse_b24_ps": 416.5, "boundaries_crossed": 4,
                   "rounds_per_pattern": 16, "instants_per_boundary": 16, "cpu_s": 230.0}


def pi_step_run(corner, **changes):
    figures = {**PI_STEP_FIGURES, **changes}
    return {"bench": "pi_step", "corner": corner, "conditions": {}, "figures": figures, "reason": None}


def test_pi_step_rows_judge_the_limits_and_the_rounds():
    runs = [pi_step_run("tt", min_pulse_ps=399.9), pi_step_run("ss_cold", divider_slips=1, rounds_per_pattern=8)]
    rows = {(row["corner"], row["figure"]): row for row in sweeps.pi_step_rows(runs, "", ["tt", "ss_cold"], 16)}
    assert rows[("tt", "min_pulse_ps")]["status"] == "missed"
    assert rows[("ss_cold", "min_pulse_ps")]["status"] == "met"
    assert rows[("tt", "divider_slips")]["status"] == "met"
    assert rows[("ss_cold", "divider_slips")]["status"] == "missed"
    assert rows[("tt", "rounds_per_pattern")]["status"] == "recorded"
    assert rows[("ss_cold", "rounds_per_pattern")]["status"] == "failed"
    assert rows[("tt", "min_pulse_b24_ps")]["value"] == pytest.approx(416.5)


def test_pi_step_rows_fail_a_missing_boundary_or_run():
    figures = dict(PI_STEP_FIGURES)
    del figures["min_pulse_b16_ps"]
    runs = [{"bench": "pi_step", "corner": "tt", "conditions": {}, "figures": figures, "reason": None},
            pi_step_run("ss_hot", boundaries_crossed=2)]
    rows = {(row["corner"], row["figure"]): row
            for row in sweeps.pi_step_rows(runs, "pi_step ss_cold: timed out", ["tt", "ss_hot", "ss_cold"], 16)}
    assert rows[("tt", "min_pulse_b16_ps")]["status"] == "failed"
    assert rows[("ss_hot", "boundaries_crossed")]["status"] == "missed"
    assert all(row["status"] == "failed" for (corner, _), row in rows.items() if corner == "ss_cold")


def write_pi_step(folder, label, corners, figures):
    """A pi_step printout and its run folders as signoff sim leaves them."""
    lines = []
    for corner in corners:
        lines.append(f"pi_step {corner}: min_pulse_ps={figures['min_pulse_ps']}, divider_slips=0 and 12 more")
        run = folder / label / "spec" / "pi_step" / corner
        run.mkdir(parents=True, exist_ok=True)
        (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
        (run / "cells.spice").write_text(EXTRACTED_PI)
    (folder / f"{label}.log").write_text("\n".join(lines) + "\n")


def test_pi_step_full_writes_its_files(tmp_path):
    run = tmp_path / "run"
    write_pi_step(run, "pi_step", ["tt", "ss_cold"], PI_STEP_FIGURES)
    (run / "revision").write_text("abc1234\n")
    (run / "jobs").write_text("2\n")
    (run / "time.txt").write_text("pi_step 250 480 4\n")
    code = sweeps.main(["pi-step-full", str(run), str(tmp_path / "out"), "--corners", "tt,ss_cold",
                        "--rounds", "16"])
    assert code == 0
    table = (tmp_path / "out" / "pi_step_full.md").read_text()
    print(table)
    assert "commit abc1234" in table and "| Narrowest pulse at boundary 16, ps | 425.7 | 425.7 |" in table
    assert "484 CPU seconds and 250 seconds of wall time, at most 2 simulations" in table
    assert sweeps.main(["pi-step-full", str(run), str(tmp_path / "out"), "--corners", "tt,ss_cold",
                        "--rounds", "8"]) == 1


def test_pi_step_rc_puts_both_extractions_side_by_side(tmp_path):
    run = tmp_path / "run"
    write_pi_step(run, "c", ["ss_cold"], {**PI_STEP_FIGURES, "rounds_per_pattern": 8})
    write_pi_step(run, "rc", ["ss_cold"], {**PI_STEP_FIGURES, "rounds_per_pattern": 8, "min_pulse_ps": 390.2})
    (run / "revision").write_text("abc1234\n")
    (run / "jobs").write_text("1\n")
    (run / "time.txt").write_text("c 120 118 2\nrc 900 880 10\n")
    code = sweeps.main(["pi-step-rc", str(run), str(tmp_path / "out"), "--corners", "ss_cold", "--rounds", "8"])
    table = (tmp_path / "out" / "pi_step_rc.md").read_text()
    print(table)
    assert code == 1
    assert "| capacitance only ss_cold | with wire resistance ss_cold |" in table
    assert "| Narrowest clock pulse, ps (at least 400) | 408.9 | **390.2, missed** |" in table
    (run / "rc.log").unlink()
    assert sweeps.main(["pi-step-rc", str(run), str(tmp_path / "out"), "--corners", "ss_cold",
                        "--rounds", "8"]) == 2


# Interpolator mismatch

def pi_sample(folder, seed, log, mismatch=True, cells=EXTRACTED_PI, header_seed=None):
    run = folder / "pi_cell" / "spec" / "pi_cell" / f"ss_hot_sample_{seed}"
    run.mkdir(parents=True, exist_ok=True)
    switch = 1 if mismatch else 0
    (run / "header.spice").write_text(f"* ss_hot\n.param MC_MM_SWITCH={switch}\n"
                                      f".option seed={header_seed or seed} reltol=1e-3\n")
    (run / "cells.spice").write_text(cells)
    (run / "command.log").write_text(log)


def pi_log(step, inl, monotonic=1):
    return f"# code  0:  464.70 ps\nmonotonic = {monotonic}\ninl_deg = {inl}\nstep_max_ps = {step}\nstep_min_ps = 19.5\n"


def pi_mismatch_folder(tmp_path):
    folder = tmp_path / "run"
    pi_sample(folder, 1, pi_log(47.8, 7.2))
    pi_sample(folder, 2, pi_log(50.4, 9.1))
    pi_sample(folder, 3, pi_log(48.0, 8.0, monotonic=0))
    pi_sample(folder, 4, "pi_cell bench failed: the sweep stopped at 12.3 ns\n")
    pi_sample(folder, 5, pi_log(47.0, 6.0), mismatch=False)
    pi_sample(folder, 6, pi_log(47.0, 6.0), header_seed=9)
    pi_sample(folder, 7, pi_log(47.0, 6.0), cells=SCHEMATICS)
    pi_sample(folder, 8, pi_log(46.5, 25.0))
    (folder / "revision").write_text("abc1234\n")
    (folder / "jobs").write_text("2\n")
    (folder / "time.txt").write_text("pi_cell 420.5 830.1 9.2\n")
    return folder


def test_pi_mismatch_judges_every_seed(tmp_path):
    folder = pi_mismatch_folder(tmp_path)
    rows = {row["seed"]: row for row in sweeps.pi_mismatch_rows(folder / "pi_cell" / "spec", "ss_hot", 9)}
    assert rows[1]["status"] == "met" and rows[1]["step_max_ps"] == pytest.approx(47.8)
    assert rows[2]["status"] == "missed" and "step_max_ps above 50" in rows[2]["reason"]
    assert rows[3]["status"] == "missed" and "monotonic below 1" in rows[3]["reason"]
    assert rows[4]["status"] == "failed" and "sweep stopped" in rows[4]["reason"]
    assert rows[5]["status"] == "failed" and "mismatch" in rows[5]["reason"]
    assert rows[6]["status"] == "failed" and "seed 9" in rows[6]["reason"]
    assert rows[7]["status"] == "failed" and "extracted" in rows[7]["reason"]
    assert rows[8]["status"] == "missed" and "inl_deg above 20" in rows[8]["reason"]
    assert rows[9]["status"] == "failed" and "no command.log" in rows[9]["reason"]


def test_pi_mismatch_writes_record_and_fails_the_target(tmp_path):
    folder = pi_mismatch_folder(tmp_path)
    out = tmp_path / "out"
    code = sweeps.main(["pi-mismatch", str(folder), str(out), "--corners", "ss_hot", "--samples", "9"])
    assert code == 1
    text = (out / "pi_mismatch.rst").read_text()
    assert text.startswith(".. Written by python3 -m boreal.sweeps pi-mismatch")
    assert "commit abc1234" in text
    assert "46.5 ps (seed 8) to 50.4 ps (seed 2)" in text
    assert "6 (seed 5)" not in text
    assert "- seed 4: failed" in text and "- seed 2: missed" in text
    assert "5 of 9 seeds failed to give a value and 3 missed a limit" in text
    assert "at most 2 simulations at once" in text
    body = (out / "pi_mismatch.csv").read_text().splitlines()
    assert body[0].startswith("# Made by make pi-mismatch at commit abc1234")
    assert body[2].startswith("corner,seed,step_max_ps,inl_deg,monotonic,step_min_ps,status,reason")
    assert len(body) == 3 + 9


def test_pi_mismatch_all_met_passes(tmp_path):
    folder = tmp_path / "run"
    for seed, (step, inl) in enumerate([(47.8, 7.2), (48.2, 8.7)], start=1):
        pi_sample(folder, seed, pi_log(step, inl))
    (folder / "revision").write_text("abc1234\n")
    (folder / "time.txt").write_text("pi_cell 60 55 1\n")
    out = tmp_path / "out"
    assert sweeps.main(["pi-mismatch", str(folder), str(out), "--corners", "ss_hot", "--samples", "2"]) == 0
    assert "47.8 ps (seed 1) to 48.2 ps (seed 2)" in (out / "pi_mismatch.rst").read_text()


def test_pi_mismatch_needs_samples(tmp_path):
    with pytest.raises(SystemExit):
        sweeps.arguments(["pi-mismatch", "a", "b", "--corners", "ss_hot"])
