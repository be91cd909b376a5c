#!/usr/bin/env python3
# Channel loss plot

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import analysis  # noqa: E402

FOLDER = ROOT / "build" / "channel" / "plot"
IMAGE = ROOT / "doc" / "img" / "channel_loss.png"
PAD = "200f"

DECK = f"""* Channel loss with and without pads
* include
.include {ROOT}/channel/trace.sp

* sources, 50 ohm each side
vbarep barep 0 ac 0.5
vbaren baren 0 ac -0.5
vpadp padp 0 ac 0.5
vpadn padn 0 ac -0.5
rbarep barep bare_inp 50
rbaren baren bare_inn 50
rpadp padp pad_inp 50
rpadn padn pad_inn 50

* DUT, bare and between pads
xbare bare_inp bare_inn bare_outp bare_outn trace
xpad pad_inp pad_inn pad_outp pad_outn trace
cpad_inp pad_inp 0 {PAD}
cpad_inn pad_inn 0 {PAD}
cpad_outp pad_outp 0 {PAD}
cpad_outn pad_outn 0 {PAD}

* loads, 50 ohm each side
rbare_outp bare_outp 0 50
rbare_outn bare_outn 0 50
rpad_outp pad_outp 0 50
rpad_outn pad_outn 0 50

* measures
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 10meg 5g
let bare = -db(2 * (v(bare_outp) - v(bare_outn)))
let padded = -db(2 * (v(pad_outp) - v(pad_outn)))
wrdata loss.txt bare padded
.endc
.end
"""


def say(message):
    print(f"# {message}", flush=True)


def main():
    say("ac sweep of the trace, bare and with pads")
    (FOLDER / "loss.txt").unlink(missing_ok=True)
    analysis.run_ngspice(DECK, "loss", FOLDER)
    freq, cols = analysis.read_columns(FOLDER / "loss.txt", ["bare", "padded"])
    at_1g = {name: float(np.interp(1e9, freq, cols[name])) for name in cols}

    say("plot")
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.semilogx(freq, -cols["bare"], label="trace, pads excluded")
    axes.semilogx(freq, -cols["padded"], "--", label=f"trace with {PAD}F pads at both ends")
    axes.axvline(1e9, color="grey", linestyle=":")
    axes.plot([1e9, 1e9], [-at_1g["bare"], -at_1g["padded"]], "o", color="black", markersize=4)
    axes.annotate(f"1 GHz: {at_1g['bare']:.2f} dB, {at_1g['padded']:.2f} dB with pads",
                  (1e9, -at_1g["bare"]), textcoords="offset points", xytext=(-10, -18), ha="right")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Sdd21| (dB)")
    axes.set_title("Board trace, 100 ohm differential ports")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    IMAGE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(IMAGE)
    say(f"wrote {IMAGE.relative_to(ROOT)}")
    print(f"loss_db = {at_1g['bare']:.3f}")
    print(f"padded_loss_db = {at_1g['padded']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as err:
        print(f"plot_loss: {err}", file=sys.stderr)
        sys.exit(1)
