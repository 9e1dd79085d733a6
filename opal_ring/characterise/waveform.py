# ----------------------------------------------------------------------
# waveform.py    Driver waveform measured on a chain, tail fitted
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import files
from ..errors import OpalError
from ..kit import kits
from . import characterise, comparison, driver, measure
from .characterise import instance

# ----------------------------------------------------------------------
# Chain and fit settings
# ----------------------------------------------------------------------

CHAIN_STAGES    = 9          # enable gates in the chain
CHAIN_READ      = 5          # the stage whose output edges are taken
CHAIN_SLEW      = 40e-12     # s, the ramp that starts the chain
CHAIN_GAP       = 2e-9       # s, between the rising and the falling start
CHAIN_STEP      = 0.1e-12    # s, largest time step of the chain and the trials
STAGE_SETTLE    = 1e-9       # s, after a trial edge ends
SHORTEST        = 0.05       # slews, closing segment bounds of the bisection
LONGEST         = 3.0
FIT_STEPS       = 10         # bisection steps after the two ends
FIT_TOLERANCE   = 0.005      # mean of rise and fall delay against the chain


@dataclass(frozen=True)
class Chain:
    """What the chain's read stage saw and did, for each output edge of that stage."""
    rise: np.ndarray          # normalised rising output edge, times in slews at driver.SHARES
    fall: np.ndarray
    input_slew: dict          # output edge -> slew of the input edge that caused it, s
    delay: dict               # output edge -> delay, s
    output_slew: dict         # output edge -> slew, s
    load: dict                # output edge -> switching C of the next stage's input, F
    delay_load: dict          # output edge -> the next input's charge from the rail to the delay threshold, F

    @property
    def mean_delay(self) -> float:
        return (self.delay["rise"] + self.delay["fall"]) / 2


def enable_plan(kit_name: str) -> characterise.Plan:
    kit = kits.kit(kit_name)
    return characterise.plan(kit, kits.corner(kit, None), kit.enable)


def ring_pin(plan: characterise.Plan) -> tuple[str, dict]:
    """The enable gate's top input and its sensitizing side levels."""
    pin = min(plan.cell.inputs, key=lambda name: (plan.positions[name]["n"] + plan.positions[name]["p"], name))
    states = plan.states[pin].sensitizing
    if len(states) != 1:
        raise OpalError(f"{plan.cell.name} {pin} has {len(states)} sensitizing states; the chain needs exactly one")
    return pin, dict(states[0])


# ----------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------

def chain_deck(plan: characterise.Plan) -> tuple[str, str]:
    vdd, output = plan.corner.vdd, plan.cell.outputs[0]
    pin, side = ring_pin(plan)
    ramp = CHAIN_SLEW * plan.header.slew_derate / (plan.header.slew_upper["rise"] - plan.header.slew_lower["rise"])
    start = characterise.LEAD_TIME
    second = start + ramp + CHAIN_GAP
    stop = second + ramp + CHAIN_GAP
    lines = [f"vin s0 0 pwl(0 0 {start:.6e} 0 {start + ramp:.6e} {vdd} {second:.6e} {vdd} {second + ramp:.6e} 0)"]
    lines += [f"vside__{name.lower()} side__{name.lower()} 0 dc {vdd * level}" for name, level in side.items()]
    for stage in range(1, CHAIN_STAGES + 2):
        driven = f"s{stage - 1}" if stage != CHAIN_READ + 1 else "sense"
        out = f"s{stage}" if stage <= CHAIN_STAGES else "end"
        nets = {name: f"side__{name.lower()}" for name in side} | {pin: driven, output: out}
        lines.append(instance(plan, f"xstage{stage}", nets))
    lines.append(f"vsense s{CHAIN_READ} sense dc 0")
    deck = comparison.render("driver_chain.sp", plan, stages=CHAIN_STAGES, pin=pin, bench="\n".join(lines),
                             step=f"{CHAIN_STEP / 10:.4e}", stop=f"{stop:.6e}", step_max=f"{CHAIN_STEP:.4e}",
                             file="chain.txt", vectors=f"v(s{CHAIN_READ - 1}) v(s{CHAIN_READ}) i(vsense)")
    return deck, f"{second - CHAIN_GAP / 2:.6e}"


