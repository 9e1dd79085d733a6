# ----------------------------------------------------------------------
# references.py    Capacitance and self-loaded slew references
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from ..characterise import characterise
from ..characterise.characterise import Plan, instance, slew_measure
from ..characterise.comparison import Comparison, render, run_cached, run_folder
from ..characterise.results import CellResults
from ..errors import OpalError
from ..kit import logic, netlist
from ..kit.logic import CLAMPED

# The switching state runs far below the output pole at the highest gain. A held state runs above the
# leakage corner of a floating stack node, so the node keeps its charge as it does through an edge.
AC_FREQUENCY    = 1e3        # Hz, switching states
AC_HELD         = 1e6        # Hz, held states
AC_POINTS       = 121        # DC points between the slew thresholds, spread along the transfer curve
AC_REFINEMENTS  = 2          # sweeps with twice the points, where half the points move the integral too far
TRANSFER_STEPS  = 400        # DC sweep steps that find the transfer curve
AC_FOLLOW       = 0.01       # largest quadrature output for a 1 V input
AC_CONVERGED    = 0.005      # half-resolution integral may differ by this share
AC_BOUND_PCT    = 5.0
AC_BOUND_F      = 0.1e-15
EDGE_BOUND_PCT  = 1.0
EDGE_STEPS      = 2000       # least time points of the per-edge transient


# ----------------------------------------------------------------------
# Shared bench
# ----------------------------------------------------------------------

def bench(plan: Plan, tag: str, pin: str, state, driven: str, clamp: float | None = None) -> list[str]:
    """Cell under test on PIN, its side inputs at STATE, into a copy driven on the same pin, or into a clamp."""
    vdd, output = plan.corner.vdd, plan.cell.outputs[0]
    nets = {other: f"{tag}__{other.lower()}" for other in plan.cell.inputs}
    nets[pin] = driven
    if state == CLAMPED:
        return [instance(plan, f"xcap_{tag}", nets | {output: f"{tag}__y"}), f"vclamp_{tag} {tag}__y 0 dc {clamp}"]
    lines = [f"v{tag}__{side.lower()} {tag}__{side.lower()} 0 dc {vdd * level}" for side, level in state]
    lines.append(instance(plan, f"xcap_{tag}", nets | {output: f"{tag}__y"}))
    lines.append(instance(plan, f"xload_{tag}", nets | {pin: f"{tag}__y", output: f"{tag}__load"}))
    return lines


# ----------------------------------------------------------------------
# Small-signal AC reference
# ----------------------------------------------------------------------

def ac_cases(results: CellResults) -> list[tuple]:
    """(pin, state, role) for the ring state and the nearest holding states of every pin."""
    cases = []
    for pin, figure in results.pins.items():
        cases.append((pin, figure.ring_state, "switching"))
        for state in dict.fromkeys(figure.held_state.values()):
            cases.append((pin, state, "held"))
    return cases


def ac_windows(plan: Plan) -> dict:
    """{(lower, upper) in volts: edges} of the slew thresholds."""
    vdd, header, found = plan.corner.vdd, plan.header, {}
    for edge in ("rise", "fall"):
        window = (header.slew_lower[edge] * vdd, header.slew_upper[edge] * vdd)
        found.setdefault(window, []).append(edge)
    return found


def ac_benches(results: CellResults) -> tuple[list[str], list[tuple]]:
    plan, lines, cases = results.plan, [], []
    expanded = []
    for pin, state, role in ac_cases(results):
        if state == CLAMPED:
            # The clamp sits at the output's level before each edge, so each edge has a bench of its own.
            function = plan.functions[plan.cell.outputs[0]]
            for edge, level in (("rise", function({pin: 0})), ("fall", function({pin: 1}))):
                window = (plan.header.slew_lower[edge] * plan.corner.vdd, plan.header.slew_upper[edge] * plan.corner.vdd)
                expanded.append((pin, state, role, level * plan.corner.vdd, {window: [edge]}))
        else:
            expanded.append((pin, state, role, None, ac_windows(plan)))
    for index, (pin, state, role, clamp, windows) in enumerate(expanded):
        lines += [f"vk{index} k{index}_in 0 dc 0 ac 0"] + bench(plan, f"k{index}", pin, state, f"k{index}_in", clamp)
        for window, edges in windows.items():
            cases.append((index, pin, state, role, tuple(edges), window))
    return lines, cases


