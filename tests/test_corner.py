"""Tests of the corner files that a bench reads."""

import subprocess
import sys
from pathlib import Path

import pytest

from boreal import corner

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_DIR": str(tmp_path / "spec" / "pi" / "tt"), "SIGNOFF_VDD": "1.71"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return values


def test_corner_files_read_and_create_the_work_folder(signoff_env):
    header, netlist, work, vdd = corner.corner_files("pi")
    assert (str(header), str(netlist), vdd) == (signoff_env["SIGNOFF_HEADER"], signoff_env["SIGNOFF_NETLIST"], 1.71)
    assert work == Path(signoff_env["SIGNOFF_DIR"]) / "pi" and work.is_dir()


@pytest.mark.parametrize("name", corner.NAMES)
def test_an_unset_name_is_named(signoff_env, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(ValueError, match=f"not set: {name}"):
        corner.corner_files("pi")


@pytest.mark.parametrize("value", ["1.8V", "nan", "-1.8", "0"])
def test_a_bad_supply_raises(signoff_env, monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(ValueError, match="SIGNOFF_VDD"):
        corner.corner_files("pi")


@pytest.mark.parametrize("name, label", [("SIGNOFF_HEADER", "header"), ("SIGNOFF_NETLIST", "netlist")])
def test_a_missing_file_raises(signoff_env, monkeypatch, tmp_path, name, label):
    monkeypatch.setenv(name, str(tmp_path / "absent.spice"))
    with pytest.raises(ValueError, match=f"{label} file .* is missing"):
        corner.corner_files("pi")


@pytest.mark.parametrize("bench", ["pi", "pi_cell", "pi_step"])
def test_benches_stop_without_their_corner(bench, signoff_env, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], capture_output=True, text=True)
    assert run.returncode == 2
    assert f"{bench} bench: not set: SIGNOFF_NETLIST" in run.stderr
