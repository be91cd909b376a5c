"""Clock path delay against interpolator code."""

import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from boreal import headroom, solver
from boreal.waves import crossings, finite_array, finite_number, read_wrdata, waveform

CODES = 32
PERIOD_PS = 1000.0
STEP_PS = PERIOD_PS / CODES
EDGE_OFFSET_CODES = 8

# Bench clock phases (ps after I) and the run
PHASES_PS = {"cki": 0.0, "ckq": 250.0, "ckib": 500.0, "ckqb": 750.0}
SETTLE_NS = 5.0
SETTLED_PS = 1.0

# Bench clock shape
# Each source is a clipped sine, vdd/2 (1 + tanh(g sin wt)), with 48 ps from
# 10 to 90 %, as a 60 ps linear ramp has. A PULSE source puts a breakpoint at
# every corner, sixteen a nanosecond for four phases, and the time step starts
# small again after each. The clipped sine has none: pi_step's wrap pattern at
# tt took 91 CPU s in place of 207 s, and every code delay of the sweep moved
# by less than 0.5 ps.
EDGE_10_90_PS = 48.0
REFERENCE_PS = 30.0
CLIP_GAIN = 2 * np.arctanh(0.8) / (2 * np.pi * EDGE_10_90_PS / PERIOD_PS)

# Sweep timing
# After a code step clk_d keeps its old delay for about 1.2 ns, and is within
# 2 ps of the new one 1.8 ns after the update at tt and 2.6 ns at ss_hot and
# ss_cold. A slower tail follows, +0.8 to +1.6 ps at 2.7 ns and -0.3 ps at
# 4.7 ns at ss_cold, so each code is still read from 3 ns after its last
# update, but over one edge in place of two. Every step lasts whole
# nanoseconds, which keeps each update at its place in the clock cycle and so
# the control-to-clock delays, and steps of 3 ns would read some codes 2.6 ns
# after their update. Against two edges and the first update at 7 ns, this
# moved the 32 code delays of the pi bench by at most 0.07 ps at tt, 0.31 ps
# at ss_hot, 0.41 ps at ss_cold and 0.08 ps at ff_cold, INL by 0.07 degree,
# the steps and dcd by 0.33 ps and control-to-clock by 0.1 ps, and cut the
# run from 165 to 133 ns.
FIRST_UPDATE_NS = 6.0
UPDATE_GAP_NS = 1.0
SETTLE_STEP_NS = 3.0
MEASURE_NS = 1.0
MEASURE_EDGES = 1
GUARD_PS = 100.0
CONTROL_EDGE_PS = 100.0
TMAX_PS = 11.0

# Solver settings of the clock-path decks
# In the first 20 ns of the sweep at tt, these moved the clk_d crossings by at
# most 0.1 ps and cut the CPU time from 86 to 68 s. Against a 5 ps step limit,
# 10 ps moved every code delay of the sweep at tt by 0.34 ps on average and by
# 0.08 ps more at most, and saved a third. A 20 ps limit moved them by 2.4 ps.
# The sweep takes a time point about every 10 ps, so its CPU follows the step
# limit. 15 ps moved 18 code delays at tt by more than 1 ps against 7.5 ps,
# and at ss_cold code 4 moved by 1.34 ps within its window (make converge at
# commit 78ac787). 12 ps moved code 29 by 0.97 ps at tt and 1.0 ps at ss_cold,
# at the 1 ps tolerance (a make converge run on commit f17b4d2, not kept).
# 11 ps moves every code delay by at most 0.74 ps against 5.5 ps and takes
# about a tenth fewer time points than 10 ps.
SPICE_OPTIONS = "klu vntol=1e-4 abstol=1e-9 chgtol=1e-13"

# The kit's own ngspice settings, which signoff's deck runs use as well
KIT_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

CONTROLS = ["sel_i", "sel_q"] + [f"w{j}" for j in range(8)]
SWEEP_VECTORS = ["ref", "ckd", "ckdb", "cke", "ckeb", "pid"]
TIMING_VECTORS = ["ref", "ckd", "c250", "c125", "load", "q0", "q1", "q2", "q3"]

# Timing run
# The divider and the demux run at one data code, stepped down by one and
# back. Updates land about 150 ps before a clk_d edge, close to where the
# sweep at tt found its slowest control-to-clock response, and the step
# back lands shortly before a load edge at tt and ss_cold, where a step
# stretches the load-to-capture time most.
TIMING_CODE = 18
TIMING_STEPS = (-1, 1)

