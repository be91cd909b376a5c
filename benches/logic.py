#!/usr/bin/env python3
"""Logic testbench closed around the model."""

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from boreal import logicrun  # noqa: E402
import runner  # noqa: E402

JOBS = 2


def say(message):
    print(f"# {message}", flush=True)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "logic"
    started = time.process_time()

    # Build the logic and run every testbench module
    try:
        cases, figures = runner.run_all(work, jobs=JOBS, report=say)
        lines = logicrun.summarise(cases, figures)
    except (RuntimeError, ValueError, OSError, ImportError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    # Print the figures and name every failed case
    for name, passed, reason in cases:
        if not passed:
            say(f"failed case: {name}: {reason.splitlines()[0] if reason else 'failed'}")
    for line in lines:
        print(line)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"CPU {time.process_time() - started + children.ru_utime + children.ru_stime:.0f} s, runs in {work}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
