import pytest

from boreal import sampler


def test_parses_the_one_figure():
    log = "clk_to_q_ps = 263\naperture_ps = 30.5\ni_avg_ua = 116\n"
    assert sampler.parse_aperture(log) == pytest.approx(30.5e-12)
    assert sampler.parse_aperture("aperture_ps = -12.25\n") == pytest.approx(-12.25e-12)


def test_missing_or_doubled_figure_fails():
    with pytest.raises(ValueError):
        sampler.parse_aperture("sampler_timing: the decision did not change once inside the search window\n")
    with pytest.raises(ValueError):
        sampler.parse_aperture("aperture_ps = 30\naperture_ps = 31\n")


def test_garbled_or_out_of_window_fails():
    with pytest.raises(ValueError):
        sampler.parse_aperture("aperture_ps = nan(ind)\n")
    with pytest.raises(ValueError):
        sampler.parse_aperture("aperture_ps = 250\n")


def test_deck_keeps_title_first():
    text = sampler.deck_text("/h.spice", "/c.spice")
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == ".include /h.spice" and lines[2] == ".include /c.spice"
