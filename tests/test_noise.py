# Noise testbench tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boreal import noise  # noqa: E402

LOG = """
Circuit: * Slicer input noise testbench
No. of Data Rows : 1
onoise_total = 9.724721e-04
inoise_total = 5.057258e-01
"""


def test_total_is_read_as_rms():
    assert noise.parse_total(LOG) == pytest.approx(9.724721e-04)


@pytest.mark.parametrize("log", ["", LOG + LOG, LOG.replace("9.724721e-04", "nan"),
                                 LOG.replace("9.724721e-04", "0.0")])
def test_missing_or_garbled_total_fails(log):
    with pytest.raises(ValueError):
        noise.parse_total(log)


def test_balance_of_the_crossing_bias():
    assert noise.parse_balance("v(pdp)-v(pdn) = -1.5e-04\n") == pytest.approx(-1.5e-4)
    with pytest.raises(ValueError):
        noise.parse_balance("v(pdp) = 1.4\n")


def test_noise_to_jitter():
    assert noise.sigma_t(1e-3, 5e9) == pytest.approx(0.2e-12)
    with pytest.raises(ValueError):
        noise.sigma_t(1e-3, -5e9)


@pytest.mark.parametrize("name", ["slicer", "clock"])
def test_decks_include_the_corner_and_keep_klu_off(name):
    text = noise.deck_text(name, "/corner/header.spice", "/corner/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* ") and "noise" in lines[0].lower()
    assert lines[1] == ".include /corner/header.spice" and lines[2] == ".include /corner/cells.spice"
    assert "set num_threads=1" in text and ".options sparse" in text
    assert "klu" not in text.lower().replace("klu breaks", "")
    assert "../" not in text
