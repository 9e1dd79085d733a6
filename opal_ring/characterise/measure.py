# ----------------------------------------------------------------------
# measure.py    Crossings and charge from ngspice waveforms
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from opal_ring.errors import OpalError

EDGES = ("rise", "fall")


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

def _check_edge(edge: str) -> None:
    if edge not in EDGES:
        raise OpalError(f"edge {edge!r} is not one of {', '.join(EDGES)}")


def _check_waveform(time: np.ndarray, volts: np.ndarray, name: str = "voltage") -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or volts.ndim != 1:
        raise OpalError(f"time and {name} must be one-dimensional")
    if time.size != volts.size:
        raise OpalError(f"time has {time.size} samples but {name} has {volts.size}")
    if time.size < 2:
        raise OpalError(f"waveform has {time.size} samples, at least 2 are needed")
    if not np.all(np.isfinite(time)):
        raise OpalError("time holds a non-finite sample")
    if not np.all(np.isfinite(volts)):
        raise OpalError(f"{name} holds a non-finite sample")
    if np.any(np.diff(time) <= 0.0):
        raise OpalError("time is not strictly increasing")
    return time, volts


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def crossing(time: np.ndarray, volts: np.ndarray, level: float, edge: str, after: float = -math.inf) -> float:
    """First time after `after` at which `volts` crosses `level` on `edge`, interpolated linearly."""
    _check_edge(edge)
    time, volts = _check_waveform(time, volts)
    if not math.isfinite(level):
        raise OpalError(f"crossing level {level} is not finite")
    if math.isnan(after):
        raise OpalError("crossing start time is NaN")

    before, behind = volts[:-1], volts[1:]
    if edge == "rise":
        found = np.flatnonzero((before < level) & (behind >= level))
    else:
        found = np.flatnonzero((before > level) & (behind <= level))

    # A sample exactly on the level ends one segment and is not counted again by the next
    for k in found:
        fraction = (level - volts[k]) / (volts[k + 1] - volts[k])
        moment = time[k] + fraction * (time[k + 1] - time[k])
        if moment > after:
            return float(moment)

    raise OpalError(f"no {edge} crossing of {level:.6g} V after t = {after:.6g} s "
                    f"(waveform spans {volts.min():.6g} V to {volts.max():.6g} V)")


# ----------------------------------------------------------------------
# Charge capacitance
# ----------------------------------------------------------------------

def delivered(time: np.ndarray, current: np.ndarray, start: float, stop: float) -> float:
    """Charge that a source delivers between two times, by the trapezoid rule.

    ngspice reports the current into the source's + terminal, so the charge that it delivers is the negative
    integral.
    """
    flow = -current
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (flow[1:] + flow[:-1]) * np.diff(time))))
    return float(np.interp(stop, time, charge) - np.interp(start, time, charge))


def charge_capacitance(time: np.ndarray, volts: np.ndarray, current: np.ndarray, lower: float, upper: float,
                       edge: str, after: float = -math.inf) -> float:
    """Capacitance in farads seen by the ideal source that drives a pin between two voltages."""
    _check_edge(edge)
    time, volts = _check_waveform(time, volts)
    _, current = _check_waveform(time, current, "current")
    if not (math.isfinite(lower) and math.isfinite(upper)):
        raise OpalError(f"charge window {lower} V to {upper} V is not finite")
    if upper <= lower:
        raise OpalError(f"charge window upper level {upper:.6g} V is not above lower level {lower:.6g} V")

    # window edges
    if edge == "rise":
        first, last = lower, upper
    else:
        first, last = upper, lower
    start = crossing(time, volts, first, edge, after)
    stop = crossing(time, volts, last, edge, start)

    capacitance = delivered(time, current, start, stop) / (last - first)
    if not math.isfinite(capacitance) or capacitance <= 0.0:
        raise OpalError(f"{edge} charge capacitance between {lower:.6g} V and {upper:.6g} V is "
                        f"{capacitance:.6g} F, which is not a positive number (wrong edge or current sign?)")
    return capacitance


def charge_from_rail(time: np.ndarray, volts: np.ndarray, current: np.ndarray, start: float, rail: float,
                     level: float, edge: str) -> float:
    """Capacitance that the source sees from START, where the edge leaves RAIL, until it crosses LEVEL.

    This is the charge that the next stage takes before its driver reaches the delay threshold, so a
    lumped capacitor of this value delays that driver as the real input does.
    """
    _check_edge(edge)
    time, volts = _check_waveform(time, volts)
    _, current = _check_waveform(time, current, "current")
    if not all(math.isfinite(value) for value in (start, rail, level)):
        raise OpalError(f"charge from {rail} V at {start} s to {level} V is not finite")
    if (level - rail) * (1 if edge == "rise" else -1) <= 0:
        raise OpalError(f"a {edge} edge from {rail:.6g} V does not move towards {level:.6g} V")
    if not time[0] <= start <= time[-1]:
        raise OpalError(f"the edge start {start:.6g} s lies outside the waveform")
    stop = crossing(time, volts, level, edge, start)

    capacitance = delivered(time, current, start, stop) / (level - rail)
    if not math.isfinite(capacitance) or capacitance <= 0.0:
        raise OpalError(f"{edge} charge capacitance from the rail to {level:.6g} V is {capacitance:.6g} F, "
                        "which is not a positive number")
    return capacitance


# ----------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------

def read_wrdata(path: Path, columns: int) -> np.ndarray:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, time first."""
    path = Path(path)
    if columns < 1:
        raise OpalError(f"{path}: {columns} data columns requested, at least 1 is needed")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise OpalError(f"{path}: cannot read wrdata file ({error.strerror})") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise OpalError(f"{path}: wrdata file is empty")
    width = columns + 1

    # header of vector names
    names = lines[0].split()
    if len(names) != width:
        raise OpalError(f"{path}: header names {len(names)} vectors, expected {width} (time and {columns})")

    # data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise OpalError(f"{path}: line {number} has {len(fields)} values, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise OpalError(f"{path}: line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise OpalError(f"{path}: line {number} holds a non-finite value")
        rows.append(values)

    if len(rows) < 3:
        raise OpalError(f"{path}: {len(rows)} data rows, at least 3 are needed")
    return np.array(rows, dtype=float).T