# The timing run keeps its own update times, which put the step back just
# before a load edge. Its length is set by the words it reads, not by the
# clock's settling. clk250 takes each word within 2.6 ns of its load, so
# the run ends WORD_TAIL_NS after the load that follows the step back, and
# the figures fail when that load is not read. Ending 3 and 5 ns after the
# step back both left it out, and capture_after_load_ps read about 27 ps
# short at tt, ss_hot and ss_cold.
TIMING_START_NS = 8.0
TIMING_FIRST_UPDATE_NS = 10.0
TIMING_SETTLE_STEP_NS = 6.0
TIMING_MEASURE_NS = 2.0
TIMING_TAIL_NS = 4.5
LOAD_PERIOD_NS = 4.0
WORD_TAIL_NS = 3.0
LEAST_LOADS = 2

# At ss_cold the first loads after start-up still carried part of the
# operating point's word in the timing run, the second as late as 9.4 ns,
# so the word is read from 10 ns.
WORD_START_NS = 10.0

# Clock wires
# Every clock wire, the branches to each demux and divider clock input
# included, comes from the file that rx_clocks and the lane include, so the
# decks and the lane see the same wire on each clock.
CELLS = Path(__file__).resolve().parents[1] / "cells"
CLOCK_WIRES = CELLS / "rx_clock_wires.sp"
WIRES = "Xwires ki kib kq kqb nb_pi pdp pdn pep pen clk_d clk_db vss clock_wires"
EDGE_WIRES = "Xedgewires clk_e clk_eb vss edge_clock_wires"
WORD_WIRES = "Xwordwires ld vss word_clock_wires"

# Clock inputs that a deck leaves out
# Each clock input of clkdiv and demux4 is one minimum inverter (0.42/0.84 um
# by 0.15 um). A charge run of the two cells at tt drew 2.9 fC into each
# input per rising edge, or 1.6 fF, and each left-out input is a capacitor of
# that size. Its wire is already in the clock wires. In the lane clk_d drives
# the ck of four demuxes, the ckin of two and the divider, and clk_db the
# ckin of two. No deck holds the three other demuxes.
GATE = "1.6f"
LANE_GATES = f"""Cg_demux_ck clk_d vss {GATE}
Cg_demux_ck2 clk_d vss {GATE}
Cg_demux_ck3 clk_d vss {GATE}
Cg_demux_ckin clk_d vss {GATE}
Cg_demux_ckin2 clk_d vss {GATE}
Cg_demux_ckin3 clk_db vss {GATE}"""

# The edge c2mos drives only the two edge samplers. The edge demuxes clock
# on clk_d and clk_db, whose loads the clock wires already hold. In the sweep this
# path adds 16 % to the transistors, 15 % to the equations and 7 % to the
# Newton iterations. An 11.9 fF capacitor in place of each edge sampler
# (21.3 fC a clock edge at tt) moved the edge delays by up to 0.33 ps at tt
# and 0.65 ps at ss_cold, so the real samplers are kept.
EDGE_PATH = """* edge c2mos, and the edge samplers on clk_e and clk_eb
Xce pep pen clk_e clk_eb vdd vss c2mos
Xse sa_p sa_n clk_e se_p se_n vdd vss strongarm
Xseb sa_p sa_n clk_eb seb_p seb_n vdd vss strongarm"""

WORD_CLOCK_LOADS = """Cl_clk250 clk250 vss 50f
Cl_clk250b clk250b vss 50f
Cl_clk125 clk125 vss 50f"""

WORD_PATH = """* divider and the data-even demux, whose word clk125 toggles
Xdiv clk_d clk500 clk250 clk250b clk125 ld vdd vss clkdiv
Xdm clk125 clk_db clk_d ld q0 q1 q2 q3 vdd vss demux4
Cl_q0 q0 vss 15f
Cl_q1 q1 vss 15f
Cl_q2 q2 vss 15f
Cl_q3 q3 vss 15f"""

DIVIDER_ONLY = f"""* divider, and the data-even demux's clock inputs
Xdiv clk_d clk500 clk250 clk250b clk125 ld vdd vss clkdiv
Cg_demux_ck0 clk_d vss {GATE}
Cg_demux_ckin0 clk_db vss {GATE}"""

