#!/usr/bin/env python3
"""Logic flow bench."""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boreal import flowreport  # noqa: E402

# One thread
# The sign-off's budget counts CPU time. Two threads took 2121 CPU s and 1241 s
# of wall time against 1716 CPU s and about 29 minutes on one (flow bench at
# commit 2e917dd against bdd8e91), with the same slack and violations.
CORES = 1
FAMILY_CORNERS = ("ss_n40C_1v60", "ss_100C_1v60")


def say(message):
    print(f"# {message}", flush=True)


def describe(path):
    return f"{path.startpoint} -> {path.endpoint} at {path.corner}, {path.slack:.3f} ns"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "flow"
    started = time.monotonic()

    # Run the flow once from an empty folder
    if work.exists():
        shutil.rmtree(work)
    run = subprocess.run([str(ROOT / "flow" / "flow.sh"), str(work)], cwd=ROOT,
                         env={**os.environ, "NUM_CORES": str(CORES)})
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime
    if run.returncode != 0:
        print(f"flow bench failed: flow.sh exited with {run.returncode}", file=sys.stderr)
        return 1

    # Read the timing report, the path families and the router's log
    route_log = work / "logs" / "sky130hd" / "rx_logic" / "base" / "5_2_route.log"
    try:
        timing = flowreport.parse_timing((work / "timing.rpt").read_text())
        violations = flowreport.route_violations(route_log.read_text())
        families, other, _ = flowreport.load_families((ROOT / "flow" / "families.toml").read_text())
        by_family = {}
        for corner in FAMILY_CORNERS:
            read, pairs = flowreport.read_pairs((work / f"paths_{corner}.txt").read_text())
            if read != corner:
                raise ValueError(f"paths_{corner}.txt holds corner {read}")
            by_family[corner] = flowreport.pick_families(pairs, families, other)
    except (OSError, ValueError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    # Print the figures and the worst paths
    setup = flowreport.worst(timing, "max")
    hold = flowreport.worst(timing, "min")
    for corner in flowreport.CORNERS:
        say(f"{corner}: setup {timing[(corner, 'max')].slack:.3f} ns, hold {timing[(corner, 'min')].slack:.3f} ns")
    print(f"setup_slack_ns = {setup.slack:.3f}")
    print(f"hold_slack_ns = {hold.slack:.3f}")
    print(f"route_violations = {violations}")
    say(f"worst setup path: {describe(setup)}")
    say(f"worst hold path: {describe(hold)}")
    for corner in FAMILY_CORNERS:
        for family in families + [other]:
            pair = by_family[corner][family.name]
            if pair is None:
                say(f"{corner} {family.name}: no path")
            else:
                say(f"{corner} {family.name}: {pair.slack:.3f} ns, {pair.startpoint} -> {pair.endpoint}")
    say(f"CPU {cpu:.0f} s, {time.monotonic() - started:.0f} s elapsed, runs in {work}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
