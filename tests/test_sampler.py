import re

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


def test_deck_includes_the_front_end_by_full_path():
    lines = sampler.deck_text("/h.spice", "/c.spice").splitlines()
    assert f".include {sampler.ROOT / 'cells' / 'rx_afe.sp'}" in lines
    assert sampler.FRONT_END not in lines
    assert (sampler.ROOT / "cells" / "rx_afe.sp").is_file()


@pytest.mark.parametrize("change", [lambda text: text.replace(sampler.FRONT_END + "\n", ""),
                                    lambda text: text.replace(sampler.FRONT_END, sampler.FRONT_END + "\n" + sampler.FRONT_END)])
def test_deck_without_one_front_end_include_fails(tmp_path, monkeypatch, change):
    deck = tmp_path / "sampler_timing.sp"
    deck.write_text(change(sampler.DECK.read_text()))
    monkeypatch.setattr(sampler, "DECK", deck)
    with pytest.raises(ValueError, match="rx_afe"):
        sampler.deck_text("/h.spice", "/c.spice")


def test_common_mode_is_set_before_the_first_transient():
    control = sampler.DECK.read_text().split(".control", 1)[1]
    print("the operating point, the printout and the new vcm come before any tran")
    first_tran = re.search(r"^\s*tran\s", control, re.M).start()
    operating_point = re.search(r"^\s*op\s*$", control, re.M).start()
    assert operating_point < control.index("let vcm_v = (v(slp) + v(sln)) / 2") < first_tran
    assert control.index('echo "vcm_v = $&vcm_v"') < first_tran
    assert control.index("alterparam vcm = $&vcm_v\nreset") < first_tran


def test_window_is_read_in_seconds():
    log = "aperture_ps = 29.9\naperture_window_ps = 56.24\nclk_to_q_ps = 262.4\n"
    assert sampler.parse_window(log) == pytest.approx(56.24e-12)
    assert sampler.parse_aperture(log) == pytest.approx(29.9e-12)


def test_missing_doubled_or_garbled_window_fails():
    for log in ("aperture_ps = 29.9\n", "aperture_window_ps = 50\naperture_window_ps = 51\n",
                "aperture_window_ps = nan\n", "aperture_window_ps = 450\n"):
        with pytest.raises(ValueError):
            sampler.parse_window(log)


def test_window_of_the_wrong_sign_fails():
    for value in ("-56.24", "0"):
        with pytest.raises(ValueError, match="not positive"):
            sampler.parse_window(f"aperture_window_ps = {value}\n")


def step_levels(share, vcm=1.25, vstep=0.02):
    """Differential input before and after the deck's step, evaluated from its PWL sources."""
    deck = sampler.DECK.read_text()
    levels = {}
    for name in ("Vsp", "Vsn"):
        line = next(line for line in deck.splitlines() if line.startswith(f"{name} "))
        found = re.findall(r"\{([^}]*)\}", line)
        first, last = found[0], found[-1]
        scope = {"vcm": vcm, "share": share, "vstep": vstep}
        levels[name] = (eval(first, {}, scope), eval(last, {}, scope))
    before = levels["Vsp"][0] - levels["Vsn"][0]
    after = levels["Vsp"][1] - levels["Vsn"][1]
    return before, after


@pytest.mark.parametrize("share", [0.5, 0.9, 0.1])
def test_step_flips_where_its_share_of_the_sampling_function_follows_it(share):
    # The decision is the sign of -v0 (1 - s) + v1 s for a share s after the
    # step, which is zero at s = v0 / (v0 + v1).
    before, after = step_levels(share)
    assert before < 0 < after
    assert -before / (after - before) == pytest.approx(share)
    assert after - before == pytest.approx(0.04)


def test_early_and_late_passes_are_not_swapped():
    deck = sampler.DECK.read_text()
    early = deck.index("let share = 0.9")
    late = deck.index("let share = 0.1")
    assert early < late
    assert "let aperture_window_ps = 1e12 * (x_late - x_early)" in deck
    assert "if valid and (x_late gt x_early)" in deck
    print("share 0.5 keeps the old symmetric step of -20 to +20 mV")
    before, after = step_levels(0.5)
    assert before == pytest.approx(-0.02) and after == pytest.approx(0.02)
