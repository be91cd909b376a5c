"""Crossed-corner runs as a table."""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

LIMIT_FILES = ("signoff/lane.limits.toml", "signoff/pi.limits.toml")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?|none"
VALUE = re.compile(rf"^({NUMBER})(?:\.\.({NUMBER}))?$")
COLUMNS = ("bench", "corner", "process", "vdd", "temp", "rc", "figure", "value",
           "row", "min", "max", "status", "margin", "note")


def read_corners(config):
    """Corners of a configuration, in its order, as dicts of name, process, vdd, temp and rc."""
    with open(config, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise ValueError(f"{config} holds no [[corner]]")
    corners = []
    for entry in entries:
        try:
            corners.append({"name": entry["name"], "process": entry["process"],
                            "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                            "rc": entry.get("res", "typical")})
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{config}: corner {entry.get('name', '?')!r} lacks or garbles {error}") from None
    return corners


def read_limits(paths):
    """Rows of the limits files by figure, leaving out rows judged over mismatch samples."""
    limits = {}
    for path in paths:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
        for row in rows:
            if "samples" in row:
                continue
            if "min" not in row and "max" not in row:
                raise ValueError(f"{path}: row {row.get('name')!r} has neither min nor max")
            limits.setdefault(row["figure"], []).append({
                "name": row["name"], "min": row.get("min"), "max": row.get("max"),
                "stretch": bool(row.get("stretch", False)), "corners": row.get("corners")})
    return limits


def parse_value(text):
    """Both ends of a printed figure, which signoff shows as 'a..b' when a run printed it more than once.

    signoff's 'none' (not a number) reads as NaN.
    """
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"figure {text!r} is neither a number nor a range")
    ends = [end for end in match.groups() if end is not None]
    values = [math.nan if end == "none" else float(end) for end in ends]
    if any(math.isinf(value) for value in values):
        raise ValueError(f"infinite figure {text!r}")
    return values[0], values[-1]


def parse_bench(text, bench):
    """Figures (a dict) or a failure message (a str) for each corner of one bench's output, and signoff's note."""
    runs = {}
    note = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("Not a sign-off."):
            note = line
            continue
        match = re.match(rf"^{re.escape(bench)} (\S+): (.*)$", line)
        if not match:
            raise ValueError(f"{bench}: line {number} is not a run of this bench: {line!r}")
        corner, rest = match.groups()
        if corner in runs:
            raise ValueError(f"{bench}: corner {corner} printed twice (line {number})")
        items = [FIGURE.match(item.strip()) for item in rest.split(",")]
        if all(items):
            try:
                runs[corner] = {item.group(1): parse_value(item.group(2)) for item in items}
            except ValueError as error:
                raise ValueError(f"{bench}: line {number}: {error}") from None
        else:
            runs[corner] = rest
    return runs, note


def parse_time(text):
    """User plus system CPU seconds and wall seconds from /usr/bin/time's last line."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError("empty time record")
    try:
        user, system, wall = (float(field) for field in lines[-1].split())
    except ValueError:
        raise ValueError(f"time record {lines[-1]!r} is not 'user system wall'") from None
    return user + system, wall


def judge(figure, values, corner, limits):
    """Row name, min, max, status and margin (positive inside the limit) of one figure's two ends."""
    rows = [row for row in limits.get(figure, []) if not row["corners"] or corner in row["corners"]]
    finite = all(math.isfinite(value) for value in values)
    if not rows:
        return None, None, None, "no limit" if finite else "failed", None
    if len(rows) > 1:
        raise ValueError(f"{figure} has {len(rows)} rows at {corner}: {[row['name'] for row in rows]}")
    row = rows[0]
    if not finite:
        return row["name"], row["min"], row["max"], "failed", None

    # Margin of the worse value to the nearer limit
    margins = []
    for value in values:
        if row["min"] is not None:
            margins.append(value - row["min"])
        if row["max"] is not None:
            margins.append(row["max"] - value)
    margin = min(margins)
    status = "pass" if margin >= 0 else "stretch miss" if row["stretch"] else "miss"
    return row["name"], row["min"], row["max"], status, margin


def bench_corners(spec, corners):
    """Bench name and corners of 'NAME' (every corner) or 'NAME@A+B'."""
    name, _, wanted = spec.partition("@")
    if not wanted:
        return name, corners
    by_name = {corner["name"]: corner for corner in corners}
    missing = [item for item in wanted.split("+") if item not in by_name]
    if missing:
        raise ValueError(f"{spec}: corners not in the configuration: {missing}")
    return name, [by_name[item] for item in wanted.split("+")]


def read_provenance(text, path):
    """'make TARGET at commit X' from a record of the commit, the target and any uncommitted changes."""
    lines = [line for line in text.split("\n") if line.strip()]
    fields = lines[0].split() if lines else []
    if len(fields) != 2 or not re.fullmatch(r"[0-9a-f]{7,40}", fields[0]):
        raise ValueError(f"{path} does not start with 'COMMIT TARGET'")
    provenance = f"``make {fields[1]}`` at commit {fields[0]}"
    if len(lines) > 1:
        provenance += f" with uncommitted changes to {', '.join(line.split()[-1] for line in lines[1:])}"
    return provenance


def reduce_runs(benches, corners, outputs, limits):
    """One record per figure, and one per failed or absent run."""
    records = []
    for bench in benches:
        runs = outputs[bench]["runs"]
        own = outputs[bench].get("corners", corners)
        unknown = set(runs) - {corner["name"] for corner in own}
        if unknown:
            raise ValueError(f"{bench}: corners not asked of this bench: {sorted(unknown)}")
        for corner in own:
            base = {"bench": bench, "corner": corner["name"], "process": corner["process"],
                    "vdd": corner["vdd"], "temp": corner["temp"], "rc": corner["rc"]}
            run = runs.get(corner["name"], "no line printed for this run")
            if isinstance(run, str):
                records.append({**base, "figure": "", "value": None, "row": None, "min": None,
                                "max": None, "status": "failed", "margin": None, "note": run})
                continue
            for figure, value in run.items():
                row, low, high, status, margin = judge(f"{bench}.{figure}", value, corner["name"], limits)
                records.append({**base, "figure": figure, "value": value, "row": row, "min": low,
                                "max": high, "status": status, "margin": margin, "note": ""})
    return records


def number(value):
    """A figure as the table prints it."""
    if value is None:
        return ""
    if not math.isfinite(value):
        return "none"
    return f"{value:.6g}"


def shown(values):
    """A figure's value, or its range where its runs printed more than one."""
    if values is None:
        return ""
    least, greatest = values
    if least == greatest or (math.isnan(least) and math.isnan(greatest)):
        return number(least)
    return f"{number(least)}..{number(greatest)}"


def write_csv(records, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for record in records:
            row = dict(record)
            row["value"] = shown(row["value"])
            for key in ("min", "max", "margin"):
                row[key] = number(None if row[key] is None else float(row[key]))
            row["vdd"], row["temp"] = f"{row['vdd']:g}", f"{row['temp']:g}"
            row["row"] = row["row"] or ""
            writer.writerow(row)


def cell(record):
    """A table cell: the value, marked where it misses or failed."""
    if record["status"] == "failed":
        return "failed"
    text = shown(record["value"])
    if record["status"] in ("miss", "stretch miss"):
        text += f" ({record['status']} by {number(-record['margin'])})"
    return text


def grid(header, rows):
    """An RST grid table."""
    widths = [max(len(str(line[column])) for line in [header] + rows) for column in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    lines = [rule, "| " + " | ".join(str(text).ljust(width) for text, width in zip(header, widths)) + " |",
             rule.replace("-", "=")]
    for line in rows:
        lines.append("| " + " | ".join(str(text).ljust(width) for text, width in zip(line, widths)) + " |")
        lines.append(rule)
    return lines


def write_rst(records, benches, corners, outputs, path):
    lines = [f".. Written by make crossed-table (python3 -m boreal.crossed) with {path.with_suffix('.csv').name},",
             "   from the runs of make crossed. Do not edit.", "",
             "Crossed corners", "===============", "",
             "Each block's shortest bench is run once at each corner below, outside CI, by ``make crossed``.",
             "The interpolator is the drawn cell's extracted netlist (wiring capacitance) wherever a bench holds it,",
             "and the other blocks are schematics. A figure is marked where the locked limits of the lane or",
             "the drawn interpolator name it and it misses, with the distance to the limit. A bench run at",
             "fewer corners, such as a long one at the corner where its block reads worst, lists only those.", ""]

    # Summary
    failed = [record for record in records if record["status"] == "failed"]
    missed = [record for record in records if record["status"] in ("miss", "stretch miss")]
    cpu = sum(output["cpu_s"] for output in outputs.values())
    stretch = len([record for record in missed if record["status"] == "stretch miss"])
    count = sum(len(outputs[bench]["corners"]) for bench in benches)
    lines += [f"The {count} runs took {cpu:.0f} CPU seconds. Failed runs or figures: {len(failed)}.",
              f"Figures past a limit: {len(missed)}, of which {stretch} on a stretch row.", ""]
    for record in failed + missed:
        what = record["figure"] or record["note"]
        lines.append(f"- {record['bench']} at {record['corner']}: {what} {shown(record['value'])}, {record['status']}"
                     + (f" by {number(-record['margin'])}" if record["margin"] is not None else ""))
    if failed or missed:
        lines.append("")

    # Corners
    lines += grid(["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors and capacitors"],
                  [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", corner["rc"]]
                   for corner in corners]) + [""]

    # One table for each bench
    for bench in benches:
        note, cpu, wall = (outputs[bench][key] for key in ("note", "cpu_s", "wall_s"))
        names = [corner["name"] for corner in outputs[bench]["corners"]]
        title = f"Bench {bench}"
        lines += [title, "-" * len(title), ""]
        lines += [f"Run by {outputs[bench]['provenance']}, {cpu:.0f} CPU seconds and {wall:.0f} s of wall time "
                  f"over {len(names)} corner{'s' if len(names) > 1 else ''}.", ""]
        if note:
            lines += [f"signoff reports: {note}", ""]
        mine = [record for record in records if record["bench"] == bench]
        figures = list(dict.fromkeys(record["figure"] for record in mine if record["figure"]))
        rows = []
        for figure in figures:
            limit = next((record for record in mine if record["figure"] == figure and record["row"]), None)
            bound = ""
            if limit:
                bound = " to ".join(number(value) for value in (limit["min"], limit["max"]) if value is not None)
                bound = (f"at least {number(limit['min'])}" if limit["max"] is None else
                         f"at most {number(limit['max'])}" if limit["min"] is None else bound)
            row = [figure, bound]
            for name in names:
                found = [record for record in mine if record["corner"] == name and record["figure"] == figure]
                failed = [record for record in mine if record["corner"] == name and record["status"] == "failed"
                          and not record["figure"]]
                row.append(cell(found[0]) if found else "failed" if failed else "")
            rows.append(row)
        failures = [record for record in mine if record["status"] == "failed" and not record["figure"]]
        if not rows:
            rows.append(["(no figure)", ""] + ["failed"] * len(names))
        lines += grid(["Figure", "Limit"] + names, rows) + [""]
        for record in failures:
            lines += [f"At {record['corner']} the run failed: {record['note']}", ""]
    path.write_text("\n".join(lines).rstrip() + "\n")


def main(argv):
    if len(argv) < 4:
        print("usage: python3 -m boreal.crossed CONFIG RUNS_FOLDER OUTPUT_STEM BENCH[@CORNER+CORNER]...",
              file=sys.stderr)
        return 2
    config, folder, stem, specs = Path(argv[0]), Path(argv[1]), Path(argv[2]), argv[3:]

    # Read the corners and limits
    corners = read_corners(config)
    limits = read_limits(LIMIT_FILES)

    # Read each bench's output, time and commit
    outputs = {}
    names = []
    for spec in specs:
        bench, own = bench_corners(spec, corners)
        print(f"crossed: reading {bench}", flush=True)
        runs, note = parse_bench((folder / f"{bench}.txt").read_text(), bench)
        cpu, wall = parse_time((folder / f"{bench}.time").read_text())
        commit = folder / f"{bench}.commit"
        if not commit.exists():
            commit = folder / "commit"
        outputs[bench] = {"runs": runs, "note": note, "cpu_s": cpu, "wall_s": wall, "corners": own,
                          "provenance": read_provenance(commit.read_text(), commit)}
        names.append(bench)
    records = reduce_runs(names, corners, outputs, limits)

    # Write the table
    stem.parent.mkdir(parents=True, exist_ok=True)
    write_csv(records, stem.with_suffix(".csv"))
    write_rst(records, names, corners, outputs, stem.with_suffix(".rst"))
    failed = [record for record in records if record["status"] == "failed"]
    missed = [record for record in records if record["status"] == "miss"]
    for record in failed + missed + [record for record in records if record["status"] == "stretch miss"]:
        print(f"crossed: {record['status']}: {record['bench']} {record['corner']} "
              f"{record['figure'] or record['note']} {shown(record['value'])}")
    print(f"crossed_runs = {sum(len(output['corners']) for output in outputs.values())}")
    print(f"crossed_failed = {len(failed)}")
    print(f"crossed_misses = {len(missed)}")
    print(f"crossed_cpu_s = {sum(output['cpu_s'] for output in outputs.values()):.0f}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
