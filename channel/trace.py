#!/usr/bin/env python3
# Board trace model generator

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from channel import analysis  # noqa: E402

LIGHT = 2.998e8

# Stripline pair
LENGTH = 0.9                # m
PERMITTIVITY = 4.2          # FR-4, relative, at high frequency
LOSS_TANGENT = 0.025
Z_ODD = 50.0                # ohm, 100 ohm differential
COUPLING = 0.1              # inductive and capacitive, homogeneous dielectric
R_DC = 13.1                 # ohm/m, 75 um x 17.5 um copper
TARGET_LOSS_DB = 14.25      # |Sdd21| at 1 GHz, 100 ohm ports

# Ladder. The floor and slope of the share hold the ladder within tolerance over
# every loss tangent that meets the loss target, which the unit tests sweep.
F_TOP = 5e9                 # highest frequency the ladder must follow
SHARE_FLOOR = 0.04          # covers the imbalance lower in the band
SHARE_PER_ANGLE = 16.0      # per unit of loss-angle imbalance at F_TOP
SECTION_PHASE = 0.3         # rad a section at F_TOP, about 1 % more loss from lumping
MIN_SECTIONS = 10
TOLERANCE_DB = 0.5          # ladder against line up to F_TOP, plus
TOLERANCE_SHARE = 0.03      # this share of the line's loss
LOSS_TANGENTS = (0.001, 0.12)
SKIN_SCALES = (1.0, 1000.0)  # smooth to very rough copper
SKIN_CORNERS = np.logspace(np.log10(2e7), np.log10(5e10), 5)
DEBYE_POLES = np.logspace(7, 10, 4)
FIT_BAND = (5e7, 1e10)

OUTPUT = Path(__file__).resolve().with_name("trace.sp")


def say(message):
    print(f"# {message}", flush=True)


def line_constants():
    delay = LENGTH * np.sqrt(PERMITTIVITY) / LIGHT
    z_even = Z_ODD * (1 + COUPLING) / (1 - COUPLING)
    per_metre = delay / LENGTH
    l_odd = Z_ODD * per_metre
    l_self = l_odd / (1 - COUPLING)
    c_odd = per_metre / Z_ODD
    c_even = per_metre / z_even
    return {
        "delay": delay,
        "z_even": z_even,
        "l_self": l_self,
        "l_mutual": COUPLING * l_self,
        "l_odd": l_odd,
        "c_ground": c_even,
        "c_mutual": (c_odd - c_even) / 2,
        "c_odd": c_odd,
    }


def least_squares_positive(matrix, target, what):
    values = np.linalg.lstsq(matrix, target, rcond=None)[0]
    if np.any(values <= 0):
        raise SystemExit(f"trace: {what} fit gave a non-positive element: {values}")
    return values


def fit_skin():
    """Parallel R-L branches whose series sum follows (1 + j) sqrt(f / 1 GHz)."""
    freq = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 300)
    omega = 2 * np.pi * freq
    tau = 1 / (2 * np.pi * SKIN_CORNERS)
    target = (1 + 1j) * np.sqrt(freq / 1e9)
    basis = np.array([1j * omega * t / (1 + 1j * omega * t) for t in tau]).T
    weight = 1 / np.abs(target)
    matrix = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    rhs = np.concatenate([(target * weight).real, (target * weight).imag])
    return least_squares_positive(matrix, rhs, "skin"), tau


def fit_debye(c_odd, loss_tangent):
    """Series R-C branches whose conductance gives a flat loss tangent."""
    if not LOSS_TANGENTS[0] <= loss_tangent <= LOSS_TANGENTS[1]:
        raise SystemExit(f"trace: loss tangent {loss_tangent} lies outside {LOSS_TANGENTS[0]} to {LOSS_TANGENTS[1]}")
    freq = np.logspace(np.log10(FIT_BAND[0]) - 0.5, np.log10(FIT_BAND[1]), 300)
    omega = 2 * np.pi * freq
    tau = 1 / (2 * np.pi * DEBYE_POLES)
    basis = np.array([omega ** 2 * t / (1 + (omega * t) ** 2) for t in tau]).T
    target = omega * loss_tangent * c_odd
    weight = 1 / target
    capacitance = least_squares_positive(basis * weight[:, None], target * weight, "dielectric")
    return capacitance, tau


