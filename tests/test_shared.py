"""Tests of the runs shared between benches."""

import threading
import time

import pytest

from boreal import shared

CELLS = """* The cells of bench {bench}
* inv
.subckt inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends inv
* buf
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends buf
"""

UNUSED = """* spare
.subckt spare a y vdd vss
R1 a y 1k
.ends spare
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def deck(header, cells, extra=""):
    return f"""* test deck
.include {header}
.include {cells}
Xb in out vdd 0 buf
{extra}.tran 1p 1n
.end
"""


@pytest.fixture
def files(tmp_path):
    header = write(tmp_path, "header.spice", ".param vdd=1.8\n")
    lane = write(tmp_path, "lane.spice", CELLS.format(bench="lane") + UNUSED)
    pi = write(tmp_path, "pi.spice", CELLS.format(bench="pi"))
    return tmp_path, header, lane, pi


# Keys

def test_key_ignores_comments_and_unused_cells(files):
    _, header, lane, pi = files
    assert shared.deck_key(deck(header, lane), "sweep") == shared.deck_key(deck(header, pi), "sweep")


def test_key_follows_a_nested_cell(files):
    folder, header, lane, pi = files
    changed = write(folder, "changed.spice", CELLS.format(bench="pi").replace("W=2 L=0.15", "W=3 L=0.15"))
    assert shared.deck_key(deck(header, pi), "sweep") != shared.deck_key(deck(header, changed), "sweep")


@pytest.mark.parametrize("change", ["header", "deck", "stem"])
def test_key_follows_header_deck_and_stem(files, change):
    folder, header, _, pi = files
    first = shared.deck_key(deck(header, pi), "sweep")
    if change == "header":
        other = write(folder, "other.spice", ".param vdd=1.71\n")
        second = shared.deck_key(deck(other, pi), "sweep")
    elif change == "deck":
        second = shared.deck_key(deck(header, pi, "Cl out 0 5f\n"), "sweep")
    else:
        second = shared.deck_key(deck(header, pi), "timing")
    assert first != second


def test_key_joins_continuation_lines(files):
    _, header, _, pi = files
    split = deck(header, pi, "V1 a 0 PWL(0 0\n+ 1n 1)\n")
    joined = deck(header, pi, "V1 a 0 PWL(0 0 1n 1)\n")
    assert shared.deck_key(split, "sweep") == shared.deck_key(joined, "sweep")


def test_bad_netlists_raise(files):
    folder, header, _, pi = files
    with pytest.raises(ValueError, match="missing"):
        shared.deck_key(deck(header, folder / "absent.spice"), "sweep")
    open_cell = write(folder, "open.spice", ".subckt inv a y\nR1 a y 1k\n")
    with pytest.raises(ValueError, match="no .ends"):
        shared.deck_key(deck(header, open_cell), "sweep")
    other_inv = write(folder, "other_inv.spice", ".subckt inv a y vdd vss\nR1 a y 2k\n.ends inv\n")
    with pytest.raises(ValueError, match="defined twice"):
        shared.deck_key(deck(header, pi) + f".include {other_inv}\n", "sweep")


# Runs

class FakeRun:
    """Stand-in for ngspice that writes a result and counts its calls."""

    def __init__(self, fail=False, seconds=0.0):
        self.calls, self.fail, self.seconds = 0, fail, seconds
        self.guard = threading.Lock()

    def __call__(self, text, stem, folder):
        with self.guard:
            self.calls += 1
        time.sleep(self.seconds)
        if self.fail:
            raise RuntimeError("ngspice failed")
        (folder / f"{stem}.sp").write_text(text)
        (folder / f"{stem}.txt").write_text("time v\n0 1\n")
        (folder / f"{stem}.log").write_text("log")
        return "log", 12.5


def test_outside_signoff_runs_in_work(files, monkeypatch):
    folder, header, _, pi = files
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    run = FakeRun()
    log, cpu, ran = shared.run_once(deck(header, pi), "sweep", folder / "work", run)
    assert (log, cpu, ran, run.calls) == ("log", 12.5, True, 1)
    assert (folder / "work" / "sweep.txt").is_file()


def test_second_bench_copies_the_first_run(files, monkeypatch):
    folder, header, lane, pi = files
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "spec" / "lane" / "tt"))
    run = FakeRun()
    first = shared.run_once(deck(header, lane), "sweep", folder / "spec" / "lane" / "tt" / "clockpath", run)
    second = shared.run_once(deck(header, pi), "sweep", folder / "spec" / "pi" / "tt" / "pi", run)
    assert run.calls == 1
    assert first == ("log", 12.5, True) and second == ("log", 0.0, False)
    work = folder / "spec" / "pi" / "tt" / "pi"
    assert (work / "sweep.txt").read_text() == "time v\n0 1\n"
    assert str(pi) in (work / "sweep.sp").read_text()
    assert "another bench" in (work / "sweep.shared").read_text()
    assert (folder / "spec" / shared.FOLDER).is_dir()


def test_a_failed_run_is_run_again(files, monkeypatch):
    folder, header, _, pi = files
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "spec" / "lane" / "tt"))
    failing = FakeRun(fail=True)
    with pytest.raises(RuntimeError):
        shared.run_once(deck(header, pi), "sweep", folder / "a", failing)
    with pytest.raises(RuntimeError):
        shared.run_once(deck(header, pi), "sweep", folder / "b", failing)
    assert failing.calls == 2


def test_benches_at_once_run_the_deck_once(files, monkeypatch):
    folder, header, lane, pi = files
    monkeypatch.setenv("SIGNOFF_DIR", str(folder / "spec" / "lane" / "tt"))
    run = FakeRun(seconds=0.3)
    results = []
    threads = [threading.Thread(target=lambda cells=cells, name=name: results.append(
        shared.run_once(deck(header, cells), "sweep", folder / name, run)))
        for cells, name in ((lane, "one"), (pi, "two"), (lane, "three"))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert run.calls == 1
    assert sorted(ran for _, _, ran in results) == [False, False, True]
