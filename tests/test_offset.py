import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boreal import jtol, modelbench, offset  # noqa: E402

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/parameters_fet_tt.spice
.option seed=1 reltol=1e-3
.temp 27
.param vdd=1.8
"""


# Header of a sample

def test_header_switches_mismatch_on_with_the_seed():
    text = offset.sample_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ".param MC_PR_SWITCH=0" in text.splitlines()
    assert ".option seed=17 reltol=1e-3" in text.splitlines()
    assert text.count("seed=") == 1


@pytest.mark.parametrize("text", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                  HEADER.replace(" seed=1", ""),
                                  HEADER + ".option seed=2\n",
                                  HEADER + ".param MC_MM_SWITCH=1\n", ""])
def test_header_without_one_switch_and_one_seed_fails(text):
    with pytest.raises(ValueError):
        offset.sample_header(text, 3)


@pytest.mark.parametrize("seed", [0, -1, 1.5, "2"])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        offset.sample_header(HEADER, seed)


# Deck

def test_deck_includes_corner_cells_and_front_end():
    lines = offset.deck_text("/h.spice", "/c.spice").splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == ".include /h.spice" and lines[2] == ".include /c.spice"
    assert f".include {ROOT / 'cells' / 'rx_afe.sp'}" in lines
    assert offset.FRONT_END not in lines
    assert any(line.startswith("alterparam vcm") for line in lines)


# Printout

def test_parses_offset_and_common_mode():
    log = "vcm_v = 1.3135\ntclk0 = 4.18e-10\noffset_mv = -8.8016\nhysteresis_mv = -0.18\n"
    assert offset.parse_run(log) == (pytest.approx(-8.8016), pytest.approx(1.3135))


@pytest.mark.parametrize("log", [
    "vcm_v = 1.31\nsampler_offset: no clean change of decision within a ramp\n",
    "offset_mv = -8.8\n",
    "vcm_v = 1.31\noffset_mv = -8.8\noffset_mv = 2.0\n",
    "vcm_v = 1.31\noffset_mv = nan\n",
    "",
])
def test_missing_doubled_or_garbled_printout_fails(log):
    with pytest.raises(ValueError):
        offset.parse_run(log)


# Statistic

def test_three_sigma_known_answer():
    # mean 1, sample sigma 2 (n - 1), so mean + 3 sigma = 7 outweighs mean - 3 sigma = -5
    mean, sigma, worst = offset.three_sigma([-1.0, 3.0, -1.0, 3.0, 1.0 - math.sqrt(2), 1.0 + math.sqrt(2)])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(math.sqrt((4 * 4 + 2 * 2) / 5))
    assert worst == pytest.approx(mean + 3 * sigma)


def test_three_sigma_takes_the_larger_side_either_sign():
    values = [-4.0, -2.0, 0.0]
    _, sigma, worst = offset.three_sigma(values)
    assert worst == pytest.approx(2.0 + 3 * sigma)
    assert offset.three_sigma([-value for value in values])[2] == pytest.approx(worst)
    assert offset.three_sigma(list(reversed(values)))[2] == pytest.approx(worst)


def test_three_sigma_needs_two_samples():
    with pytest.raises(ValueError):
        offset.three_sigma([5.0])


# Model

def test_measured_offset_feeds_edge_samplers_and_ber(monkeypatch, tmp_path):
    def fake_measure(header, netlist, folder, samples):
        assert samples == offset.SAMPLES
        return [-2.0, 0.0, 2.0] * 10, [1.3] * 30, 12.0
    monkeypatch.setattr(offset, "measure", fake_measure)
    cfg = {"header": "h", "netlist": "n", "dir": tmp_path, "corner": "tt"}
    found = modelbench.offset_figures(cfg)
    _, sigma, worst = offset.three_sigma([-2.0, 0.0, 2.0] * 10)
    assert found["sampler_offset_3sigma_v"] == pytest.approx(worst * 1e-3)
    assert found["sampler_offset_3sigma_v"] == pytest.approx(3 * sigma * 1e-3)
    assert found["sampler_offset_source"] == "measured"
    text = jtol.offset_assumption(found)
    assert f"edge samplers at {worst:.3g} mV (measured" in text


def test_unknown_offset_source_fails():
    with pytest.raises(ValueError):
        jtol.offset_assumption({"sampler_offset_3sigma_v": 0.02, "sampler_offset_source": "guessed"})