def skin_impedance(omega, resistance, tau):
    return sum(r * 1j * omega * t / (1 + 1j * omega * t) for r, t in zip(resistance, tau))


def debye_admittance(omega, capacitance, tau):
    return sum(1j * omega * c / (1 + 1j * omega * t) for c, t in zip(capacitance, tau))


def odd_mode_terms(omega, model, share):
    const = model["const"]
    skin = skin_impedance(omega, model["skin_r"], model["skin_tau"])
    series = model["r_dc"] + skin + 1j * omega * share * const["l_odd"]
    shunt = debye_admittance(omega, model["debye_c"], model["debye_tau"]) + 1j * omega * share * const["c_odd"]
    return series, shunt


def ladder_s21(freq, model):
    """Odd-mode S21 of the ladder and its T line, equal to Sdd21 of the pair."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    share, sections = model["share"], model["sections"]
    series, shunt = odd_mode_terms(omega, model, share)
    step = LENGTH / sections
    z = series * step
    y = shunt * step
    one = np.ones_like(omega, dtype=complex)
    a, b, c, d = one, 0 * one, y / 2, one
    for index in range(sections):
        a, b, c, d = a, a * z + b, c, c * z + d
        tail = y if index < sections - 1 else y / 2
        a, b, c, d = a + b * tail, b, c + d * tail, d
    lossless = np.exp(-1j * omega * (1 - share) * model["const"]["delay"])
    return 2 / (a + b / Z_ODD + c * Z_ODD + d) * lossless


def distributed_s21(freq, model):
    """Odd-mode S21 of the same line taken as continuous."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    series, shunt = odd_mode_terms(omega, model, 1.0)
    gamma = np.sqrt(series * shunt) * LENGTH
    z_line = np.sqrt(series / shunt)
    return 2 / (2 * np.cosh(gamma) + np.sinh(gamma) * (z_line / Z_ODD + Z_ODD / z_line))


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def conductor_angle(model, freq=F_TOP):
    """R / wL of the odd mode, the series counterpart of the loss tangent."""
    omega = 2 * np.pi * freq
    resistance = model["r_dc"] + skin_impedance(omega, model["skin_r"], model["skin_tau"]).real
    return float(resistance / (omega * model["const"]["l_odd"]))


def ladder_share(loss_tangent, angle):
    """A ladder whose series and shunt loss angles are equal splits exactly from its lossless rest, so the share follows their difference."""
    return min(1.0, SHARE_FLOOR + SHARE_PER_ANGLE * abs(angle - loss_tangent))


def ladder_sections(share, delay):
    """Enough pi sections that each stays SECTION_PHASE long at F_TOP."""
    return max(MIN_SECTIONS, int(np.ceil(2 * np.pi * F_TOP * share * delay / SECTION_PHASE)))


def tolerance_db(line_loss):
    return TOLERANCE_DB + TOLERANCE_SHARE * np.asarray(line_loss)


def tolerance_used(freq, s21, line):
    """Share of the tolerance that s21 uses against the line's S21 up to F_TOP, at the worst frequency."""
    _, difference = analysis.loss_difference(freq, s21, line, F_TOP)
    line_loss = loss_db(np.asarray(line)[np.asarray(freq) <= F_TOP])
    return float(np.max(np.abs(difference) / tolerance_db(line_loss)))


def ladder_error(model, points=500):
    """Largest ladder minus line loss up to F_TOP, in dB, its frequency and the share of the tolerance used."""
    freq = np.linspace(F_TOP / points, F_TOP, points)
    ladder = ladder_s21(freq, model)
    line = distributed_s21(freq, model)
    error, error_freq = analysis.largest(*analysis.loss_difference(freq, ladder, line, F_TOP))
    return error, error_freq, tolerance_used(freq, ladder, line)


