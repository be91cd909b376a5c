"""Clock path delay against interpolator code."""

import re
import subprocess
from pathlib import Path

import numpy as np

from boreal.waves import crossings, finite_array, read_wrdata

CODES = 32
PERIOD_PS = 1000.0
STEP_PS = PERIOD_PS / CODES
EDGE_OFFSET_CODES = 8

# Bench clock phases (ps after I) and the run
PHASES_PS = {"cki": 0.0, "ckq": 250.0, "ckib": 500.0, "ckqb": 750.0}
EDGE_PS = 60.0
TSTOP_NS = 9.0
SETTLE_NS = 5.5
SETTLED_PS = 1.0
REFERENCE_PS = EDGE_PS / 2

# Wire loads as in the clock hierarchy, plus the flip-flop clock inputs that
# clk_d and clk_db drive in the lane
LOADS = """Cw_ki ki vss 15f
Cw_kib kib vss 15f
Cw_kq kq vss 15f
Cw_kqb kqb vss 15f
Cw_pdp pdp vss 5f
Cw_pdn pdn vss 5f
Cw_pep pep vss 5f
Cw_pen pen vss 5f
Cw_clk_d clk_d vss 40f
Cw_clk_db clk_db vss 30f
Cff_clk_d clk_d vss 35f
Cff_clk_db clk_db vss 10f"""

ERROR = re.compile(r"^\s*(error|fatal)\b|could not find|singular matrix|timestep too small|"
                   r"no such vector|unknown (subckt|model|parameter)", re.I | re.M)


def code_controls(code):
    """Quadrant selects and thermometer weights of one interpolator code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"code must be an integer, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0..{CODES - 1}")

    # Split the code into a quadrant and the units on the Q pair
    quadrant, k = divmod(int(code), 8)
    sel_i = 1 if quadrant in (1, 2) else 0
    sel_q = 1 if quadrant in (2, 3) else 0
    units = k if quadrant in (0, 2) else 8 - k
    return {"sel_i": sel_i, "sel_q": sel_q, "w": [1 if j < units else 0 for j in range(8)]}


def clock_delay(t, reference, output, level, settle=SETTLE_NS * 1e-9, period=PERIOD_PS * 1e-12,
                settled=SETTLED_PS * 1e-12):
    """Delay in ps from the reference's rising crossing to the output's, modulo one period.

    Only output edges after settle count. Every reference and output cycle
    must last one period within 2 %, and the settled delays must agree
    within settled, or the run is rejected.
    """
    t = finite_array(t, "t")
    reference = finite_array(reference, "reference")
    output = finite_array(output, "output")
    if not period > 0 or not settled > 0:
        raise ValueError("period and settled must be positive")

    # Find the rising edges of both clocks
    ref_edges = crossings(t, reference, level, "rise")
    out_edges = crossings(t, output, level, "rise")
    out_edges = out_edges[out_edges > settle]
    if len(ref_edges) < 2:
        raise ValueError(f"reference has {len(ref_edges)} rising crossings of {level:g} V, need 2")
    if len(out_edges) < 3:
        raise ValueError(f"output has {len(out_edges)} rising crossings of {level:g} V after "
                         f"{settle * 1e9:g} ns, need 3")

    # Check that both run at the clock period
    for name, edges in (("reference", ref_edges), ("output", out_edges)):
        cycles = np.diff(edges)
        if np.any(np.abs(cycles - period) > 0.02 * period):
            raise ValueError(f"{name} cycles of {cycles.min() * 1e12:.1f} to "
                             f"{cycles.max() * 1e12:.1f} ps, expected {period * 1e12:.1f} ps")

    # Fold each output edge onto the reference and check it settled
    delays = (out_edges - ref_edges[0]) % period
    delays = delays[0] + (delays - delays[0] + period / 2) % period - period / 2
    if np.ptp(delays) > settled:
        raise ValueError(f"delay moves by {np.ptp(delays) * 1e12:.2f} ps over the settled edges, "
                         f"more than {settled * 1e12:.2f} ps")
    return float(np.mean(delays) % period * 1e12)


def phase_figures(delays_ps):
    """Monotonicity, INL and steps of the 32 code delays over one cycle.

    Each step is the delay change to the next code, the wrap from the last
    code to code 0 included, folded into (-P/2, P/2]. The phase is monotonic
    when every step is positive and the steps add up to exactly one cycle.
    INL is taken against a line of the nominal slope (one cycle over the
    codes) whose offset is the least-squares best fit.
    """
    delays = finite_array(delays_ps, "delays_ps")
    if delays.size != CODES:
        raise ValueError(f"need {CODES} code delays, got {delays.size}")

    # Fold each step into half a period either way
    steps = (np.roll(delays, -1) - delays) % PERIOD_PS
    steps = np.where(steps > PERIOD_PS / 2, steps - PERIOD_PS, steps)
    turns = steps.sum() / PERIOD_PS

    # Unwrap the phase and fit the nominal line
    phase = delays[0] + np.concatenate([[0.0], np.cumsum(steps[:-1])])
    error = phase - STEP_PS * np.arange(CODES)
    error -= error.mean()
    return {
        "monotonic": int(bool(np.all(steps > 0)) and abs(turns - 1) < 1e-6),
        "inl_deg": float(np.abs(error).max() * 360.0 / PERIOD_PS),
        "step_max_ps": float(steps.max()),
        "step_min_ps": float(steps.min()),
        "turns": float(turns),
    }


def bench_clock_sources():
    """Bench quadrature clocks through 50 ohm, I rising from t = 0.

    Each starts from vdd/2 so that the operating point sits at the running
    averages of the interpolator bias and of the c2mos coupling nodes, which
    would otherwise take several ns to settle at ss_cold. The I source
    crosses vdd/2 at REFERENCE_PS.
    """
    sources = []
    high = PERIOD_PS / 2 - EDGE_PS
    for name, phase in PHASES_PS.items():
        if phase < PERIOD_PS / 2:
            pulse, start = f"0 {{vdd}} {phase:g}p", "{vdd/2}"
        else:
            pulse, start = f"{{vdd}} 0 {phase - PERIOD_PS / 2:g}p", "{-vdd/2}"
        sources.append(f"V{name} {name}_p 0 PULSE({pulse} {EDGE_PS:g}p {EDGE_PS:g}p {high:g}p {PERIOD_PS:g}p)")
        sources.append(f"V{name}_start {name}_s {name}_p PWL(0 {start} 10p 0)")
        sources.append(f"R{name} {name}_s {name} 50")
    return "\n".join(sources)


def prologue(header, netlist):
    """Models, cells, supply, bias and bench clocks of a clock-path deck."""
    return f"""* include