CLOCK_INPUTS = f"""* divider and data-even demux clock inputs
Cg_div_ck clk_d vss {GATE}
Cg_demux_ck0 clk_d vss {GATE}
Cg_demux_ckin0 clk_db vss {GATE}"""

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
                settled=SETTLED_PS * 1e-12, least=3):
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
    if len(out_edges) < least:
        raise ValueError(f"output has {len(out_edges)} rising crossings of {level:g} V after "
                         f"{settle * 1e9:g} ns, need {least}")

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
    average of the interpolator bias, which would otherwise take several ns
    to settle at ss_cold. The I source
    crosses vdd/2 rising at REFERENCE_PS.
    """
    sources = []
    for name, phase in PHASES_PS.items():
        rising = phase < PERIOD_PS / 2
        delay = (phase if rising else phase - PERIOD_PS / 2) + REFERENCE_PS
        sign = "+" if rising else "-"
        start = "{vdd/2}" if rising else "{-vdd/2}"
        sources.append(f"B{name} {name}_p 0 V = {{vdd}} * (0.5 {sign} 0.5 * tanh({CLIP_GAIN:.4f} * "
                       f"sin(2 * pi * {1e3 / PERIOD_PS:g}e9 * (time - {delay:g}e-12))))")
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


def clock_path(demux=True, divider=True, edge=False):
    """Clock buffers, both interpolators, the data c2mos and what clk_d drives in the lane.

    Without demux, the data-even demux's two clock inputs become capacitors
    of one gate and q0..q3 are left out. Without divider too, the divider's
    clock input becomes one as well. With edge, the edge c2mos and
    what clk_e and clk_eb drive in the lane are added.
    """
    if demux and not divider:
        raise ValueError("the demux needs the divider's clk125 and ld")
    if demux:
        word_path = WORD_PATH
    else:
        word_path = DIVIDER_ONLY if divider else CLOCK_INPUTS
    wires = [WIRES] + ([EDGE_WIRES] if edge else []) + ([WORD_WIRES] if divider else [])
    loads = f"{LANE_GATES}\n{WORD_CLOCK_LOADS}" if divider else LANE_GATES
    edge_path = f"\n\n{EDGE_PATH}" if edge else ""
    wire_lines = "\n".join(wires)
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
Xso sa_p sa_n clk_db so_p so_n vdd vss strongarm{edge_path}

{word_path}

* clock wires as in the lane
.include {CLOCK_WIRES}
{wire_lines}

* the other demuxes' clock inputs, flip-flop and logic loads
{loads}"""


def control_level(setting, name):
    if name.startswith("w"):
        return setting["w"][int(name[1:])]
    return setting[name]


def control_sources(prefix, start, updates, times_ps):
    """PWL sources for one interpolator's sel_i, sel_q and w0..w7, changing at each update."""
    if len(updates) != len(times_ps):
        raise ValueError(f"{len(updates)} updates but {len(times_ps)} times")
    sources = []
    for name in CONTROLS:
        level = control_level(start, name)
        points = [f"0 {{{level}*vdd}}"]
        for setting, at in zip(updates, times_ps):
            new = control_level(setting, name)
            if new != level:
                points.append(f"{at:.2f}p {{{level}*vdd}} {at + CONTROL_EDGE_PS:.2f}p {{{new}*vdd}}")
                level = new
        lines = [f"V{prefix}{name} {prefix}{name} 0 PWL("]
        lines += [f"+ {point}" for point in points]
        sources.append("\n".join(lines) + " )")
    return "\n".join(sources)


def step_updates(code_from, code_to, at_ps):
    """Data and edge settings of one code step, one per update from at_ps.

    The edge interpolator runs EDGE_OFFSET_CODES ahead and must take as many
    updates as the data one.
    """
    # pistep imports this module, so it is imported here
    from boreal.pistep import update_sequence

    data = update_sequence(code_from, code_to)
    edge = update_sequence((code_from + EDGE_OFFSET_CODES) % CODES, (code_to + EDGE_OFFSET_CODES) % CODES)
    if len(data) != len(edge):
        raise ValueError(f"step to code {code_to} takes {len(data)} data but {len(edge)} edge updates")
    return [(at_ps + k * UPDATE_GAP_NS * 1e3, d, e) for k, (d, e) in enumerate(zip(data, edge))]


def sweep_plan():
    """Updates and measuring window of every code as the sweep steps 0 to 31.

    Each step follows the two-update sign rule, the edge interpolator 8
    codes ahead of the data one. A code's window opens once its last
    update has settled and holds MEASURE_NS of clk_d edges.
    """
    plan = [{"code": 0, "updates": [], "start_ps": SETTLE_NS * 1e3, "end_ps": FIRST_UPDATE_NS * 1e3}]
    at = FIRST_UPDATE_NS * 1e3
    for code in range(1, CODES):
        updates = step_updates(code - 1, code, at)
        start = updates[-1][0] + SETTLE_STEP_NS * 1e3
        plan.append({"code": code, "updates": updates, "start_ps": start,
                     "end_ps": start + MEASURE_NS * 1e3})
        at = start + MEASURE_NS * 1e3
    return plan


def timing_plan(code=TIMING_CODE, steps=TIMING_STEPS):
    """Updates and windows of the timing run, which steps one code and back.

    Every code but the last gets a measuring window, later than the sweep's. The
    run ends TIMING_TAIL_NS after the last update, long enough for the clock
    to follow it, and late enough to capture LEAST_LOADS words read from
    WORD_START_NS.
    """
    if not steps or sum(steps) % CODES:
        raise ValueError(f"steps {steps} must return to the starting code")
    plan = [{"code": code, "updates": [], "start_ps": TIMING_START_NS * 1e3,
             "end_ps": TIMING_FIRST_UPDATE_NS * 1e3}]
    at = TIMING_FIRST_UPDATE_NS * 1e3
    for n, step in enumerate(steps):
        target = (plan[-1]["code"] + step) % CODES
        updates = step_updates(plan[-1]["code"], target, at)
        entry = {"code": target, "updates": updates}
        if n < len(steps) - 1:
            entry["start_ps"] = updates[-1][0] + TIMING_SETTLE_STEP_NS * 1e3
            entry["end_ps"] = entry["start_ps"] + TIMING_MEASURE_NS * 1e3
            at = entry["end_ps"]
        plan.append(entry)
    stop = max(plan[-1]["updates"][-1][0] + TIMING_TAIL_NS * 1e3,
               (WORD_START_NS + LEAST_LOADS * LOAD_PERIOD_NS + WORD_TAIL_NS) * 1e3)
    return {"code": code, "entries": plan, "stop_ps": stop}


