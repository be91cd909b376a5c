"""Waveform reader and interpolation tests."""

import shutil
import subprocess

import numpy as np
import pytest

from boreal.waves import crossings, read_wrdata, value_at

HEADER = " time            v(outp)         slicer          i(vdd)          \n"
ROWS = [
    " 0.00000000e+00  1.80000000e+00 -2.00000000e-01 -1.30000000e-02 \n",
    " 5.00000000e-12  1.70000000e+00  1.00000000e-01 -1.20000000e-02 \n",
    " 1.00000000e-11  1.60000000e+00  3.00000000e-01 -1.10000000e-02 \n",
]


def write(folder, text, name="wave.txt"):
    path = folder / name
    path.write_text(text)
    return path


def test_reads_columns_by_name(tmp_path):
    path = write(tmp_path, HEADER + "".join(ROWS))
    t, vectors = read_wrdata(path, ["slicer", "I(VDD)", "v(outp)"])
    assert list(vectors) == ["slicer", "I(VDD)", "v(outp)"]
    np.testing.assert_array_equal(t, [0.0, 5e-12, 1e-11])
    np.testing.assert_array_equal(vectors["slicer"], [-0.2, 0.1, 0.3])
    np.testing.assert_array_equal(vectors["I(VDD)"], [-0.013, -0.012, -0.011])
    np.testing.assert_array_equal(vectors["v(outp)"], [1.8, 1.7, 1.6])


def test_reads_file_written_by_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not on PATH, so no file can be made")

    # Write a divider, a ramp and a supply in one run
    deck = """* wrdata reader check
vsup vdd 0 dc 1.8
rtop vdd mid 1k
rbottom mid 0 1k
vramp ramp 0 pwl(0 0 1n 1 2n 1)
rramp ramp 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 2n
let half = v(mid)
wrdata wave.txt half v(ramp) i(vsup)
.endc
.end
"""
    write(tmp_path, deck, "check.sp")
    run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path,
                         capture_output=True, text=True, )
    assert run.returncode == 0, run.stdout + run.stderr
    header = (tmp_path / "wave.txt").read_text().splitlines()[0].split()
    assert header == ["time", "half", "v(ramp)", "i(vsup)"]

    # Check known values and the supply's sign
    t, vectors = read_wrdata(tmp_path / "wave.txt", ["i(vsup)", "half", "v(ramp)"])
    assert t[0] == 0.0 and t[-1] == pytest.approx(2e-9)
    assert np.all(np.diff(t) > 0)
    np.testing.assert_allclose(vectors["half"], 0.9, rtol=1e-6)
    np.testing.assert_allclose(vectors["i(vsup)"], -0.9e-3, rtol=1e-6)
    assert value_at(t, vectors["v(ramp)"], 0.25e-9) == pytest.approx(0.25, rel=1e-3)
    assert value_at(t, vectors["v(ramp)"], 1.5e-9) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("text, problem", [
    ("", "empty"),
    ("\n\n", "empty"),
    (HEADER, "no rows"),
    (HEADER + ROWS[0], "one row"),
    ("".join(ROWS), "no header"),
    (" time v(outp) time slicer time i(vdd)\n" + "".join(ROWS), "not single scale"),
    (HEADER + ROWS[0] + " 5.0e-12 1.7 0.1\n" + ROWS[2], "short row"),
    (HEADER + ROWS[0] + ROWS[1].rstrip() + " 0.5\n" + ROWS[2], "long row"),
    (HEADER + ROWS[0] + "\n" + ROWS[1] + ROWS[2], "blank row"),
    (HEADER + ROWS[0] + ROWS[1].replace("1.00000000e-01", "abc") + ROWS[2], "word"),
    (HEADER + ROWS[0] + ROWS[1].replace("1.00000000e-01", "1.0e-01x") + ROWS[2], "suffix"),
    (HEADER + ROWS[0] + ROWS[1].replace("1.00000000e-01", "1_0") + ROWS[2], "underscore"),
    (HEADER + ROWS[0] + ROWS[1].replace("1.00000000e-01", "nan") + ROWS[2], "nan"),
    (HEADER + ROWS[0] + ROWS[1].replace("1.00000000e-01", "-inf") + ROWS[2], "inf"),
    (HEADER + ROWS[0] + ROWS[1].replace("1.00000000e-01", "1e999") + ROWS[2], "overflow"),
    (HEADER + ROWS[0] + ROWS[0] + ROWS[2], "repeated time"),
    (HEADER + ROWS[1] + ROWS[0] + ROWS[2], "time goes back"),
    (HEADER + "".join(ROWS) + HEADER + "".join(ROWS), "appended run"),
])
def test_rejects_garbled_file(tmp_path, text, problem):
    path = write(tmp_path, text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["slicer"])