def line_model(loss_tangent, skin_scale=1.0, r_dc=R_DC):
    const = line_constants()
    unit_skin, skin_tau = fit_skin()
    debye_c, debye_tau = fit_debye(const["c_odd"], loss_tangent)
    return {"const": const, "loss_tangent": loss_tangent, "r_dc": r_dc, "unit_skin": unit_skin,
            "skin_1ghz": skin_scale, "skin_r": unit_skin * skin_scale, "skin_tau": skin_tau,
            "debye_c": debye_c, "debye_tau": debye_tau}


def with_ladder(model, share, sections=None):
    sections = ladder_sections(share, model["const"]["delay"]) if sections is None else sections
    return {**model, "share": share, "sections": sections}


def size_skin(model, s21):
    """Scale the skin branches (roughness) until s21 meets the loss target at 1 GHz."""
    low, high = SKIN_SCALES
    for _ in range(60):
        middle = (low + high) / 2
        trial = {**model, "skin_r": model["unit_skin"] * middle}
        if loss_db(s21([1e9], trial))[0] < TARGET_LOSS_DB:
            low = middle
        else:
            high = middle
    scale = (low + high) / 2
    sized = {**model, "skin_1ghz": scale, "skin_r": model["unit_skin"] * scale}
    reached = loss_db(s21([1e9], sized))[0]
    if abs(reached - TARGET_LOSS_DB) > 0.01:
        raise SystemExit(f"trace: no skin scale from {SKIN_SCALES[0]:g} to {SKIN_SCALES[1]:g} meets "
                         f"{TARGET_LOSS_DB} dB at 1 GHz with loss tangent {model['loss_tangent']} ({reached:.2f} dB)")
    return sized


def build_model(loss_tangent=LOSS_TANGENT):
    # size the line first, since the share follows its conductor loss
    line = size_skin(line_model(loss_tangent), distributed_s21)
    share = ladder_share(loss_tangent, conductor_angle(line))
    model = with_ladder(line, share)

    # size the netlist's own ladder to the target
    return size_skin(model, ladder_s21)