def read_chain(plan: characterise.Plan, columns: np.ndarray, split: float) -> Chain:
    """Delays, slews, switching C and normalised edges of the read stage, from the chain's samples."""
    header, vdd = plan.header, plan.corner.vdd
    time, before, after, sensed = columns
    windows = {"fall": time < split, "rise": time >= split}       # the read stage's output edge in each half
    edges, input_slew, delay, output_slew, load, delay_load = {}, {}, {}, {}, {}, {}
    for edge, inside in windows.items():
        in_edge = "rise" if edge == "fall" else "fall"
        t, v_in, v_out, current = time[inside], before[inside], after[inside], sensed[inside]
        input_slew[edge] = edge_slew(t, v_in, vdd, header, in_edge)
        output_slew[edge] = edge_slew(t, v_out, vdd, header, edge)
        begin = measure.crossing(t, v_in, header.input_threshold[in_edge] * vdd, in_edge)
        delay[edge] = measure.crossing(t, v_out, header.output_threshold[edge] * vdd, edge) - begin
        # The sense source's current runs into the next input, so the charge delivered is its own sign
        lower, upper = header.slew_lower[edge] * vdd, header.slew_upper[edge] * vdd
        load[edge] = measure.charge_capacitance(t, v_out, -current, lower, upper, edge)
        edges[edge] = driver.normalise(t, v_out, vdd, header, edge)

        # The node leaves its rail where its normalised edge starts, after the dip
        middle = measure.crossing(t, v_out, header.input_threshold[edge] * vdd, edge)
        start = middle + edges[edge][0] * output_slew[edge]
        rail = 0.0 if edge == "rise" else vdd
        delay_load[edge] = measure.charge_from_rail(t, v_out, -current, start, rail,
                                                    header.input_threshold[edge] * vdd, edge)
    return Chain(edges["rise"], edges["fall"], input_slew, delay, output_slew, load, delay_load)


def edge_slew(time, volts, vdd: float, header, edge: str) -> float:
    low, high = header.slew_lower[edge] * vdd, header.slew_upper[edge] * vdd
    first, last = (low, high) if edge == "rise" else (high, low)
    start = measure.crossing(time, volts, first, edge)
    return (measure.crossing(time, volts, last, edge, start) - start) / header.slew_derate


def run_chain(plan: characterise.Plan) -> Chain:
    deck, split = chain_deck(plan)
    folder = run_root(plan) / "chain"
    entry = comparison.run_cached(deck, plan, folder, [], ("chain.txt",), columns=3)
    return read_chain(plan, np.array(entry["files"]["chain.txt"]), float(split))


# ----------------------------------------------------------------------
# Trial stage
# ----------------------------------------------------------------------

def stage_deck(plan: characterise.Plan, chain: Chain, waveform: driver.Waveform) -> tuple[str, list[str]]:
    """One enable gate for each input edge, driven by WAVEFORM at the chain's input slew.

    Its load is the charge that the chain's next input takes from the rail to the delay threshold, as a lumped
    capacitor, which is how the ring calculator loads a stage for its delay.
    """
    vdd, header, output = plan.corner.vdd, plan.header, plan.cell.outputs[0]
    pin, side = ring_pin(plan)
    start, lines, measures, names, stop = characterise.LEAD_TIME, [], [], [], 0.0
    lines += [f"vside__{name.lower()} side__{name.lower()} 0 dc {vdd * level}" for name, level in side.items()]
    for tag, in_edge in (("r", "rise"), ("f", "fall")):
        out_edge = "fall" if in_edge == "rise" else "rise"
        slew = chain.input_slew[out_edge]
        points = waveform.edge(start, slew, header, in_edge, vdd)
        rail = 0.0 if in_edge == "rise" else vdd
        lines.append(f"v{tag}__in {tag}__in 0 pwl(0 {rail:g} {driver.pwl(points)})")
        nets = {name: f"side__{name.lower()}" for name in side} | {pin: f"{tag}__in", output: f"{tag}__out"}
        lines += [instance(plan, f"x{tag}", nets), f"c{tag} {tag}__out 0 {chain.delay_load[out_edge]:.6e}"]
        trig, targ = header.input_threshold[in_edge] * vdd, header.output_threshold[out_edge] * vdd
        measures.append(f"meas tran delay_{tag} trig v({tag}__in) val={trig:.6g} {in_edge}=1 "
                        f"targ v({tag}__out) val={targ:.6g} {out_edge}=1")
        names.append(f"delay_{tag}")
        stop = max(stop, points[-1][0] + STAGE_SETTLE)
    deck = comparison.render("driver_stage.sp", plan, segment=f"{waveform.segment:.4f}", pin=pin,
                             bench="\n".join(lines), step=f"{CHAIN_STEP / 10:.4e}", stop=f"{stop:.6e}",
                             step_max=f"{CHAIN_STEP:.4e}", measures="\n".join(measures))
    return deck, names


def stage_error(plan: characterise.Plan, chain: Chain, segment: float) -> float:
    """Mean of the trial stage's rise and fall delay against the chain's, as a share."""
    waveform = driver.measured(chain.rise, chain.fall, segment)
    deck, names = stage_deck(plan, chain, waveform)
    values = comparison.run_cached(deck, plan, run_root(plan) / f"stage_{segment:.6f}", names)["values"]
    return (values["delay_r"] + values["delay_f"]) / 2 / chain.mean_delay - 1


