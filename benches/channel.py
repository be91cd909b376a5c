#!/usr/bin/env python3
# Channel loss and pulse bench

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# put the project root in place of benches/, whose channel.py would shadow the channel package
sys.path[0] = str(ROOT)

from channel import analysis, trace  # noqa: E402

DF = 5e6                 # linear sweep step, 200 ns period
F_TOP = 20e9
UI = 500e-12
EDGE = 80e-12 / 0.6      # 80 ps 20-80 %, as a 0-100 % ramp
LAUNCH = 1e-9
INCIDENT = 0.4           # V differential into a matched load
T_STOP = 40e-9


def say(message):
    print(f"# {message}", flush=True)


def fixture(sources):
    return f"""* include
.include {ROOT}/channel/trace.sp

* sources, 50 ohm each side
{sources}
rsp srcp inp 50
rsn srcn inn 50

* DUT
xtrace inp inn outp outn trace

* load, 50 ohm each side
rlp outp 0 50
rln outn 0 50
"""


def ac_deck():
    points = int(round(F_TOP / DF))
    return "* Channel Sdd21\n" + fixture("vp srcp 0 dc 0.5 ac 0.5\nvn srcn 0 dc -0.5 ac -0.5") + f"""
* measures
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let s21_dc = 2 * (v(outp) - v(outn))
print s21_dc
ac lin {points} {DF:g} {F_TOP:g}
let s21 = 2 * (v(outp) - v(outn))
let s21_re = real(s21)
let s21_im = imag(s21)
wrdata s21.txt s21_re s21_im
.endc
.end
"""


def tran_deck(times, values):
    # each leg carries half the differential EMF, which equals the incident wave
    legs = []
    for name, node, sign in (("vp", "srcp", 1), ("vn", "srcn", -1)):
        corners = " ".join(f"{t:.6e} {sign * v:.6g}" for t, v in zip(times, values))
        legs.append(f"{name} {node} 0 pwl({corners})")
    return "* Channel pulse\n" + fixture("\n".join(legs)) + f"""
* measures
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {T_STOP:g} 0 2p
let vout = v(outp) - v(outn)
wrdata pulse.txt vout
.endc
.end
"""


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "channel")
    folder.mkdir(parents=True, exist_ok=True)

    # remove old data so a failed run cannot be read as a new one
    for name in ("s21.txt", "pulse.txt"):
        (folder / name).unlink(missing_ok=True)

    say("ac sweep of Sdd21")
    log = analysis.run_ngspice(ac_deck(), "channel_ac", folder)
    s21_dc = analysis.read_printed(log, "s21_dc")
    freq, cols = analysis.read_columns(folder / "s21.txt", ["s21_re", "s21_im"])
    s21 = cols["s21_re"] + 1j * cols["s21_im"]
    loss = analysis.loss_at(freq, s21, 1e9)

    say("ladder against the distributed line")
    line = trace.distributed_s21(freq, trace.build_model())
    ladder_error, ladder_freq = analysis.largest(*analysis.loss_difference(freq, s21, line, trace.F_TOP))
    ladder_used = trace.tolerance_used(freq, s21, line)

    say("transient of a one-UI pulse")
    times, incident = analysis.trapezoid(LAUNCH, UI, EDGE, INCIDENT)
    analysis.run_ngspice(tran_deck(times, incident), "channel_tran", folder)
    t_tran, cols = analysis.read_columns(folder / "pulse.txt", ["vout"])
    v_tran = cols["vout"]

    say("pulse from Sdd21 by inverse FFT")
    t_fft, v_fft = analysis.pulse_from_s21(freq, s21, s21_dc, times, incident, T_STOP)
    error = analysis.pulse_error_pct(t_fft, v_fft, t_tran, v_tran)
    peak = int(np.argmax(v_fft))

    print(f"loss_db = {loss:.3f}")
    print(f"pulse_error_pct = {error:.3f}")
    print(f"dc_loss_db = {-20 * np.log10(abs(s21_dc)):.3f}")
    print(f"pulse_peak_mv = {v_fft[peak] * 1e3:.2f}")
    print(f"pulse_peak_ns = {(t_fft[peak] - LAUNCH - EDGE / 2) * 1e9:.3f}")
    print(f"ladder_error_db = {abs(ladder_error):.3f}")
    print(f"ladder_error_ghz = {ladder_freq / 1e9:.3f}")
    print(f"ladder_tolerance_used_pct = {100 * ladder_used:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as err:
        print(f"channel: {err}", file=sys.stderr)
        sys.exit(1)