VECTOR_NODES = {"ref": "v(cki_s)", "ckd": "v(clk_d)", "ckdb": "v(clk_db)", "cke": "v(clk_e)",
                "ckeb": "v(clk_eb)", "pid": "v(pdp) - v(pdn)",
                "c250": "v(clk250)", "c125": "v(clk125)", "load": "v(ld)",
                **{f"q{k}": f"v(q{k})" for k in range(4)}}


def stepped_deck(title, header, netlist, data_file, entries, stop_ps, names, word_path, tmax_ps=TMAX_PS,
                 edge=False, probes=None, before_run=""):
    """A clock path transient that applies the updates of entries from the first entry's code.

    probes maps more vector names to expressions, and before_run holds
    control lines for the operating point ahead of the transient.
    """
    from boreal.pistep import setting

    updates = [u for entry in entries for u in entry["updates"]]
    times = [at for at, _, _ in updates]
    first = entries[0]["code"]
    controls = "\n".join([
        control_sources("d", setting(first), [d for _, d, _ in updates], times),
        control_sources("e", setting((first + EDGE_OFFSET_CODES) % CODES), [e for _, _, e in updates], times)])
    expressions = dict({name: VECTOR_NODES[name] for name in names}, **(probes or {}))
    vectors = "\n".join(f"let {name} = {expression}" for name, expression in expressions.items())
    return f"""* {title}

{prologue(header, netlist)}

* interpolator codes
* Both codes step together with 100 ps edges, the edge code 8 ahead.
{controls}

{clock_path(demux=word_path, divider=word_path, edge=edge)}

.options {solver.options(SPICE_OPTIONS)}
.tran 1p {stop_ps:.0f}p 0 {solver.step_limit_ps(tmax_ps):g}p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{before_run}
run
{vectors}
wrdata {data_file} {" ".join(expressions)}
.endc
.end
"""


def sweep_deck(header, netlist, data_file, tmax_ps=TMAX_PS, probes=None, before_run=""):
    """One transient that steps both interpolators through all 32 codes, each into its c2mos and samplers."""
    plan = sweep_plan()
    return stepped_deck("Clock path sweep over 32 codes", header, netlist, data_file, plan,
                        plan[-1]["end_ps"] + GUARD_PS, SWEEP_VECTORS, False, tmax_ps, edge=True,
                        probes=probes, before_run=before_run)


def timing_deck(header, netlist, data_file, plan=None, tmax_ps=TMAX_PS):
    """A short transient with the divider and the data-even demux at one code."""
    plan = plan or timing_plan()
    return stepped_deck(f"Clock path timing at code {plan['code']}", header, netlist, data_file,
                        plan["entries"], plan["stop_ps"] + GUARD_PS, TIMING_VECTORS, True, tmax_ps)


CELL_VECTORS = ["ref", "pid"]


