"""Tests of the crossed-corner table."""

import csv
import math
import shutil
from pathlib import Path

import pytest

from boreal import crossed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossed"
CONFIG = ROOT / "signoff" / "crossed" / "crossed.toml"


@pytest.fixture
def limits(monkeypatch):
    monkeypatch.chdir(ROOT)
    return crossed.read_limits(crossed.LIMIT_FILES)


@pytest.fixture
def corners():
    return crossed.read_corners(CONFIG)


def test_corners_are_read_in_order_with_their_settings(corners):
    print("checking the crossed corners")
    assert [corner["name"] for corner in corners] == [
        "ss_cold_hv", "ff_hot_lv", "ss_rclow_hot", "ss_rclow_cold", "ff_rchigh_cold", "ff_rchigh_hot"]
    assert corners[0] == {"name": "ss_cold_hv", "process": "ss", "vdd": 1.89, "temp": -40.0, "rc": "high"}
    assert corners[1] == {"name": "ff_hot_lv", "process": "ff", "vdd": 1.71, "temp": 125.0, "rc": "low"}


def test_limits_come_from_the_locked_files(limits):
    print("checking the limits read from the lock")
    assert limits["term.pad_cap_ff"][0]["min"] == 200 and limits["term.pad_cap_ff"][0]["max"] is None
    assert (limits["term.r_ohm"][0]["min"], limits["term.r_ohm"][0]["max"]) == (45, 55)
    assert limits["term.r_ohm"][0]["stretch"]
    assert limits["pi_cell.step_max_ps"][0]["max"] == 50
    assert "sampler_offset.offset_mv" not in limits


@pytest.mark.parametrize("value, status, margin", [
    (50.0, "pass", 5.0), (56.5, "stretch miss", -1.5), (43.0, "stretch miss", -2.0), (55.0, "pass", 0.0)])
def test_a_two_sided_limit_takes_the_nearer_side(limits, value, status, margin):
    print(f"judging r_ohm = {value}")
    row, low, high, found, distance = crossed.judge("term.r_ohm", (value, value), "ss_cold_hv", limits)
    assert (row, low, high, found) == ("termination", 45, 55, status)
    assert distance == pytest.approx(margin)


@pytest.mark.parametrize("figure, value, status, margin", [
    ("pi.step_max_ps", 51.25, "miss", -1.25), ("pi.step_max_ps", 48.75, "pass", 1.25),
    ("term.pad_cap_ff", 199.0, "miss", -1.0), ("term.pad_cap_ff", 201.0, "pass", 1.0),
    ("pi.monotonic", 0.0, "miss", -1.0), ("ctle_ac.peaking_db", 8.0, "no limit", None),
    ("pi.inl_deg", math.nan, "failed", None), ("ctle_ac.peaking_db", math.nan, "failed", None)])
def test_each_side_of_a_one_sided_limit(limits, figure, value, status, margin):
    print(f"judging {figure} = {value}")
    found, distance = crossed.judge(figure, (value, value), "ff_hot_lv", limits)[3:]
    assert found == status
    assert distance == (None if margin is None else pytest.approx(margin))


def test_a_row_held_at_named_corners_only_is_left_out_elsewhere():
    print("checking a row held at tt alone")
    limits = {"lane.energy_pj_per_bit": [{"name": "energy", "min": None, "max": 28, "stretch": False,
                                           "corners": ["tt"]}]}
    assert crossed.judge("lane.energy_pj_per_bit", (30.0, 30.0), "tt", limits)[3] == "miss"
    assert crossed.judge("lane.energy_pj_per_bit", (30.0, 30.0), "ff_hot_lv", limits)[3] == "no limit"


@pytest.mark.parametrize("values", [(40.0, 52.5), (52.5, 40.0)])
def test_a_range_is_judged_at_its_worse_end(limits, values):
    print(f"judging a range {values}")
    assert crossed.judge("pi.step_max_ps", values, "ss_cold_hv", limits)[3:] == ("miss", pytest.approx(-2.5))


@pytest.mark.parametrize("values", [(44.0, 56.0), (56.0, 44.0)])
def test_a_range_past_both_limits_takes_the_farther(limits, values):
    print(f"judging a range {values}")
    assert crossed.judge("term.r_ohm", values, "ss_cold_hv", limits)[3:] == ("stretch miss", pytest.approx(-1.0))