.include {header}
.include {netlist}

* supply and bias
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Xbias vdd vss nb_ctle nb_pi rx_bias

* bench clocks
{bench_clock_sources()}"""


def clock_path():
    """Four clkbuf, both interpolators and the data c2mos, with a sampler on each output."""
    weights = {prefix: " ".join(f"{prefix}w{j}" for j in range(8)) for prefix in "de"}
    return f"""* clock path
Xbi cki ki vdd vss clkbuf
Xbib ckib kib vdd vss clkbuf
Xbq ckq kq vdd vss clkbuf
Xbqb ckqb kqb vdd vss clkbuf
Xpd ki kib kq kqb dsel_i dsel_q {weights['d']} nb_pi pdp pdn vdd vss pi
Xpe ki kib kq kqb esel_i esel_q {weights['e']} nb_pi pep pen vdd vss pi
Xcd pdp pdn clk_d clk_db vdd vss c2mos

* samplers on clk_d and clk_db, inputs at the front end's common mode
Vsa_p sa_p 0 1.25
Vsa_n sa_n 0 1.24
Xsd sa_p sa_n clk_d sd_p sd_n vdd vss strongarm
Xso sa_p sa_n clk_db so_p so_n vdd vss strongarm

* wire and flip-flop clock loads
{LOADS}"""


def bench_deck(code, header, netlist, data_file):
    """Bench clocks, four clkbuf, both interpolators and the data c2mos, loaded by samplers."""
    data = code_controls(code)
    edge = code_controls((code + EDGE_OFFSET_CODES) % CODES)

    # Hold both interpolator codes, the edge one 8 codes later
    controls = []
    for prefix, setting in (("d", data), ("e", edge)):
        controls.append(f"V{prefix}sel_i {prefix}sel_i 0 {{{setting['sel_i']}*vdd}}")
        controls.append(f"V{prefix}sel_q {prefix}sel_q 0 {{{setting['sel_q']}*vdd}}")
        controls += [f"V{prefix}w{j} {prefix}w{j} 0 {{{w}*vdd}}" for j, w in enumerate(setting["w"])]

    return f"""* Clock path at code {code}

{prologue(header, netlist)}

* interpolator codes
{chr(10).join(controls)}

{clock_path()}

.tran 1p {TSTOP_NS:g}n 0 2p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(cki_s) v(clk_d)
let ref = v(cki_s)
let out = v(clk_d)
wrdata {data_file} ref out
.endc
.end
"""


def run_code(code, header, netlist, work):
    """Simulate one code and return its delay in ps."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for path, name in ((header, "header"), (netlist, "netlist")):
        if not path or not Path(path).is_file():
            raise ValueError(f"{name} file {path!r} is missing")

    # Write and run the deck
    stem = f"code{code:02d}"
    data_file = work / f"{stem}.txt"
    data_file.unlink(missing_ok=True)
    deck = work / f"{stem}.sp"
    deck.write_text(bench_deck(code, Path(header).resolve(), Path(netlist).resolve(), data_file.name))
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    except OSError as error:
        raise RuntimeError(f"ngspice did not run on code {code}: {error}") from None
    log = run.stdout + run.stderr
    (work / f"{stem}.log").write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on code {code} (exit {run.returncode}), see {work / stem}.log")
    problem = ERROR.search(log)
    if problem:
        raise RuntimeError(f"ngspice reported '{problem.group(0).strip()}' on code {code}, "
                           f"see {work / stem}.log")

    # Read the run and check it reached the end
    t, vectors = read_wrdata(data_file, ["ref", "out"])
    if t[-1] < 0.999 * TSTOP_NS * 1e-9:
        raise RuntimeError(f"code {code} stopped at {t[-1] * 1e9:.3f} ns of {TSTOP_NS:g} ns")
    vdd = vectors["ref"].max()
    if not vdd > 1.0:
        raise RuntimeError(f"code {code}: bench clock peaks at {vdd:.3f} V")
    return clock_delay(t, vectors["ref"], vectors["out"], vdd / 2, settle=SETTLE_NS * 1e-9)


def code_delays(header, netlist, work, report=print):
    """Delay in ps from the bench I clock to clk_d for each of the 32 codes."""
    delays = []
    for code in range(CODES):
        delays.append(run_code(code, header, netlist, work))
        if report:
            report(f"code {code:2d}: {delays[-1]:7.2f} ps")
    return delays