def cell_deck(header, netlist, data_file, cells, tmax_ps=TMAX_PS):
    """The sweep on the data interpolator alone, its clocks through clkbuf and its outputs into c2mos.

    The netlist holds the interpolator; clkbuf, c2mos and the bias cell come
    from the schematic files in cells. The wires between the blocks keep
    the loads that the lane gives them, and each clkbuf drives a second
    interpolator, 8 codes ahead, as in the lane and the clock-path sweep.
    """
    from boreal.pistep import setting

    plan = sweep_plan()
    updates = [u for entry in plan for u in entry["updates"]]
    times = [at for at, _, _ in updates]
    first = plan[0]["code"]
    controls = "\n".join([
        control_sources("d", setting(first), [d for _, d, _ in updates], times),
        control_sources("e", setting((first + EDGE_OFFSET_CODES) % CODES), [e for _, _, e in updates], times)])
    weights = {prefix: " ".join(f"{prefix}w{j}" for j in range(8)) for prefix in "de"}
    cells = Path(cells)
    vectors = "\n".join(f"let {name} = {VECTOR_NODES[name]}" for name in CELL_VECTORS)
    return f"""* Interpolator alone, sweep over 32 codes

{prologue(header, netlist)}
.include {cells / 'rx_bias.sp'}
.include {cells / 'clkbuf.sp'}
.include {cells / 'c2mos.sp'}

* interpolator codes, stepped with 100 ps edges
{controls}

* clock buffers, the interpolator and its c2mos load
Xbi cki ki vdd vss clkbuf
Xbib ckib kib vdd vss clkbuf
Xbq ckq kq vdd vss clkbuf
Xbqb ckqb kqb vdd vss clkbuf
Xpd ki kib kq kqb dsel_i dsel_q {weights['d']} nb_pi pdp pdn vdd vss pi
Xcd pdp pdn clk_d clk_db vdd vss c2mos

* second interpolator on the clock buffers
* In the lane every clkbuf drives the data and the edge interpolator. With one
* load its edges are faster, and the steps in mid-quadrant grow at ff_cold.
Xpe ki kib kq kqb esel_i esel_q {weights['e']} nb_pi pep pen vdd vss pi

* wires between the blocks
Cw_ki ki vss 15f
Cw_kib kib vss 15f
Cw_kq kq vss 15f
Cw_kqb kqb vss 15f
Cw_pdp pdp vss 5f
Cw_pdn pdn vss 5f
Cw_pep pep vss 5f
Cw_pen pen vss 5f

.options {solver.options(SPICE_OPTIONS)}
.tran 1p {plan[-1]['end_ps'] + GUARD_PS:.0f}p 0 {solver.step_limit_ps(tmax_ps):g}p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
{vectors}
wrdata {data_file} {" ".join(CELL_VECTORS)}
.endc
.end
"""


def cell_sweep(header, netlist, cells, work, vdd):
    """Code delays (s) of the interpolator alone, at the rising zero crossing of its own output."""
    vdd = finite_number(vdd, "vdd")
    plan = sweep_plan()
    t, vectors, cpu = simulate_stepped(header, netlist, work, "cell",
                                       lambda h, n, data: cell_deck(h, n, data, cells), CELL_VECTORS,
                                       plan[-1]["end_ps"] + GUARD_PS)
    return {"code_delay_s": cell_delays(t, vectors, vdd, plan), "cpu_s": cpu}


def cell_delays(t, vectors, vdd, plan):
    """Delay (s) from the bench clock to the rising zero crossing of pdp - pdn, for each code of plan."""
    level = finite_number(vdd, "vdd") / 2

    # Lift the differential output by vdd/2 so that both cross the one level
    delays = code_delays_from_sweep(t, vectors["ref"], vectors["pid"] + level, level, plan)
    return np.array(delays) * 1e-12


def run_deck(deck, stem, work):
    """Run one deck in work and return ngspice's log and CPU seconds."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{stem}.sp").write_text(deck)
    (work / ".spiceinit").write_text(KIT_INIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        run = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=work, capture_output=True, text=True)
    except OSError as error:
        raise RuntimeError(f"ngspice did not run on {stem}: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log = run.stdout + run.stderr
    (work / f"{stem}.log").write_text(log)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on {stem} (exit {run.returncode}), see {work / stem}.log")
    problem = ERROR.search(log)
    if problem:
        raise RuntimeError(f"ngspice reported '{problem.group(0).strip()}' on {stem}, see {work / stem}.log")
    return log, cpu


def simulate_stepped(header, netlist, work, stem, deck_of, names, stop_ps):
    """Run one stepped deck and return its waveforms and CPU seconds."""
    for path, name in ((header, "header"), (netlist, "netlist")):
        if not path or not Path(path).is_file():
            raise ValueError(f"{name} file {path!r} is missing")
    work = Path(work)
    data_file = work / f"{stem}.txt"
    data_file.unlink(missing_ok=True)
    _, cpu = run_deck(deck_of(Path(header).resolve(), Path(netlist).resolve(), data_file.name), stem, work)

    # Read the run and check it reached the end
    t, vectors = read_wrdata(data_file, names)
    stop = stop_ps * 1e-12
    if t[-1] < stop - 1e-12:
        raise RuntimeError(f"{stem} stopped at {t[-1] * 1e9:.3f} ns of {stop * 1e9:g} ns")
    return t, vectors, cpu


def sweep(header, netlist, work, vdd, saturation=False):
    """Simulate the sweep and return the clock path's figures (SI units).

    With saturation, the worst Vds - Vdsat of the interpolator mirrors and
    the c2mos tail and load supply is added, read from the devices that the
    netlist holds: sat_margin_v over each code's settled window and
    step_sat_margin_v over the whole run, code steps included.
    """
    vdd = finite_number(vdd, "vdd")
    plan = sweep_plan()
    if not saturation:
        t, vectors, cpu = simulate_stepped(header, netlist, work, "sweep", sweep_deck, SWEEP_VECTORS,
                                           plan[-1]["end_ps"] + GUARD_PS)
        return dict(sweep_figures(t, vectors, vdd, plan), cpu_s=cpu)

    # Probe every tail and mirror, vdsat at the operating point and Vds over the run
    if not netlist or not Path(netlist).is_file():
        raise ValueError(f"netlist file {netlist!r} is missing")
    entries = headroom.plan(Path(netlist).read_text())
    probes = {f"hr{k}": entry["vds"] for k, entry in enumerate(entries)}

    def deck(h, n, data):
        return sweep_deck(h, n, data, probes=probes, before_run=headroom.op_lines(entries))

    t, vectors, cpu = simulate_stepped(header, netlist, work, "sweep", deck, SWEEP_VECTORS + list(probes),
                                       plan[-1]["end_ps"] + GUARD_PS)
    vdsat = headroom.read_vdsat((Path(work) / "sweep.log").read_text(), entries)
    settled = [(entry["start_ps"] * 1e-12, entry["end_ps"] * 1e-12) for entry in plan]
    stepping = [(plan[0]["start_ps"] * 1e-12, t[-1])]
    return dict(sweep_figures(t, vectors, vdd, plan), cpu_s=cpu,
                sat_margin_v=headroom.margins(t, vectors, entries, vdsat, settled),
                step_sat_margin_v=headroom.margins(t, vectors, entries, vdsat, stepping))


def timing(header, netlist, work, vdd):
    """Simulate the timing run and return the divider, demux and loop figures (SI units)."""
    vdd = finite_number(vdd, "vdd")
    plan = timing_plan()
    t, vectors, cpu = simulate_stepped(header, netlist, work, "timing", timing_deck, TIMING_VECTORS,
                                       plan["stop_ps"] + GUARD_PS)
    return dict(timing_figures(t, vectors, vdd, plan), cpu_s=cpu)


def bench_reference(t, reference, level):
    ref_edges = crossings(t, reference, level, "rise")
    if len(ref_edges) < 2:
        raise ValueError("the bench clock does not run")
    return ref_edges[0]


def update_changes(entries):
    """Time (s) at which each entry's first update is half way through its ramp."""
    return np.array([entry["updates"][0][0] + CONTROL_EDGE_PS / 2 for entry in entries]) * 1e-12