@pytest.mark.parametrize("names", [
    ["slicer", "clk_d"], ["time"], [], None, "slicer", [""], [None],
])
def test_rejects_missing_or_bad_names(tmp_path, names):
    path = write(tmp_path, HEADER + "".join(ROWS))
    with pytest.raises(ValueError):
        read_wrdata(path, names)


def test_rejects_duplicate_column(tmp_path):
    text = " time slicer slicer\n 0 1 2\n 1e-12 3 4\n"
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), ["slicer"])


def test_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", ["slicer"])
    with pytest.raises(ValueError):
        read_wrdata(tmp_path, ["slicer"])
    with pytest.raises(ValueError):
        read_wrdata(None, ["slicer"])


# Triangle of 1 ns sides, exact under linear interpolation
T = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
V = np.array([0.0, 1.0, 0.0, 1.0, 0.0])


def test_crossings_rise_and_fall():
    np.testing.assert_allclose(crossings(T, V, 0.25, "rise"), [0.25e-9, 2.25e-9], rtol=1e-12)
    np.testing.assert_allclose(crossings(T, V, 0.25, "fall"), [1.75e-9, 3.75e-9], rtol=1e-12)
    np.testing.assert_allclose(crossings(T, -V, -0.25, "fall"), [0.25e-9, 2.25e-9], rtol=1e-12)


def test_crossings_unequal_edges():
    # Slow rise then fast fall, so a swapped edge or slope shows
    t = np.array([0.0, 3.0, 4.0]) * 1e-9
    v = np.array([0.0, 1.8, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.9, "rise"), [1.5e-9], rtol=1e-12)
    np.testing.assert_allclose(crossings(t, v, 0.45, "fall"), [3.75e-9], rtol=1e-12)


def test_crossings_touching_level_alternate():
    t = np.arange(5) * 1e-9
    v = np.array([0.0, 0.5, 0.0, 1.0, 0.0])
    rises = crossings(t, v, 0.5, "rise")
    falls = crossings(t, v, 0.5, "fall")
    assert len(rises) == len(falls) == 2
    assert np.all(rises <= falls)


def test_crossings_none_found():
    assert crossings(T, V, 2.0, "rise").size == 0


@pytest.mark.parametrize("t, v, level, direction", [
    (T, V, 0.5, "up"), (T, V, 0.5, "Rise"), (T, V, 0.5, None),
    (T, V, np.nan, "rise"), (T, V, None, "rise"), (T, V, "0.5", "rise"),
    (T, V[:-1], 0.5, "rise"), (T[::-1], V, 0.5, "rise"), (T[:1], V[:1], 0.5, "rise"),
    (T, np.where(V == 1.0, np.nan, V), 0.5, "rise"), ([], [], 0.5, "rise"),
    (None, V, 0.5, "rise"), (T, ["a"] * 5, 0.5, "rise"),
])
def test_crossings_reject_bad_input(t, v, level, direction):
    with pytest.raises(ValueError):
        crossings(t, v, level, direction)


def test_value_at_interpolates():
    t = np.array([0.0, 1.0, 3.0]) * 1e-9
    v = np.array([0.0, 2.0, -2.0])
    np.testing.assert_allclose(value_at(t, v, np.array([0.5, 2.0, 3.0]) * 1e-9), [1.0, 0.0, -2.0],
                               atol=1e-12)
    assert value_at(t, v, 0.0) == 0.0
    assert isinstance(value_at(t, v, 2.5e-9), float)


@pytest.mark.parametrize("times", [
    -1e-12, 3.001e-9, [1e-9, 4e-9], [], None, np.nan, [[1e-9]],
])
def test_value_at_rejects_outside_or_bad_times(times):
    t = np.array([0.0, 1.0, 3.0]) * 1e-9
    with pytest.raises(ValueError):
        value_at(t, np.array([0.0, 2.0, -2.0]), times)
