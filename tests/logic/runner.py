"""Logic testbench runner."""

import ast
import json
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TIMESCALE = ("1ps", "1ps")
DEFAULT_TOPLEVEL = "rx_logic"


def rtl_sources(rtl_dir=ROOT / "rtl"):
    """Every SystemVerilog file of the logic, sorted by name."""
    files = sorted(Path(rtl_dir).glob("*.sv"))
    if not files:
        raise RuntimeError(f"no SystemVerilog sources in {rtl_dir}")
    return files


def module_toplevels(path):
    """Toplevels a testbench module runs on, each with its test-name filter or None.

    A module names one toplevel as TOPLEVEL = "name", or several as
    TOPLEVELS = {"name": "regular expression of its tests", ...}. A module
    that names neither runs on rx_logic.
    """
    path = Path(path)
    tree = ast.parse(path.read_text(), str(path))
    found = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            name = node.targets[0].id
            if name in ("TOPLEVEL", "TOPLEVELS"):
                try:
                    found[name] = ast.literal_eval(node.value)
                except ValueError:
                    raise ValueError(f"{path.name}: {name} must be a literal") from None
    if "TOPLEVEL" in found and "TOPLEVELS" in found:
        raise ValueError(f"{path.name}: give TOPLEVEL or TOPLEVELS, not both")
    if "TOPLEVELS" in found:
        toplevels = found["TOPLEVELS"]
        if not isinstance(toplevels, dict) or not toplevels:
            raise ValueError(f"{path.name}: TOPLEVELS must map toplevels to test filters")
        return [(str(top), str(pattern)) for top, pattern in toplevels.items()]
    top = found.get("TOPLEVEL", DEFAULT_TOPLEVEL)
    if not isinstance(top, str) or not top:
        raise ValueError(f"{path.name}: TOPLEVEL must be a module name")
    return [(top, None)]


def suites(folder=HERE):
    """(module, toplevel, filter) for every tb_*.py module of the folder."""
    found = []
    for path in sorted(Path(folder).glob("tb_*.py")):
        for top, pattern in module_toplevels(path):
            found.append((path.stem, top, pattern))
    if not found:
        raise RuntimeError(f"no tb_*.py testbench modules in {folder}")
    return found


def _runner():
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def _python_path():
    for folder in (str(ROOT), str(HERE)):
        if folder not in sys.path:
            sys.path.insert(0, folder)


def build(toplevel, build_dir, sources=None):
    """Compile the logic in Icarus for one toplevel; raises if the build fails."""
    build_dir = Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    sources = rtl_sources() if sources is None else [Path(source) for source in sources]
    runner = _runner()
    try:
        runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=build_dir,
                     timescale=TIMESCALE, always=True, log_file=build_dir / "build.log")
    except (RuntimeError, SystemExit) as error:
        log = (build_dir / "build.log").read_text(errors="replace") if (build_dir / "build.log").exists() else ""
        raise RuntimeError(f"Icarus could not build {toplevel}: {error}\n{log[-2000:]}") from None
    if not (build_dir / "sim.vvp").exists():
        raise RuntimeError(f"Icarus left no sim.vvp for {toplevel} in {build_dir}")
    return build_dir


def run(module, toplevel, build_dir, test_dir, test_filter=None, env=None, seed=1):
    """Run one testbench module on a built toplevel and return its results file.

    Raises RuntimeError when the simulator fails or leaves no results.
    """
    _python_path()
    test_dir = Path(test_dir)
    test_dir.mkdir(parents=True, exist_ok=True)
    results = test_dir / "results.xml"
    if results.exists():
        results.unlink()
    runner = _runner()
    try:
        runner.test(test_module=module, hdl_toplevel=toplevel, hdl_toplevel_lang="verilog", build_dir=build_dir, test_dir=test_dir,
                    results_xml=str(results), test_filter=test_filter, extra_env=dict(env or {}),
                    seed=seed, log_file=test_dir / "sim.log")
    except (RuntimeError, SystemExit) as error:
        raise RuntimeError(f"simulation of {module} on {toplevel} failed ({error}), log in {test_dir / 'sim.log'}") from None
    if not results.exists():
        raise RuntimeError(f"simulation of {module} on {toplevel} left no results, log in {test_dir / 'sim.log'}")
    return results


def read_results(path):
    """List of (case name, passed, reason) from a cocotb results file.

    A skipped case counts as failed, because a case that did not run is no pass.
    """
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise ValueError(f"cannot read results {path}: {error}") from None
    cases = []
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise ValueError(f"{path}: a test case has no name")
        module = case.get("classname") or ""
        full = f"{module}.{name}" if module else name
        verdict = [child for child in case if child.tag in ("failure", "error", "skipped")]
        if not verdict:
            cases.append((full, True, ""))
        else:
            child = verdict[0]
            reason = child.get("message") or child.tag
            if child.tag == "skipped":
                reason = "skipped"
            cases.append((full, False, reason))
    if not cases:
        raise ValueError(f"{path}: no test case in the results")
    return cases


def read_figures(path):
    """Figures recorded by the testbenches, as {name: [values]}."""
    figures = {}
    path = Path(path)
    if not path.exists():
        return figures
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name, value = record["figure"], float(record["value"])
        except (ValueError, KeyError, TypeError):
            raise ValueError(f"{path}:{number}: garbled figure record {line!r}") from None
        figures.setdefault(name, []).append(value)
    return figures


def run_all(work_dir, jobs=2, folder=HERE, sources=None, report=print):
    """Build and run every testbench module; returns (cases, figures).

    Raises RuntimeError when a build or a simulation fails, and ValueError
    when a result cannot be read.
    """
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    plan = suites(folder)

    # Build each toplevel once
    builds = {}
    for top in sorted({top for _, top, _ in plan}):
        report(f"building {top}")
        builds[top] = build(top, work_dir / top, sources)

    # Run the modules two at a time
    def one(entry):
        module, top, pattern = entry
        test_dir = work_dir / top / module
        figures = test_dir / "figures.jsonl"
        if figures.exists():
            figures.unlink()
        report(f"running {module} on {top}")
        results = run(module, top, builds[top], test_dir, pattern, {"LOGIC_FIGURES": str(figures)})
        cases = read_results(results)
        for name, passed, reason in cases:
            report(f"{name}: {'pass' if passed else 'FAIL ' + reason.splitlines()[0]}")
        return cases, read_figures(figures)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outcomes = list(pool.map(one, plan))

    cases, figures = [], {}
    for module_cases, module_figures in outcomes:
        cases.extend(module_cases)
        for name, values in module_figures.items():
            figures.setdefault(name, []).extend(values)
    return cases, figures

