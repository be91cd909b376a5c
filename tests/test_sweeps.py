# Sweep collector tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import model_cases  # noqa: E402
from boreal import jtol, lanecheck, modelbench, sweeps  # noqa: E402

NETLIST = "Not a sign-off. Schematic of clkbuf, c2mos, rx_bias, strongarm; runs in build/x/spec"
PI_LOG = "\n".join([
    "pi tt temp=-40.0 vdd=1.8: monotonic=1, inl_deg=1.772, step_max_ps=35.926",
    "row pi_inl, met on the schematic: 1.772 deg (at most 20) at tt temp=-40.0 vdd=1.8",
    "pi tt temp=125.0 vdd=1.8: monotonic=1, inl_deg=25.5, step_max_ps=35.926",
    NETLIST,
])
CTLE_LOG = "\n".join([
    "ctle_ac tt temp=-40.0 vdd=1.8: peaking_db=6.48, pair_peaking_db=13.014",
    "ctle_ac tt temp=125.0 vdd=1.8: peaking_db=5.66, pair_peaking_db=nan",
    "Not a sign-off. Schematic of rx_bias, rx_term, ctle_stage, strongarm; runs in build/x/spec",
])
SAMPLER_LOG = "\n".join([
    "sampler_timing tt temp=-40.0 vdd=1.8 vsmall=0.005: the measure tq found nothing, and other figures rest "
    "on it; see build/x/run.log",
    "sampler_timing tt temp=125.0 vdd=1.8 vsmall=0.005: tclk=1.42e-09..1.43e-09, vsmall_mv=5, decision_ps=296.33",
    "Not a sign-off. Schematic of strongarm, sr_latch, demux4; runs in build/x/spec",
])


def grid_logs():
    return {"ctle_ac": CTLE_LOG, "sampler_timing": SAMPLER_LOG, "pi": PI_LOG}


def test_run_lines_give_figures_or_the_reason():
    runs = sweeps.parse_runs(SAMPLER_LOG + "\n" + PI_LOG, ["sampler_timing", "pi"])
    assert len(runs) == 4
    failed, passed = runs[0], runs[1]
    assert failed["figures"] is None and failed["reason"].startswith("the measure tq found nothing")
    assert failed["conditions"] == {"temp": -40.0, "vdd": 1.8, "vsmall": 0.005}
    assert passed["figures"]["decision_ps"] == pytest.approx(296.33)
    assert passed["figures"]["tclk"] == "1.42e-09..1.43e-09"
    assert runs[2]["figures"]["inl_deg"] == pytest.approx(1.772)


def test_garbled_run_line_fails():
    with pytest.raises(ValueError):
        sweeps.parse_runs("pi tt temp=0.0 vdd=1.8 monotonic=1", ["pi"])
    with pytest.raises(ValueError):
        sweeps.parse_runs("pi tt temp=cold: inl_deg=1", ["pi"])


def test_limit_is_judged_on_both_sides():
    run = {"figures": {"x": 20.0, "y": 20.5}, "reason": None}
    assert sweeps.judge(run, "x", ("max", 20.0), "")[1] == "met"
    assert sweeps.judge(run, "y", ("max", 20.0), "")[1] == "missed"
    assert sweeps.judge(run, "y", ("min", 20.0), "")[1] == "met"
    assert sweeps.judge(run, "x", ("min", 20.5), "")[1] == "missed"
    assert sweeps.judge(None, "x", None, "no run") == (None, "failed", "no run")


def test_grid_keeps_every_condition_and_each_failure():
    rows = sweeps.grid_rows(grid_logs(), ["tt", "ss_hot"], [1.8], [-40, 125])
    assert len(rows) == 3 * 2 * 2
    found = {(row["bench"], row["base_corner"], row["temp_c"]): row for row in rows}

    assert found[("ctle_ac", "tt", -40)]["value"] == pytest.approx(13.014)
    assert found[("ctle_ac", "tt", 125)]["status"] == "failed"
    assert "nan" in found[("ctle_ac", "tt", 125)]["reason"]
    assert found[("sampler_timing", "tt", -40)]["reason"].startswith("the measure tq found nothing")
    assert found[("sampler_timing", "tt", 125)]["value"] == pytest.approx(296.33)
    assert found[("pi", "tt", -40)]["status"] == "met"
    assert found[("pi", "tt", 125)]["status"] == "missed"
    for bench in ("ctle_ac", "sampler_timing", "pi"):
        missing = found[(bench, "ss_hot", -40)]
        assert missing["status"] == "failed" and missing["reason"].startswith("no run reported")
        assert missing["process"] == "ss"


