"""Simulation runs shared by the benches of one sign-off run."""

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

# The lane, model and pi benches each simulate the same block decks at a
# corner. The first bench to reach a deck runs it in a folder of the sign-off
# run, and the others wait for it and copy its results. signoff empties the
# run's folder before each run, so nothing outlives the run.
FOLDER = ".shared_runs"
MARKER = "done"
LOCK = "lock"

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


def run_root():
    """Folder shared by the benches of the current sign-off run, or None outside one."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    return Path(folder).resolve().parents[1] / FOLDER


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_subckts(lines):
    """Top-level lines and subcircuit bodies (by lower-case name) of a netlist."""
    top, bodies, name = [], {}, None
    for line in lines:
        start = SUBCKT.match(line)
        if start:
            if name is not None:
                raise ValueError(f"subcircuit {start.group(1)} starts inside {name}")
            name = start.group(1).lower()
            bodies[name] = [line]
        elif name is not None:
            bodies[name].append(line)
            if ENDS.match(line):
                name = None
        else:
            top.append(line)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return top, bodies


def instance_names(lines):
    """Subcircuit names that X lines instantiate, in lower case."""
    names = set()
    for line in lines:
        if line[0] in "xX":
            tokens = [token for token in line.split()[1:] if "=" not in token]
            if tokens:
                names.add(tokens[-1].lower())
    return names


def deck_key(deck, stem):
    """Digest of a deck, the files it includes and every subcircuit it uses.

    Comments, and subcircuits that the deck does not reach, do not change the
    key, so two benches whose netlists hold different sets of cells share a
    run when the cells they use are the same.
    """
    own, top, bodies = [], [], {}
    for line in logical_lines(deck):
        include = INCLUDE.match(line)
        if not include:
            own.append(line)
            continue
        path = Path(include.group(1))
        if not path.is_file():
            raise ValueError(f"included file {path} is missing")
        file_top, file_bodies = split_subckts(logical_lines(path.read_text()))
        top += file_top
        for name, body in file_bodies.items():
            if name in bodies and bodies[name] != body:
                raise ValueError(f"subcircuit {name} is defined twice, differently")
            bodies[name] = body

    # Close the used names over the subcircuit bodies
    used, pending = set(), instance_names(own + top) & bodies.keys()
    while pending:
        name = pending.pop()
        used.add(name)
        pending |= (instance_names(bodies[name][1:]) & bodies.keys()) - used

    digest = hashlib.sha256(stem.encode())
    for line in own + top + [line for name in sorted(used) for line in bodies[name]]:
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def run_once(deck, stem, work, run_here):
    """Run a deck through run_here(deck, stem, folder), once for the whole sign-off run.

    Returns (log, cpu seconds spent by this call, whether it ran here). The
    results are copied into work. A run that failed leaves no marker, so the
    next bench to reach the deck runs it again and fails on its own.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    root = run_root()
    if root is None:
        log, cpu = run_here(deck, stem, work)
        return log, cpu, True

    # Run or wait under the deck's lock
    folder = root / deck_key(deck, stem)[:20]
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / LOCK, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        marker = folder / MARKER
        ran = not marker.exists()
        if ran:
            log, cpu = run_here(deck, stem, folder)
            marker.write_text(f"{stem}, {cpu:.1f} CPU s\n")
        else:
            log, cpu = (folder / f"{stem}.log").read_text(), 0.0

    # Copy the results beside the bench's own deck
    for item in folder.iterdir():
        if item.is_file() and item.name not in (LOCK, MARKER, f"{stem}.sp"):
            shutil.copy2(item, work / item.name)
    (work / f"{stem}.sp").write_text(deck)
    if not ran:
        (work / f"{stem}.shared").write_text(f"results copied from {folder}, run there by another bench\n")
    return log, cpu, ran