def sweep_figures(t, vectors, vdd, plan):
    """Code delays, duty cycle, slopes and control-to-clock delay from one sweep's waveforms."""
    level = vdd / 2
    period = PERIOD_PS * 1e-12
    reference = bench_reference(t, vectors["ref"], level)

    # Read each code's delay, duty cycle and slopes in its window
    delays = np.array(code_delays_from_sweep(t, vectors["ref"], vectors["ckd"], level, plan)) * 1e-12
    dcd, clock_slope, pi_slope = [], [], []
    for entry in plan:
        part_t, part = window(t, vectors, entry["start_ps"] * 1e-12, (entry["end_ps"] + GUARD_PS) * 1e-12)
        dcd.append(duty_distortion(part_t, part["ckd"], part["ckdb"], level, period))
        clock_slope.append(crossing_slopes(part_t, part["ckd"], level, 0.2 * vdd).min())
        pi_slope.append(crossing_slopes(part_t, part["pid"], 0.0, 0.2 * np.ptp(part["pid"])).min())
    dcd = np.array(dcd)

    # Time each code change at the control pins to the clock edge that follows it
    clock_edges = crossings(t, vectors["ckd"], level, "rise")
    control = control_to_clock(clock_edges, reference, update_changes(plan[1:]), delays[:-1], delays[1:],
                               period)

    figures = {
        "reference_s": float(reference),
        "code_delay_s": delays,
        "code_dcd_s": dcd,
        "dcd_s": float(dcd[np.argmax(np.abs(dcd))]),
        "clk_slope_v_per_s": float(min(clock_slope)),
        "pi_slope_v_per_s": float(min(pi_slope)),
        "control_to_clock_s": float(control.max()),
    }
    figures.update(edge_figures(t, vectors, level, plan, delays))
    return figures


