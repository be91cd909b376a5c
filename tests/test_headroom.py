"""Saturation headroom tests."""

import numpy as np
import pytest

from boreal import headroom

NETLIST = """* extracted
.subckt pi ci nb outp vdd vss
X0 ti gin outp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X11 vss nb u2 vss sky130_fd_pr__nfet_01v8 w=5 l=1
X22 u2 nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X23 vss nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X3 u2 vss sky130_fd_pr__res_high_po_0p35 l=15
.ends pi
.subckt c2mos inp out vdd vss
XPc c vc vdd
+ vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 m=2
.ends c2mos
"""


# Finding the devices
def test_mirror_is_found_in_both_orientations_and_dummies_are_not():
    print("checking the extracted mirror halves")
    found = headroom.find_devices(NETLIST, "pi", "nb", "u2", "vss")
    assert found == [("x11", "sky130_fd_pr__nfet_01v8"), ("x22", "sky130_fd_pr__nfet_01v8")]


def test_continued_line_and_pfet_are_found():
    found = headroom.find_devices(NETLIST, "c2mos", "vc", "c", "vdd")
    assert found == [("xpc", "sky130_fd_pr__pfet_01v8")]


def test_missing_device_or_cell_raises():
    with pytest.raises(ValueError, match="no transistor"):
        headroom.find_devices(NETLIST, "pi", "nb", "u5", "vss")
    with pytest.raises(ValueError, match="no subckt"):
        headroom.find_devices(NETLIST, "clkbuf", "nb", "u2", "vss")


def test_plan_names_the_device_paths_and_the_pfet_drop():
    points = [("pi_mirror", "xpd", "pi", "nb", "u2", "vss"), ("c2mos_supply", "xcd", "c2mos", "vc", "c", "vdd")]
    entries = headroom.plan(NETLIST, points)
    assert entries[0]["vds"] == "v(xpd.u2)"
    assert entries[0]["paths"] == ["@m.xpd.x11.msky130_fd_pr__nfet_01v8[vdsat]",
                                   "@m.xpd.x22.msky130_fd_pr__nfet_01v8[vdsat]"]
    assert entries[1]["vds"] == "v(vdd) - v(xcd.c)"


# Reading vdsat from the log
def test_vdsat_is_read_for_every_device():
    entries = [{"figure": "a", "paths": ["p0", "p1"]}, {"figure": "b", "paths": ["p2"]}]
    log = "vdsat_0 = 4.2e-01\nvdsat_1 = 4.3e-01\nvdsat_2 = -2.5e-01\n"
    assert headroom.read_vdsat(log, entries) == [[0.42, 0.43], [-0.25]]


def test_missing_vdsat_fails():
    entries = [{"figure": "a", "paths": ["p0", "p1"]}]
    with pytest.raises(ValueError, match="p1"):
        headroom.read_vdsat("vdsat_0 = 4.2e-01\n", entries)


# Margins
def test_known_margin():
    print("checking a known margin")
    vds = 0.5 + 0.1 * np.sin(np.linspace(0, 6, 200))
    assert headroom.sat_margin(vds, 0.3) == pytest.approx(0.1, abs=1e-3)


def test_pfet_vdsat_counts_by_its_size_and_the_worst_device_wins():
    assert headroom.sat_margin([0.5, 0.6], [-0.3, -0.35]) == pytest.approx(0.15)
    assert headroom.sat_margin([0.5, 0.6], [-0.35, -0.3]) == pytest.approx(0.15)


def test_device_out_of_saturation_reads_negative():
    assert headroom.sat_margin([0.375, 0.4], 0.427) == pytest.approx(-0.052)


@pytest.mark.parametrize("vds, vdsat", [([], 0.3), ([0.5, np.nan], 0.3), ([0.5], []), ([0.5], np.nan)])
def test_missing_or_garbled_input_fails(vds, vdsat):
    with pytest.raises(ValueError):
        headroom.sat_margin(vds, vdsat)


def test_margins_keep_the_windows_and_the_worst_point_of_each_figure():
    t = np.linspace(0, 10e-9, 101)
    dip = np.where((t > 4.5e-9) & (t < 5.5e-9), 0.2, 0.5)
    waves = {"hr0": np.full_like(t, 0.6), "hr1": dip, "hr2": np.full_like(t, 0.45)}
    entries = [{"figure": "mirror"}, {"figure": "mirror"}, {"figure": "tail"}]
    vdsat = [[0.4], [0.4], [0.3]]
    settled = headroom.margins(t, waves, entries, vdsat, [(0, 4e-9), (6e-9, 10e-9)])
    assert settled["mirror"] == pytest.approx(0.1)
    assert settled["tail"] == pytest.approx(0.15)
    whole = headroom.margins(t, waves, entries, vdsat, [(0, 10e-9)])
    assert whole["mirror"] == pytest.approx(-0.2)


def test_empty_window_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="no samples"):
        headroom.margins(t, {"hr0": t}, [{"figure": "a"}], [[0.1]], [(2e-9, 3e-9)])


# Sweep deck
def test_sweep_deck_runs_the_operating_point_first_and_writes_the_probes():
    print("checking the sweep deck with probes")
    from boreal import clockpath

    entries = headroom.plan(NETLIST, [("pi_mirror", "xpd", "pi", "nb", "u2", "vss")])
    deck = clockpath.sweep_deck("h.spice", "n.spice", "sweep.txt", probes={"hr0": entries[0]["vds"]},
                                before_run=headroom.op_lines(entries))
    control = deck[deck.index(".control"):]
    assert control.index("print vdsat_1") < control.index("\nrun\n")
    assert "let hr0 = v(xpd.u2)" in control
    assert control.rstrip().splitlines()[-3].startswith("wrdata sweep.txt ref ckd")
    assert control.rstrip().splitlines()[-3].endswith(" hr0")