def transfer_deck(results: CellResults) -> tuple[str, list[str]]:
    """The DC transfer curve of each bench, which places the AC points."""
    lines, cases = ac_benches(results)
    points, files = ["set wr_singlescale", "set wr_vecnames"], []
    for number, (index, _, _, _, _, (lower, upper)) in enumerate(cases):
        name = f"t{number}.txt"
        points += [f"dc vk{index} {lower:.9g} {upper:.9g} {(upper - lower) / TRANSFER_STEPS:.9g}",
                   f"wrdata {name} v(k{index}__y)", "destroy all"]
        files.append(name)
    return render("ac.sp", results.plan, benches="\n".join(lines), points="\n".join(points)), files


def spread(volts: np.ndarray, output: np.ndarray, window: tuple, swing: float, count: int) -> np.ndarray:
    """COUNT input voltages spaced evenly along the transfer curve, so they crowd where the output moves."""
    if not window[1] > window[0] or len(volts) < 2:
        raise OpalError(f"the DC sweep window {window} holds no curve")
    length = np.concatenate([[0], np.cumsum(np.hypot(np.diff(volts) / (window[1] - window[0]), np.diff(output) / swing))])
    if not np.all(np.isfinite(length)) or length[-1] <= 0:
        raise OpalError("the DC transfer curve is empty or not finite")
    places = np.interp(np.linspace(0, length[-1], count), length, volts)
    places[0], places[-1] = window
    return np.unique(places)


def ac_point(name: str, source: str, output: str, frequency: float = AC_FREQUENCY) -> list[str]:
    """Control lines that print NAME_c, the pin's small-signal capacitance, and NAME_q, the output's quadrature part."""
    return [f"ac lin 1 {frequency:g} {frequency:g}",
            f"let {name}_c = -imag(i({source})) / (2 * pi * {frequency:g})",
            f"let {name}_q = abs(imag(v({output})))", f"print {name}_c {name}_q", "destroy all"]


class CoarseSweep(OpalError):
    """A sweep whose integral moves too far when every second point is left out."""


def ac_deck(results: CellResults, curves: dict, count: int = AC_POINTS) -> tuple[str, list[str], list[tuple]]:
    plan = results.plan
    lines, cases = ac_benches(results)
    points, names, layout = [], [], []
    for number, (index, pin, state, role, edges, window) in enumerate(cases):
        source, tag = f"vk{index}", f"k{index}"
        sweep, output = curves[number]
        volts = spread(np.asarray(sweep), np.asarray(output), window, plan.corner.vdd, count)
        points.append(f"alter {source} acmag = 1")
        here = []
        for step, value in enumerate(volts):
            name = f"k{number}_{step}"
            frequency = AC_HELD if role == "held" else AC_FREQUENCY
            points += [f"alter {source} dc = {value:.9g}", *ac_point(name, source, f"{tag}__y", frequency)]
            here += [f"{name}_c", f"{name}_q"]
        points.append(f"alter {source} acmag = 0")
        layout.append((pin, state, role, edges, volts, here))
        names += here
    return render("ac.sp", plan, benches="\n".join(lines), points="\n".join(points)), names, layout


def integrate(volts: np.ndarray, capacitance: np.ndarray, label: str) -> float:
    """Charge over the window divided by its swing, with a check that the sampling is fine enough."""
    full = np.trapezoid(capacitance, volts) / (volts[-1] - volts[0])
    half = np.trapezoid(capacitance[::2], volts[::2]) / (volts[-1] - volts[0])
    if not (math.isfinite(full) and full > 0):
        raise OpalError(f"{label}: the small-signal capacitance integrates to {full!r}")
    if abs(half / full - 1) > AC_CONVERGED:
        raise CoarseSweep(f"{label}: half the DC points change the integral by {100 * (half / full - 1):.2f} %, "
                          "so the sweep is too coarse")
    return float(full)