@pytest.mark.parametrize("text, ends", [
    ("1.5", (1.5, 1.5)), ("-3.1e-07..1.89", (-3.1e-07, 1.89)), ("2..-1", (2.0, -1.0))])
def test_printed_values_and_ranges(text, ends):
    print(f"reading {text}")
    assert crossed.parse_value(text) == ends


def test_none_reads_as_not_a_number():
    print("reading none")
    assert all(math.isnan(value) for value in crossed.parse_value("none"))
    assert math.isnan(crossed.parse_value("none..3")[0])


def test_bench_output_known_answer():
    print("parsing a bench's output")
    runs, note = crossed.parse_bench((CASES / "term.txt").read_text(), "term")
    assert runs["ss_cold_hv"] == {"r_ohm": (50.0, 50.0), "pad_cap_ff": (231.41, 231.41)}
    assert runs["ss_rclow_hot"].startswith("ngspice: exit code 1")
    assert math.isnan(runs["ss_rclow_cold"]["r_ohm"][0])
    assert note.startswith("Not a sign-off. Schematic of rx_term")
    assert "ff_rchigh_hot" not in runs


@pytest.mark.parametrize("text, message", [
    ("term ss_cold_hv: r_ohm=50\nterm ss_cold_hv: r_ohm=51\n", "printed twice"),
    ("term ss_cold_hv: r_ohm=50\nsomething else\n", "not a run of this bench"),
    ("pi ss_cold_hv: monotonic=1\n", "not a run of this bench"),
    ("term ss_cold_hv: r_ohm=5o\n", "line 1: figure .5o. is neither"),
    ("term ss_cold_hv: r_ohm=1e999\n", "infinite"),
    ("term ss_cold_hv: r_ohm=inf\n", "neither a number"),
    ("term ss_cold_hv: r_ohm=1..2..3\n", "neither a number nor a range"),
    ("term ss_cold_hv: r_ohm=1...2\n", "neither a number nor a range")])
def test_garbled_output_fails(text, message):
    print(f"parsing garbled output: {text!r}")
    with pytest.raises(ValueError, match=message):
        crossed.parse_bench(text, "term")


def test_time_record_reads_its_last_line():
    print("reading a time record")
    assert crossed.parse_time((CASES / "term.time").read_text()) == (pytest.approx(4.82), 2.87)
    for text in ("", "4.23 0.59\n", "user 0.5 2\n"):
        with pytest.raises(ValueError):
            crossed.parse_time(text)


def test_failed_and_absent_runs_are_kept(corners, limits):
    print("reducing runs with failures")
    runs, note = crossed.parse_bench((CASES / "term.txt").read_text(), "term")
    outputs = {"term": {"runs": runs, "note": note, "cpu_s": 1.0, "wall_s": 1.0}}
    records = crossed.reduce_runs(["term"], corners, outputs, limits)
    by_corner = {}
    for record in records:
        by_corner.setdefault(record["corner"], []).append(record)
    assert [record["status"] for record in by_corner["ss_cold_hv"]] == ["pass", "pass"]
    assert [record["status"] for record in by_corner["ff_hot_lv"]] == ["stretch miss", "miss"]
    assert [record["status"] for record in by_corner["ss_rclow_hot"]] == ["failed"]
    assert by_corner["ss_rclow_hot"][0]["note"].startswith("ngspice: exit code 1")
    assert [record["status"] for record in by_corner["ss_rclow_cold"]] == ["failed", "pass"]
    assert by_corner["ff_rchigh_hot"][0]["status"] == "failed"
    assert by_corner["ff_rchigh_hot"][0]["note"] == "no line printed for this run"


def test_a_corner_outside_the_configuration_fails(corners, limits):
    print("reducing a run at an unknown corner")
    outputs = {"term": {"runs": {"tt": {"r_ohm": (50.0, 50.0)}}, "note": None, "cpu_s": 1.0, "wall_s": 1.0}}
    with pytest.raises(ValueError, match="not asked of this bench"):
        crossed.reduce_runs(["term"], corners, outputs, limits)