def edge_figures(t, vectors, level, plan, data_delays, period=PERIOD_PS * 1e-12):
    """Edge clock delay and duty cycle for each edge code, from the windows of a sweep.

    Each window holds the edge code EDGE_OFFSET_CODES ahead of its data
    code, so the plan must visit every data code once. clk_e must rise
    within an eighth of a cycle of a quarter cycle after clk_d, which
    catches clk_e and clk_eb swapped.
    """
    codes = [(entry["code"] + EDGE_OFFSET_CODES) % CODES for entry in plan]
    if sorted(codes) != list(range(CODES)):
        raise ValueError(f"the sweep holds {len(set(codes))} of the {CODES} edge codes")

    # Read clk_e and clk_eb in each window
    try:
        delays = np.array(code_delays_from_sweep(t, vectors["ref"], vectors["cke"], level, plan)) * 1e-12
    except ValueError as error:
        raise ValueError(f"clk_e: {error}") from None
    dcd = []
    for entry in plan:
        part_t, part = window(t, vectors, entry["start_ps"] * 1e-12, (entry["end_ps"] + GUARD_PS) * 1e-12)
        try:
            dcd.append(duty_distortion(part_t, part["cke"], part["ckeb"], level, period))
        except ValueError as error:
            raise ValueError(f"clk_eb at data code {entry['code']}: {error}") from None

    # Check the quarter-cycle spacing from clk_d
    spacing = fold(delays - np.asarray(data_delays) - period / 4, period)
    worst = int(np.argmax(np.abs(spacing)))
    if abs(spacing[worst]) > period / 8:
        raise ValueError(f"clk_e at edge code {codes[worst]} rises {spacing[worst] * 1e12:.1f} ps from a "
                         f"quarter cycle after clk_d at code {plan[worst]['code']}")

    # Order by edge code
    table, table_dcd = np.empty(CODES), np.empty(CODES)
    table[codes], table_dcd[codes] = delays, dcd
    return {
        "edge_code_delay_s": table,
        "edge_code_dcd_s": table_dcd,
        "edge_dcd_s": float(table_dcd[np.argmax(np.abs(table_dcd))]),
    }


def timing_figures(t, vectors, vdd, plan):
    """Word clock skew, demux timing and control-to-clock delay from one timing run."""
    level = vdd / 2
    period = PERIOD_PS * 1e-12
    reference = bench_reference(t, vectors["ref"], level)
    entries = plan["entries"]

    # Read the delay of each code that holds a window
    measured = [entry for entry in entries if "start_ps" in entry]
    delays = code_delays_from_sweep(t, vectors["ref"], vectors["ckd"], level, measured)
    delay_of = {entry["code"]: delay * 1e-12 for entry, delay in zip(measured, delays)}
    missing = sorted({entry["code"] for entry in entries} - set(delay_of))
    if missing:
        raise ValueError(f"code {missing[0]} is never measured in a window")

    # Time the word clocks and the demux once the first words are flushed
    settled = t >= WORD_START_NS * 1e-9
    t_on = t[settled]
    on = {name: v[settled] for name, v in vectors.items()}
    skew = skew_after(t_on, on["c250"], on["c125"], level)
    last_update = entries[-1]["updates"][-1][0] * 1e-12
    loads = counted_loads(load_edges(t_on, on["ckd"], on["load"], level), t_on[-1], last_update)
    word = word_settling(t_on, loads, {f"q{k}": on[f"q{k}"] for k in range(4)}, level)
    clk250 = crossings(t_on, on["c250"], level, "rise")
    capture = first_edge_after(clk250, loads + word) - loads

    # Time each code change at the control pins to the clock edge that follows it
    before = [delay_of[entry["code"]] for entry in entries[:-1]]
    after = [delay_of[entry["code"]] for entry in entries[1:]]
    clock_edges = crossings(t, vectors["ckd"], level, "rise")
    control = control_to_clock(clock_edges, reference, update_changes(entries[1:]), before, after, period)

    return {
        "timing_code_delay_s": np.array([delay_of[entry["code"]] for entry in measured]),
        "clk125_skew_s": float(skew[np.argmax(np.abs(skew))]),
        "load_to_word_s": float(word.max()),
        "capture_after_load_s": float(capture.max()),
        "control_to_clock_s": float(control.max()),
        "load_edges": int(loads.size),
    }


def counted_loads(loads, end, last_update):
    """Load edges whose words the run reads, which must include one after the last update."""
    loads = np.asarray([] if loads is None else loads, dtype=float)
    if loads.ndim != 1 or not np.all(np.isfinite(loads)):
        raise ValueError("load edges must be a list of finite times")
    counted = loads[loads < end - WORD_TAIL_NS * 1e-9]
    if counted.size < LEAST_LOADS:
        raise ValueError(f"{counted.size} load edges before the last {WORD_TAIL_NS:g} ns, need {LEAST_LOADS}")
    if not np.any(counted > last_update):
        raise ValueError(f"no load edge read after the last update at {last_update * 1e9:.3f} ns; "
                         f"the run ends too early")
    return counted


def fold(delay, period):
    """Fold a time difference into (-period/2, period/2]."""
    return (np.asarray(delay) + period / 2) % period - period / 2


def window(t, vectors, start, end):
    """The samples of every vector between start and end."""
    keep = (t >= start) & (t <= end)
    return t[keep], {name: v[keep] for name, v in vectors.items()}


def code_delays_from_sweep(t, reference, output, level, plan, period=PERIOD_PS * 1e-12):
    """Delay in ps from the reference to the output for each code of the sweep plan.

    A window reads on GUARD_PS past its end, before the next update can
    reach the output, so that an edge right at the end is still found.
    """
    delays = []
    for entry in plan:
        start, end = entry["start_ps"] * 1e-12, (entry["end_ps"] + GUARD_PS) * 1e-12
        keep = (t >= start - 2 * period) & (t <= end)
        try:
            delays.append(clock_delay(t[keep], reference[keep], output[keep], level, settle=start,
                                      period=period, least=MEASURE_EDGES))
        except ValueError as error:
            raise ValueError(f"code {entry['code']}: {error}") from None
    return delays