def ac_reference(results: CellResults) -> list[Comparison]:
    plan = results.plan
    folder = run_folder(plan, f"{plan.cell.name}.ac")
    deck, files = transfer_deck(results)
    transfer = run_cached(deck, plan, folder.with_suffix(".dc"), [], tuple(files))["files"]
    curves = [transfer[name] for name in files]

    # The steepest transfer curves (the fast ASAP7 flavours) need more points than the others
    count = AC_POINTS
    for refinement in range(AC_REFINEMENTS + 1):
        deck, names, layout = ac_deck(results, curves, count)
        values = run_cached(deck, plan, folder, names)["values"]
        try:
            return ac_comparisons(results, layout, values)
        except CoarseSweep:
            if refinement == AC_REFINEMENTS:
                raise
            count = 2 * count - 1


def ac_comparisons(results: CellResults, layout: list, values: dict) -> list[Comparison]:
    plan = results.plan
    found = []
    for pin, state, role, edges, volts, point_names in layout:
        label = f"{plan.label} {pin} {logic.state_text(state)}"
        capacitance = np.array([values[name] for name in point_names[0::2]])
        quadrature = np.array([values[name] for name in point_names[1::2]])
        if quadrature.max() > AC_FOLLOW:
            raise OpalError(f"{label}: the output has {quadrature.max():.3g} V out of phase for 1 V in at "
                            f"{AC_HELD if role == 'held' else AC_FREQUENCY:g} Hz, so the AC frequency is too high for it to follow")
        value = integrate(volts, capacitance, label)
        floating = [] if state == CLAMPED else netlist.floating_nets(
            plan.subckt, pin, dict(state), plan.cell.outputs[0], set(plan.kit.power), set(plan.kit.ground))
        note = f"floating {' '.join(floating)}" if floating else ""
        for edge in edges:
            key = (pin, state, edge)
            if key not in results.slow:
                raise OpalError(f"{label} {edge}: the session has no slow-edge capacitance to compare")
            found.append(Comparison(plan.kit.name, "ac", plan.cell.name, pin, position(results, pin),
                                    logic.state_text(state), edge, role, results.slow[key], value, AC_BOUND_PCT,
                                    AC_BOUND_F, gated=not floating, note=note))
    return found


def position(results: CellResults, pin: str) -> str:
    positions = results.pins[pin].positions
    return f"{positions['n']}/{positions['p']}"


# ----------------------------------------------------------------------
# Per-edge reference
# ----------------------------------------------------------------------

_CAPACITANCE = re.compile(r"^\s*(rise_capacitance|fall_capacitance)\s*:\s*([-+0-9.eE]+)\s*;", re.M)


def written_capacitances(path: Path, cell: str, unit: float) -> dict:
    """{pin: {"rise": F, "fall": F}} as the written Liberty gives them."""
    from liberty.parser import parse_liberty

    if not path.is_file():
        raise OpalError(f"{path} is missing; run opal-ring caps first")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise OpalError(f"{path} does not parse: {error}") from None
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(groups) != 1:
        raise OpalError(f"{path} holds {len(groups)} cell groups named {cell}")
    found = {}
    for pin in groups[0].get_groups("pin"):
        if str(pin["direction"]).strip('"') != "input":
            continue
        name = str(pin.args[0]).strip('"')
        try:
            found[name] = {edge: float(pin[f"{edge}_capacitance"]) * unit for edge in ("rise", "fall")}
        except (TypeError, ValueError, KeyError):
            raise OpalError(f"{path}: pin {name} lacks a rise_capacitance or fall_capacitance") from None
    return found


