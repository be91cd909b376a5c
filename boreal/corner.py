"""Corner files that signoff hands a bench."""

import math
import os
from pathlib import Path

NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def corner_files(folder):
    """Header, netlist, work folder (created) and supply of the bench's corner.

    Raises ValueError naming what is unset, not a number or missing.
    """
    missing = [name for name in NAMES if not os.environ.get(name)]
    if missing:
        raise ValueError(f"not set: {' '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a supply voltage")

    # Check the netlists before any simulation starts
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path, label in ((header, "header"), (netlist, "netlist")):
        if not path.is_file():
            raise ValueError(f"{label} file {str(path)!r} is missing")
    work = Path(os.environ["SIGNOFF_DIR"]) / folder
    work.mkdir(parents=True, exist_ok=True)
    return header, netlist, work, vdd