def netlist(model):
    const = model["const"]
    share, sections = model["share"], model["sections"]
    step = LENGTH / sections
    delay = (1 - share) * const["delay"]
    z_mutual = 1 / ((1 / Z_ODD - 1 / const["z_even"]) / 2)
    error, error_freq, used = ladder_error(model)
    lines = [
        "* Coupled board trace",
        "* Generated by channel/trace.py; edit that script and run it again rather than this file.",
        f"* Stripline pair {LENGTH} m long, er {PERMITTIVITY}, tan d {model['loss_tangent']}, "
        f"Zodd {Z_ODD:g} ohm, Zeven {const['z_even']:.1f} ohm, k {COUPLING}",
        f"* Rdc {model['r_dc']} ohm/m, skin R {model['skin_1ghz']:.1f} ohm/m at 1 GHz, "
        f"delay {const['delay'] * 1e9:.3f} ns, Sdd21 {TARGET_LOSS_DB} dB at 1 GHz",
        f"* {sections} pi sections carry the loss and {share:.1%} of L and C, a lossless T line the rest of the delay"
        if share < 1 else f"* {sections} pi sections carry the loss and all of L and C",
        f"* Ladder minus distributed line up to {F_TOP / 1e9:g} GHz: at most {error:+.2f} dB of loss "
        f"({error_freq / 1e9:.2f} GHz), {used:.0%} of the tolerance",
        f"* Tolerance {TOLERANCE_DB:g} dB plus {TOLERANCE_SHARE:.0%} of the line's loss",
        f"* The share follows the difference between the series and shunt loss angles at {F_TOP / 1e9:g} GHz",
        "* The ground dielectric branches are sized for the odd mode, so the even mode sees",
        "* about 20 % more loss tangent than it should.",
        "",
        ".subckt trace inp inn outp outn",
    ]

    def node(side, section):
        if section == 0:
            return f"in{side}"
        if section == sections and share >= 1:
            return f"out{side}"
        return f"{side}{section}"

    def shunt(section, half):
        scale = 0.5 if half else 1.0
        out = []
        for side in "pn":
            node_name = node(side, section)
            out.append(f"cg{side}{section} {node_name} 0 {const['c_ground'] * share * step * scale:.5e}")
            for pole, (c, t) in enumerate(zip(model["debye_c"], model["debye_tau"])):
                cap = c * step * scale
                out.append(f"rd{side}{section}_{pole} {node_name} d{side}{section}_{pole} {t / cap:.5e}")
                out.append(f"cd{side}{section}_{pole} d{side}{section}_{pole} 0 {cap:.5e}")
        out.append(f"cm{section} {node('p', section)} {node('n', section)} {const['c_mutual'] * share * step * scale:.5e}")
        return out

    def series(section):
        out = []
        for side in "pn":
            start = node(side, section)
            end = node(side, section + 1)
            out.append(f"r{side}{section} {start} {side}{section}a {model['r_dc'] * step:.5e}")
            out.append(f"l{side}{section} {side}{section}a {side}{section}b {const['l_self'] * share * step:.5e}")
            here = f"{side}{section}b"
            count = len(model["skin_r"])
            for branch, (r, t) in enumerate(zip(model["skin_r"], model["skin_tau"])):
                nxt = end if branch == count - 1 else f"{side}{section}s{branch}"
                out.append(f"rs{side}{section}_{branch} {here} {nxt} {r * step:.5e}")
                out.append(f"ls{side}{section}_{branch} {here} {nxt} {r * t * step:.5e}")
                here = nxt
        out.append(f"k{section} lp{section} ln{section} {COUPLING}")
        return out

    body = []
    for section in range(sections):
        body.append(f"* section {section}")
        body += shunt(section, section == 0)
        body += series(section)
    body.append(f"* section {sections} end")
    body += shunt(sections, True)
    if share < 1:
        body += [
            "* bulk delay, even-mode lines and the floating line that sets the odd mode",
            f"tp p{sections} 0 outp 0 z0={const['z_even']:.5g} td={delay:.5e} rel=10",
            f"tn n{sections} 0 outn 0 z0={const['z_even']:.5g} td={delay:.5e} rel=10",
            f"tm p{sections} n{sections} outp outn z0={z_mutual:.5g} td={delay:.5e} rel=10",
        ]
    body.append(".ends trace")
    return "\n".join(lines + body) + "\n"


def main():
    say("fit skin and dielectric branches")
    model = build_model()
    const = model["const"]
    say(f"skin resistance at 1 GHz {model['skin_1ghz']:.2f} ohm/m")
    say(f"ladder of {model['sections']} sections with {model['share']:.2%} of L and C")

    say("compare the ladder with the distributed line")
    for f in (1e7, 1e8, 1e9, 2e9, 5e9, 1e10):
        ladder = loss_db(ladder_s21([f], model))[0]
        line = loss_db(distributed_s21([f], model))[0]
        print(f"loss at {f / 1e9:g} GHz: ladder {ladder:.2f} dB, line {line:.2f} dB")

    OUTPUT.write_text(netlist(model))
    say(f"wrote {OUTPUT.name}")
    print(f"delay_ns = {const['delay'] * 1e9:.4f}")
    print(f"loss_db = {loss_db(ladder_s21([1e9], model))[0]:.3f}")
    error, error_freq, used = ladder_error(model)
    print(f"ladder_error_db = {error:+.3f}")
    print(f"ladder_error_ghz = {error_freq / 1e9:.2f}")
    print(f"ladder_tolerance_used_pct = {100 * used:.0f}")


if __name__ == "__main__":
    main()