def edge_deck(results: CellResults, pin: str, state, edge: str) -> tuple[str, float]:
    """(deck, swing in volts between the thresholds, signed along the edge).

    The edge is measured on the second of two rise-fall cycles at the same slew, as in the session, because a
    floating stack node keeps the charge of the edge before: from a DC operating point instead, sg13g2_a21oi_1
    A2 read 1.2 % more falling charge and 3.3 % more rising charge than in a ring.
    """
    plan = results.plan
    vdd, header, wave = plan.corner.vdd, plan.header, plan.driver
    slew = results.pins[pin].self_loaded[edge]
    settle = characterise.settle_time(2 * characterise.PARASITIC_LOAD)
    first, second, stop, text = characterise.edges(plan, {"rise": slew, "fall": slew}, settle,
                                                   count=characterise.CAP_CYCLES)
    start = first if edge == "rise" else second
    low, high = header.slew_lower[edge], header.slew_upper[edge]
    near, far = (low, high) if edge == "rise" else (high, low)
    begin, end = (start + wave.reach(slew, header, edge, level) for level in (near, far))
    lines = [f"vin e__in 0 pwl({text})"] + bench(plan, "e", pin, state, "e__in")
    step = stop / EDGE_STEPS
    deck = render("edge.sp", plan, pin=pin, edge=edge, bench="\n".join(lines), step=f"{step / 10:.4e}",
                  stop=f"{stop:.6e}", step_max=f"{step:.4e}", source="vin", start=f"{begin:.9e}", end=f"{end:.9e}")
    swing = (high - low) * vdd * (1 if edge == "rise" else -1)
    return deck, swing


def edge_reference(results: CellResults, library: Path) -> list[Comparison]:
    """Every pin's written rise_capacitance and fall_capacitance against ngspice's own integration."""
    plan = results.plan
    written = written_capacitances(library, plan.cell.name, plan.header.capacitance_unit)
    missing = set(plan.cell.inputs) - set(written)
    if missing:
        raise OpalError(f"{library} has no capacitance for {', '.join(sorted(missing))}")
    found = []
    for pin in plan.cell.inputs:
        for edge in ("rise", "fall"):
            measured = []
            for index, state in enumerate(plan.states[pin].sensitizing):
                deck, swing = edge_deck(results, pin, state, edge)
                folder = run_folder(plan, f"{plan.cell.name}.{pin}.{edge}.{index}")
                charge = run_cached(deck, plan, folder, ["charge"])["values"]["charge"]
                measured.append((-charge / swing, state))
            value, state = max(measured, key=lambda item: item[0])
            if value <= 0:
                raise OpalError(f"{plan.label} {pin} {edge}: the per-edge charge gives {value!r} F")
            found.append(Comparison(plan.kit.name, "edge", plan.cell.name, pin, position(results, pin),
                                    logic.state_text(state), edge, "switching", written[pin][edge], value,
                                    EDGE_BOUND_PCT, 0.0))
    return found


# ----------------------------------------------------------------------
# Self-loaded slew against a chain
# ----------------------------------------------------------------------

CHAIN_STAGES    = 7          # identical stages; the slews are read at the fifth output
CHAIN_READ      = 5
# The chain's settled slews are listed against the self-loaded slew with a 10 % aim and not gated, since a
# real stage's input edge differs from the driver waveform. The hand-solved cases in tests/test_figures.py
# catch a swapped edge or a factor of 2 in the self-loaded slew.
CHAIN_AIM_PCT   = 10.0


def chain_deck(results: CellResults, pin: str) -> tuple[str, list[str]]:
    plan = results.plan
    vdd, output = plan.corner.vdd, plan.cell.outputs[0]
    figure = results.pins[pin]
    state = dict(figure.ring_state)
    slew = figure.self_loaded["rise"]
    settle = characterise.settle_time(2 * characterise.PARASITIC_LOAD) * CHAIN_STAGES
    start, _, stop, wave = characterise.edges(plan, {"rise": slew, "fall": slew}, settle)
    lines = [f"vin s0 0 pwl({wave})"]
    lines += [f"vside__{side.lower()} side__{side.lower()} 0 dc {vdd * level}" for side, level in state.items()]
    for stage in range(CHAIN_STAGES):
        nets = {side: f"side__{side.lower()}" for side in state} | {pin: f"s{stage}", output: f"s{stage + 1}"}
        lines.append(instance(plan, f"xstage{stage}", nets))
    lines.append(instance(plan, "xend", {side: f"side__{side.lower()}" for side in state} | {pin: f"s{CHAIN_STAGES}",
                                                                                            output: "end"}))
    node, names, control = f"s{CHAIN_READ}", [], []
    for edge in ("rise", "fall"):
        control.append(slew_measure(plan, f"slew_{edge}", node, edge, start))
        names.append(f"slew_{edge}")
    step = stop / EDGE_STEPS
    body = "\n".join(lines)
    deck = render("chain.sp", plan, pin=pin, bench=body, step=f"{step / 10:.4e}", stop=f"{stop:.6e}",
                  step_max=f"{step:.4e}", measures="\n".join(control))
    return deck, names