def test_whole_reduction_writes_both_files_and_fails(tmp_path, monkeypatch):
    print("reducing the case folder")
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    monkeypatch.chdir(ROOT)
    status = crossed.main([str(CONFIG), str(folder), str(tmp_path / "out" / "crossed"), "term", "pi"])
    assert status == 1

    # Every run has a line, failed ones included
    with open(tmp_path / "out" / "crossed.csv") as handle:
        rows = list(csv.DictReader(handle))
    failed = [(row["bench"], row["corner"]) for row in rows if row["status"] == "failed" and not row["figure"]]
    assert ("term", "ss_rclow_hot") in failed and ("term", "ff_rchigh_hot") in failed
    assert len([pair for pair in failed if pair[0] == "pi"]) == 4
    step = next(row for row in rows if row["bench"] == "pi" and row["corner"] == "ss_cold_hv"
                and row["figure"] == "step_max_ps")
    assert (step["value"], step["max"], step["status"], step["margin"]) == ("51.25", "50", "miss", "-1.25")
    text = (tmp_path / "out" / "crossed.rst").read_text()
    assert "commit abc1234" in text
    assert "51.25 (miss by 1.25)" in text
    assert "At ss_rclow_hot the run failed: ngspice: exit code 1" in text


def test_a_bench_at_some_corners_with_its_own_commit(tmp_path, monkeypatch):
    print("reducing a bench run at one corner")
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    (folder / "pi.commit").write_text("def5678 crossed-pi-step\n")
    monkeypatch.chdir(ROOT)
    crossed.main([str(CONFIG), str(folder), str(tmp_path / "crossed"), "term", "pi@ss_cold_hv+ff_hot_lv"])
    with open(tmp_path / "crossed.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert {row["corner"] for row in rows if row["bench"] == "pi"} == {"ss_cold_hv", "ff_hot_lv"}
    assert not [row for row in rows if row["bench"] == "pi" and row["status"] == "failed"]
    text = (tmp_path / "crossed.rst").read_text()
    assert "Run by ``make crossed-pi-step`` at commit def5678" in text
    assert "Run by ``make crossed-runs`` at commit abc1234" in text


def test_a_run_at_a_corner_not_asked_fails(corners, limits):
    print("reducing a run outside the bench's corners")
    name, own = crossed.bench_corners("term@ss_cold_hv", corners)
    outputs = {name: {"runs": {"ff_hot_lv": {"r_ohm": (50.0, 50.0)}}, "note": None, "corners": own}}
    with pytest.raises(ValueError, match="not asked of this bench"):
        crossed.reduce_runs([name], corners, outputs, limits)


@pytest.mark.parametrize("spec", ["pi@tt", "pi@ss_cold_hv+nokit", "pi@"])
def test_a_corner_list_outside_the_configuration_fails(corners, spec):
    print(f"reading bench spec {spec}")
    if spec.endswith("@"):
        assert crossed.bench_corners(spec, corners) == ("pi", corners)
        return
    with pytest.raises(ValueError, match="not in the configuration"):
        crossed.bench_corners(spec, corners)


@pytest.mark.parametrize("text", ["", "abc1234\n", "xyz crossed-runs\n", "abc1234 crossed runs\n"])
def test_a_garbled_commit_record_fails(text):
    print(f"reading commit record {text!r}")
    with pytest.raises(ValueError, match="COMMIT TARGET"):
        crossed.read_provenance(text, "commit")


def test_uncommitted_changes_are_named():
    print("reading a commit record with changes")
    text = "abc1234 crossed-runs\n M cells/pi.sp\n"
    assert crossed.read_provenance(text, "commit") == (
        "``make crossed-runs`` at commit abc1234 with uncommitted changes to cells/pi.sp")


def test_a_missing_bench_file_fails(tmp_path, monkeypatch):
    print("reducing without a bench's output")
    folder = tmp_path / "runs"
    shutil.copytree(CASES, folder)
    (folder / "pi.txt").unlink()
    monkeypatch.chdir(ROOT)
    with pytest.raises(FileNotFoundError):
        crossed.main([str(CONFIG), str(folder), str(tmp_path / "crossed"), "term", "pi"])