def run_root(plan: characterise.Plan) -> Path:
    return characterise.BUILD / "waveform" / plan.kit.name


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def fit(kit_name: str, progress=print) -> driver.Waveform:
    plan = enable_plan(kit_name)
    chain = run_chain(plan)
    progress(f"{plan.label}: chain stage {CHAIN_READ} delays {chain.delay['rise'] * 1e12:.2f} ps rising and "
             f"{chain.delay['fall'] * 1e12:.2f} ps falling, slews {chain.output_slew['rise'] * 1e12:.2f} and "
             f"{chain.output_slew['fall'] * 1e12:.2f} ps")

    def error(segment: float) -> float:
        found = stage_error(plan, chain, segment)
        progress(f"  segment {segment:.4f} slews: stage mean {100 * found:+.3f} % against the chain")
        return found

    segment, best, tried = driver.bisect(error, SHORTEST, LONGEST, FIT_STEPS, FIT_TOLERANCE)
    pin, _ = ring_pin(plan)
    facts = {
        "kit": plan.kit.name,
        "corner": plan.corner.name,
        "chain": f"{CHAIN_STAGES} {plan.cell.name} on {pin}, stage {CHAIN_READ} read",
        "segment_slews": f"{segment:.6f}",
        "stage_error_pct": f"{100 * best:+.4f}",
        "trials": str(len(tried)),
        "chain_delay_rise_ps": f"{chain.delay['rise'] * 1e12:.4f}",
        "chain_delay_fall_ps": f"{chain.delay['fall'] * 1e12:.4f}",
        "chain_input_slew_rise_ps": f"{chain.input_slew['rise'] * 1e12:.4f}",
        "chain_input_slew_fall_ps": f"{chain.input_slew['fall'] * 1e12:.4f}",
        "chain_slew_rise_ps": f"{chain.output_slew['rise'] * 1e12:.4f}",
        "chain_slew_fall_ps": f"{chain.output_slew['fall'] * 1e12:.4f}",
        "load_rise_ff": f"{chain.load['rise'] * 1e15:.4f}",
        "load_fall_ff": f"{chain.load['fall'] * 1e15:.4f}",
        "delay_load_rise_ff": f"{chain.delay_load['rise'] * 1e15:.4f}",
        "delay_load_fall_ff": f"{chain.delay_load['fall'] * 1e15:.4f}",
    }
    return driver.measured(chain.rise, chain.fall, segment, facts)


TIME_MATCH      = 1e-5       # slews, beyond the file's six decimals
FACT_MATCH      = 1e-4       # share, for the chain figures


def differences(committed: driver.Waveform, found: driver.Waveform) -> list[str]:
    """Where a waveform measured now differs from the committed one, beyond the file's rounding."""
    lines = []
    if committed.shares.shape != found.shares.shape or np.any(committed.shares != found.shares):
        return [f"the shares differ: {committed.shares.tolist()} against {found.shares.tolist()}"]
    for share, old, new in zip(found.shares, committed.times, found.times):
        if abs(old - new) > TIME_MATCH:
            lines.append(f"share {share:g} at {old:.6f} slews, measured now at {new:.6f}")
    for name in sorted(set(committed.facts) | set(found.facts)):
        old, new = committed.facts.get(name), found.facts.get(name)
        try:
            same = abs(float(old) - float(new)) <= FACT_MATCH * max(abs(float(new)), 1.0)
        except (TypeError, ValueError):
            same = old == new
        if not same:
            lines.append(f"{name} is {old}, measured now as {new}")
    return lines


# ----------------------------------------------------------------------
# Sign-off configuration
# ----------------------------------------------------------------------

_WAVEFORM_LINE = re.compile(r"^waveform\s*=.*$", re.M)


def toml_points(waveform: driver.Waveform) -> str:
    """The waveform as signoff's [models] waveform, time from the edge's start."""
    pairs = ", ".join(f"[{time - waveform.times[0]:.6f}, {share:g}]" for time, share in zip(waveform.times, waveform.shares))
    return f"waveform = [{pairs}]"


def write_signoff(waveform: driver.Waveform, path: Path) -> Path:
    """Replace the waveform line of a signoff configuration's [models] group."""
    if not path.is_file():
        raise OpalError(f"{path} is missing")
    content = path.read_text()
    if len(_WAVEFORM_LINE.findall(content)) != 1 or "\n[models]\n" not in content:
        raise OpalError(f"{path} must hold one [models] group with one waveform line")
    with files.atomic(path) as temporary:
        temporary.write_text(_WAVEFORM_LINE.sub(lambda _: toml_points(waveform), content))
    return path


def write(kit_name: str, waveform: driver.Waveform, folder: Path | None = None) -> Path:
    path = (folder or driver.FOLDER) / f"{kit_name}.csv"
    with files.atomic(path) as temporary:
        temporary.write_text(driver.text(waveform, kit_name))
    return path