def chain_reference(results: CellResults) -> list[Comparison]:
    """Self-loaded slews of each pin against the settled slews of a chain of the same cell."""
    plan, found = results.plan, []
    for pin, figure in results.pins.items():
        deck, names = chain_deck(results, pin)
        folder = run_folder(plan, f"{plan.cell.name}.{pin}.chain")
        values = run_cached(deck, plan, folder, names)["values"]
        derate = plan.header.slew_derate
        for edge in ("rise", "fall"):
            measured = values[f"slew_{edge}"] / derate
            if measured <= 0:
                raise OpalError(f"{plan.label} {pin}: the chain gives a {edge} slew of {measured!r} s")
            found.append(Comparison(plan.kit.name, "chain", plan.cell.name, pin, position(results, pin),
                                    logic.state_text(figure.ring_state), edge, "self-loaded slew",
                                    figure.self_loaded[edge], measured, CHAIN_AIM_PCT, 0.0, unit="ps", gated=False,
                                    note="input edge shape of a real stage"))
    return found


# ----------------------------------------------------------------------
# Self-loaded slew against one stage into a real next stage
# ----------------------------------------------------------------------

# Listed, not gated, because on rising outputs through stacked pull-ups a real next stage still loads the node
# a few percent more than its switching C does as a lumped load. The fixed point itself is held to hand-solved
# cases in tests/test_figures.py.
STAGE_AIM_PCT   = 5.0


def stage_deck(results: CellResults, pin: str) -> tuple[str, dict]:
    """The driver waveform at each self-loaded input slew into the cell, loaded by a copy that drives a third."""
    plan = results.plan
    output = plan.cell.outputs[0]
    figure = results.pins[pin]
    arc = results.ring_arc(pin)
    settle = characterise.settle_time(2 * characterise.PARASITIC_LOAD)
    start, second, stop, wave = characterise.edges(plan, figure.self_loaded, settle)
    lines = [f"vin r__in 0 pwl({wave})"]
    lines += bench(plan, "r", pin, figure.ring_state, "r__in")

    # The next stage drives one more copy, as in a ring. Left open, its output swings early and its input
    # takes more Miller charge from the node under test.
    further = {other: f"r__{other.lower()}" for other in plan.cell.inputs} | {pin: "r__load", output: "r__next"}
    lines.append(instance(plan, "xnext_r", further))

    control, names = [], {}
    for in_edge, begin in (("rise", start), ("fall", second)):
        edge = characterise.output_edge(arc.sense, in_edge)
        control.append(slew_measure(plan, f"slew_{edge}", "r__y", edge, begin))
        names[f"slew_{edge}"] = edge
    step = stop / EDGE_STEPS
    deck = render("stage.sp", plan, pin=pin, bench="\n".join(lines), step=f"{step / 10:.4e}", stop=f"{stop:.6e}",
                  step_max=f"{step:.4e}", measures="\n".join(control))
    return deck, names


def stage_reference(results: CellResults) -> list[Comparison]:
    plan, found = results.plan, []
    for pin, figure in results.pins.items():
        deck, names = stage_deck(results, pin)
        folder = run_folder(plan, f"{plan.cell.name}.{pin}.stage")
        values = run_cached(deck, plan, folder, list(names))["values"]
        for name, edge in names.items():
            measured = values[name] / plan.header.slew_derate
            if measured <= 0:
                raise OpalError(f"{plan.label} {pin}: the stage bench gives a {edge} slew of {measured!r} s")
            found.append(Comparison(plan.kit.name, "stage", plan.cell.name, pin, position(results, pin),
                                    logic.state_text(figure.ring_state), edge, "self-loaded slew",
                                    figure.self_loaded[edge], measured, STAGE_AIM_PCT, 0.0, unit="ps", gated=False,
                                    note="a real next stage, not a lumped switching C"))
    return found