def duty_distortion(t, clock, complement, level, period=PERIOD_PS * 1e-12):
    """Delay (s) of the complement's rising edges past half a period after the clock's.

    Each set of rising edges is folded onto the clock's first, so that a
    window of one period that holds a single edge of each still reads.
    """
    rises = crossings(t, clock, level, "rise")
    others = crossings(t, complement, level, "rise")
    if len(rises) < 1 or len(others) < 1:
        raise ValueError("clock or complement has no rising crossing")

    # Average each phase on the circle around the clock's first edge
    clock_phase = np.mean(fold(rises - rises[0], period))
    other_phase = np.mean(fold(others - rises[0] - period / 2, period))
    late = other_phase - clock_phase
    if abs(late) > period / 4:
        raise ValueError(f"complement edge {late * 1e12:.1f} ps from half a period after the clock's, "
                         f"more than a quarter of a period")
    return float(late)


def crossing_slopes(t, v, level, span, direction="rise"):
    """Slope magnitude (V/s) at each crossing, over span volts centred on level."""
    t, v = waveform(t, v)
    level = finite_number(level, "level")
    span = finite_number(span, "span")
    if not span > 0:
        raise ValueError("span must be positive")
    low, high = level - span / 2, level + span / 2
    first, last = (low, high) if direction == "rise" else (high, low)

    # Pair each crossing with the span's crossings around it
    centres = crossings(t, v, level, direction)
    befores = crossings(t, v, first, direction)
    afters = crossings(t, v, last, direction)
    slopes = []
    for centre in centres:
        k = np.searchsorted(befores, centre, side="right") - 1
        j = np.searchsorted(afters, centre, side="left")
        if k < 0 or j >= len(afters):
            continue
        slopes.append(span / (afters[j] - befores[k]))
    if not slopes:
        raise ValueError(f"no complete {direction} edge through {low:g} to {high:g} V")
    return np.array(slopes)


def skew_after(t, early, late, level):
    """Delay (s) of each rising edge of late after the nearest rising edge of early."""
    early_edges = crossings(t, early, level, "rise")
    late_edges = crossings(t, late, level, "rise")
    if len(early_edges) < 2 or len(late_edges) < 1:
        raise ValueError("too few rising edges to compare")
    k = np.clip(np.searchsorted(early_edges, late_edges), 1, len(early_edges) - 1)
    before, after = early_edges[k - 1], early_edges[k]
    nearest = np.where(late_edges - before <= after - late_edges, before, after)
    return late_edges - nearest


def load_edges(t, clock, load, level, lead=60e-12):
    """Rising clock edges with the load pulse high just before them."""
    rises = crossings(t, clock, level, "rise")
    rises = rises[(rises - lead > t[0]) & (rises < t[-1])]
    marked = np.interp(rises - lead, t, load) > level
    return rises[marked]


def word_settling(t, loads, outputs, level, limit=1e-9):
    """Delay (s) from each load edge to the last output crossing within limit after it.

    Every output must cross after every load edge, so a word that fails to
    change is caught.
    """
    if len(loads) == 0:
        raise ValueError("no load edges")
    latest = np.full(len(loads), -np.inf)
    for name, v in outputs.items():
        edges = np.sort(np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")]))
        for n, load in enumerate(loads):
            inside = edges[(edges > load) & (edges < load + limit)]
            if inside.size == 0:
                raise ValueError(f"{name} does not change within {limit * 1e12:.0f} ps of the load "
                                 f"edge at {load * 1e9:.3f} ns")
            latest[n] = max(latest[n], inside.max() - load)
    return latest


def first_edge_after(edges, times):
    """The first of edges after each of times."""
    k = np.searchsorted(edges, times, side="right")
    if np.any(k >= len(edges)):
        raise ValueError("no edge follows the last time")
    return edges[k]


def control_to_clock(clock_edges, reference, changes, before, after, period=PERIOD_PS * 1e-12):
    """Delay (s) from each code change to the first clock edge that has moved half of its step.

    before and after are the delays (s) of the old and new codes, counted
    from the reference edge.
    """
    delays = []
    for change, old, new in zip(changes, before, after):
        step = float(fold(new - old, period))
        if abs(step) < 1e-13:
            raise ValueError(f"code change at {change * 1e9:.3f} ns does not move the clock")
        following = clock_edges[clock_edges > change]
        moved = fold(following - reference - old, period) * np.sign(step)
        hit = np.nonzero(moved >= abs(step) / 2)[0]
        if hit.size == 0:
            raise ValueError(f"no clock edge moves after the change at {change * 1e9:.3f} ns")
        delays.append(following[hit[0]] - change)
    return np.array(delays)