def test_sampler_run_without_the_small_input_fails():
    log = SAMPLER_LOG.replace("vsmall_mv=5", "vsmall_mv=20")
    rows = sweeps.grid_rows(dict(grid_logs(), sampler_timing=log), ["tt"], [1.8], [125])
    sampler = [row for row in rows if row["bench"] == "sampler_timing"][0]
    assert sampler["status"] == "failed" and sampler["value"] is None


def test_grid_writes_its_files_and_fails_the_target(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    for bench, text in grid_logs().items():
        (run / f"{bench}.log").write_text(text)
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


def test_interpolator_must_be_extracted():
    with pytest.raises(ValueError):
        sweeps.source_cells(NETLIST.replace("c2mos", "c2mos, pi"), True)
    with pytest.raises(ValueError):
        sweeps.source_cells("pi tt: inl_deg=1", True)
    assert sweeps.source_cells(NETLIST, True) == "c2mos, clkbuf, rx_bias, strongarm"


def test_times_add_up_and_garbled_times_fail(tmp_path):
    path = tmp_path / "time.txt"
    path.write_text("a 10 4 1\nb 5 2 0.5\n")
    assert sweeps.read_times(path) == pytest.approx((15.0, 7.5))
    path.write_text("a 10 4\n")
    with pytest.raises(ValueError):
        sweeps.read_times(path)
    with pytest.raises(ValueError):
        sweeps.read_times(tmp_path / "none.txt")


def model_line(corner, one_mhz, low):
    return (f"model {corner}: jtol_uipp=1.625, noise_slicer_mv=0.94, rj_clock_ps=0.47, sampler_offset_mv=30, "
            f"jtol_uipp_100000hz={low}, jtol_uipp_1000000hz={one_mhz}")


def test_jtol_marks_the_search_top_and_the_limit():
    text = "\n".join([model_line("tt", 1.625, 3.96875), model_line("ss_hot", 1.5, 2.5), NETLIST])
    rows = sweeps.jtol_rows(text, ["tt", "ss_hot", "ff_cold"], [100_000, 1_000_000])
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
    line = ("lane tt: bit_errors=0, bits_checked=1000, edge_errors=1, edge_bits_checked=500, eye_height_mv=466.9, "
            "eye_width_ps=456, bits_sent=1016, lane_cpu_s=1100, cpu_s_per_bit=1.08, total_cpu_s=1400")
    rows = {row["figure"]: row for row in sweeps.lane_rows(line, "tt", 1016)}
    assert rows["bits_sent"]["status"] == "recorded" and rows["bit_errors"]["status"] == "met"
    assert rows["edge_errors"]["status"] == "missed"
    rows = {row["figure"]: row for row in sweeps.lane_rows(line.replace("1016", "272"), "tt", 1016)}
    assert rows["bits_sent"]["status"] == "failed"
    rows = {row["figure"]: row for row in sweeps.lane_rows("lane tt: the lane timed out", "tt", 1016)}
    assert all(row["status"] == "failed" for row in rows.values())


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


def test_tolerance_at_1_mhz_is_the_bench_figure():
    params = model_cases.params(capture=1.5e-9, control=1.0e-9, sigma_t=0.5e-12)
    _, _, found = modelbench.analyse(params, report_line=lambda line: None)
    figure = jtol.tolerance(params, found["lock_delay"], found["delays"], found["ber"])
    curve = modelbench.tolerance_curve(params, found, [1_000_000, 20_000_000], report_line=print)
    print(f"1 MHz {figure} UIpp, curve {curve}")
    assert curve["jtol_uipp_1000000hz"] == figure
    assert curve["jtol_uipp_20000000hz"] < figure


def test_window_holds_as_many_periods_below_1_mhz(monkeypatch):
    windows = []

    def track(params, lock_delay, amplitude, sj_hz, window_words):
        windows.append((sj_hz, window_words))
        return [0.0], None
    monkeypatch.setattr(jtol, "track", track)
    for hz in (100_000, 1_000_000, 20_000_000):
        jtol.tolerance_at({}, 0.0, [-1.0, 1.0], [0.0, 0.0], hz)
    assert set(windows) == {(100_000, 2560), (1_000_000, 256), (20_000_000, 256)}
