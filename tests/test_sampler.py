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


def test_deck_skips_the_current_run():
    text = sampler.deck_text("/h.spice", "/c.spice")
    params = [line for line in text.splitlines() if line.startswith(".param ")]
    assert any("current=0" in line.split() for line in params)
    assert not any("current=1" in line.split() for line in params)
    assert "if search and current" in text


def test_deck_without_the_current_switch_fails(tmp_path, monkeypatch):
    deck = tmp_path / "sampler_timing.sp"
    deck.write_text(sampler.DECK.read_text().replace(" current=1", ""))
    monkeypatch.setattr(sampler, "DECK", deck)
    with pytest.raises(ValueError, match="current=1"):
        sampler.deck_text("/h.spice", "/c.spice")
