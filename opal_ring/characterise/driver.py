# ----------------------------------------------------------------------
# driver.py    Driver waveform: file, normalisation and edges
# ----------------------------------------------------------------------

import functools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import OpalError

FOLDER        = Path(__file__).parents[1] / "waveforms"
SHARES        = tuple(round(0.05 * step, 2) for step in range(17))    # measured part, 0 to 0.8 of swing
FILE_SHARES   = SHARES + (1.0,)                                        # and the closing segment's end
GENERATOR     = "opal-ring waveform"
COLUMNS       = "time_slews,share"
# The project's signoff configurations, beside its build folder where every command runs; an installed
# package has no copy of its own
SIGNOFF       = Path("signoff")
SIGNOFF_TIME  = 0.5e-6       # slews, half the last place of the configuration's six decimals


# ----------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Waveform:
    """A rising edge as share of swing against time in slews, 0 at the delay threshold; a falling edge mirrors it."""
    times: np.ndarray
    shares: np.ndarray
    facts: dict = field(default_factory=dict)

    def __post_init__(self):
        times = np.asarray(self.times, dtype=float)
        shares = np.asarray(self.shares, dtype=float)
        if times.ndim != 1 or times.shape != shares.shape or times.size < 3:
            raise OpalError(f"a driver waveform needs at least 3 points of time and share, not {times.size}")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(shares))):
            raise OpalError("a driver waveform point is not finite")
        if np.any(np.diff(times) <= 0):
            raise OpalError(f"driver waveform times do not rise at point {int(np.argmax(np.diff(times) <= 0)) + 1}")
        if np.any(np.diff(shares) <= 0):
            raise OpalError(f"driver waveform shares do not rise at point {int(np.argmax(np.diff(shares) <= 0)) + 1}")
        if shares[0] != 0.0 or shares[-1] != 1.0:
            raise OpalError(f"a driver waveform runs from share 0 to share 1, not {shares[0]:g} to {shares[-1]:g}")
        object.__setattr__(self, "times", times)
        object.__setattr__(self, "shares", shares)

    def time_at(self, share: float) -> float:
        """Time in slews at which the edge reaches SHARE of its swing."""
        if not 0.0 <= share <= 1.0:
            raise OpalError(f"share {share} of swing lies outside 0 to 1")
        return float(np.interp(share, self.shares, self.times))

    def window(self, header, edge: str) -> tuple[float, float]:
        """Shares of swing at the lower and upper slew thresholds, along the edge."""
        if edge == "rise":
            return header.slew_lower["rise"], header.slew_upper["rise"]
        if edge == "fall":
            return 1.0 - header.slew_upper["fall"], 1.0 - header.slew_lower["fall"]
        raise OpalError(f"edge {edge!r} is not rise or fall")

    def scale(self, slew: float, header, edge: str) -> float:
        """Seconds per waveform time unit for an edge whose derated threshold time is SLEW."""
        if not (math.isfinite(slew) and slew > 0):
            raise OpalError(f"a driver edge needs a positive slew, not {slew!r} s")
        low, high = self.window(header, edge)
        return slew * header.slew_derate / (self.time_at(high) - self.time_at(low))

    def share(self, level: float, edge: str) -> float:
        """Share of swing at which an edge passes LEVEL, a fraction of the supply."""
        return level if edge == "rise" else 1.0 - level

    def edge(self, start: float, slew: float, header, edge: str, vdd: float) -> list[tuple[float, float]]:
        """(time, volts) of the edge, leaving its rail at START."""
        tau = self.scale(slew, header, edge)
        volts = self.shares * vdd if edge == "rise" else (1.0 - self.shares) * vdd
        return [(start + (time - self.times[0]) * tau, volt) for time, volt in zip(self.times, volts)]

    def duration(self, slew: float, header, edge: str) -> float:
        return (self.times[-1] - self.times[0]) * self.scale(slew, header, edge)

    def reach(self, slew: float, header, edge: str, level: float) -> float:
        """Time from the edge's start until it passes LEVEL, a fraction of the supply."""
        share = self.share(level, edge)
        return (self.time_at(share) - self.times[0]) * self.scale(slew, header, edge)

    @property
    def segment(self) -> float:
        """Length in slews of the closing straight segment to the rail."""
        return float(self.times[-1] - self.times[-2])


def pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


# ----------------------------------------------------------------------
# Measured edges
# ----------------------------------------------------------------------

def _rises(time: np.ndarray, share: np.ndarray, level: float) -> np.ndarray:
    """Every time at which SHARE rises through LEVEL; a sample on the level ends its segment."""
    found = np.flatnonzero((share[:-1] < level) & (share[1:] >= level))
    fraction = (level - share[found]) / (share[found + 1] - share[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def _last_rise_before(time: np.ndarray, share: np.ndarray, level: float, before: float) -> float:
    # A flat run on the level before the rise counts as the rail, so share 0 is where the edge leaves it
    found = np.flatnonzero((share[:-1] <= level) & (share[1:] > level))
    fraction = (level - share[found]) / (share[found + 1] - share[found])
    moments = time[found] + fraction * (time[found + 1] - time[found])
    moments = moments[moments <= before]
    if moments.size == 0:
        raise OpalError(f"the edge does not rise through share {level:g} before its delay threshold")
    return float(moments[-1])


def _first_rise_after(time: np.ndarray, share: np.ndarray, level: float, after: float) -> float:
    moments = _rises(time, share, level)
    moments = moments[moments >= after]
    if moments.size == 0:
        raise OpalError(f"the edge does not reach share {level:g} after its delay threshold")
    return float(moments[0])


def normalise(time, volts, vdd: float, header, edge: str) -> np.ndarray:
    """Times in slews, 0 at the delay threshold, at which a measured edge passes each of SHARES.

    The dip before the edge, from the stage's own gate-drain coupling, is cut off at share 0, so share 0 is
    the last time the edge leaves the rail.
    """
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 3:
        raise OpalError("a measured edge needs at least 3 samples of time and voltage")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))) or np.any(np.diff(time) <= 0):
        raise OpalError("a measured edge has a non-finite sample or a time that does not rise")
    if not vdd > 0:
        raise OpalError(f"the supply must be above 0 V, not {vdd}")
    if edge not in ("rise", "fall"):
        raise OpalError(f"edge {edge!r} is not rise or fall")
    share = volts / vdd if edge == "rise" else 1.0 - volts / vdd

    middle_share = header.input_threshold[edge] if edge == "rise" else 1.0 - header.input_threshold[edge]
    crossings = _rises(time, share, middle_share)
    if crossings.size != 1:
        raise OpalError(f"the {edge} edge passes its delay threshold {crossings.size} times, where once is due")
    middle = float(crossings[0])

    low, high = (header.slew_lower[edge], header.slew_upper[edge]) if edge == "rise" else \
        (1.0 - header.slew_upper[edge], 1.0 - header.slew_lower[edge])
    slew = (_first_rise_after(time, share, high, middle) if high > middle_share else
            _last_rise_before(time, share, high, middle)) - _last_rise_before(time, share, low, middle)
    slew /= header.slew_derate
    if not slew > 0:
        raise OpalError(f"the {edge} edge has a slew of {slew!r} s")

    found = []
    for level in SHARES:
        if level < middle_share:
            moment = _last_rise_before(time, share, level, middle)
        elif level == middle_share:
            moment = middle
        else:
            moment = _first_rise_after(time, share, level, middle)
        found.append((moment - middle) / slew)
    return np.array(found)


def measured(rise: np.ndarray, fall: np.ndarray, segment: float, facts: dict | None = None) -> Waveform:
    """The two normalised edges averaged in time at each share, closed by a straight segment to the rail."""
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if rise.shape != (len(SHARES),) or fall.shape != (len(SHARES),):
        raise OpalError(f"each normalised edge needs {len(SHARES)} times, one per share")
    if not (math.isfinite(segment) and segment > 0):
        raise OpalError(f"the closing segment must be longer than 0 slews, not {segment!r}")
    times = (rise + fall) / 2
    return Waveform(np.append(times, times[-1] + segment), np.append(SHARES, 1.0), facts or {})


# ----------------------------------------------------------------------
# Segment fit
# ----------------------------------------------------------------------

def bisect(error, shortest: float, longest: float, steps: int, tolerance: float) -> tuple[float, float, list]:
    """(length, its error, every (length, error) tried). ERROR must change sign between the two ends."""
    if steps < 1 or not 0 < shortest < longest:
        raise OpalError(f"a bisection needs 0 < {shortest} < {longest} and at least one step")
    tried = [(shortest, error(shortest)), (longest, error(longest))]
    (low, low_error), (high, high_error) = tried
    if low_error * high_error > 0:
        raise OpalError(f"the error is {100 * low_error:+.2f} % at {low:g} slews and {100 * high_error:+.2f} % at "
                        f"{high:g} slews, so no length between them meets the chain")
    for _ in range(steps):
        middle = (low + high) / 2
        middle_error = error(middle)
        tried.append((middle, middle_error))
        if (middle_error > 0) == (low_error > 0):
            low, low_error = middle, middle_error
        else:
            high, high_error = middle, middle_error
    length, best = min(((low, low_error), (high, high_error)), key=lambda pair: abs(pair[1]))
    if abs(best) > tolerance:
        raise OpalError(f"after {steps} steps the best length, {length:.4g} slews, is still {100 * best:+.2f} % from "
                        f"the chain, past {100 * tolerance:g} %")
    return length, best, tried


# ----------------------------------------------------------------------
# File
# ----------------------------------------------------------------------

_FACT = re.compile(r"^#\s*([a-z_]+)\s*=\s*(.+?)\s*$")


def path(kit: str) -> Path:
    return FOLDER / f"{kit}.csv"


def text(waveform: Waveform, kit: str) -> str:
    lines = [f"# generated by {GENERATOR} --kit {kit}; do not edit"]
    lines += [f"# {name} = {value}" for name, value in waveform.facts.items()]
    lines.append(COLUMNS)
    lines += [f"{time:.6f},{share:g}" for time, share in zip(waveform.times, waveform.shares)]
    return "\n".join(lines) + "\n"


def parse(content: str, source: str) -> Waveform:
    lines = [line.strip() for line in content.splitlines() if line.strip()]
    if not lines or not lines[0].startswith(f"# generated by {GENERATOR}"):
        raise OpalError(f"{source}: the first line must name its generator, {GENERATOR}")
    facts, rows, header = {}, [], False
    for number, line in enumerate(lines[1:], start=2):
        if line.startswith("#"):
            match = _FACT.match(line)
            if not match:
                raise OpalError(f"{source}:{number}: a comment line is '# name = value', not {line!r}")
            facts[match[1]] = match[2]
            continue
        if not header:
            if line != COLUMNS:
                raise OpalError(f"{source}:{number}: the column line must be {COLUMNS!r}, not {line!r}")
            header = True
            continue
        parts = line.split(",")
        try:
            if len(parts) != 2:
                raise ValueError
            rows.append((float(parts[0]), float(parts[1])))
        except ValueError:
            raise OpalError(f"{source}:{number}: a point is two numbers, time and share, not {line!r}") from None
    if not header or not rows:
        raise OpalError(f"{source}: no waveform points")
    try:
        times, shares = zip(*rows)
        return Waveform(np.array(times), np.array(shares), facts)
    except OpalError as error:
        raise OpalError(f"{source}: {error}") from None


def listed(shares: list[str]) -> str:
    return f"share {shares[0]} is" if len(shares) == 1 else f"shares {', '.join(shares)} are"


def held_shares(waveform: Waveform, source: str) -> Waveform:
    """WAVEFORM, if it holds exactly the shares that opal-ring waveform writes."""
    found = [float(share) for share in waveform.shares]
    if found != list(FILE_SHARES):
        missing = [f"{share:g}" for share in FILE_SHARES if share not in found]
        extra = [f"{share:g}" for share in found if share not in FILE_SHARES]
        what = "; ".join(([f"{listed(missing)} missing"] if missing else [])
                         + ([f"{listed(extra)} not one of them"] if extra else []))
        raise OpalError(f"{source}: {GENERATOR} writes the shares 0 to 0.8 in steps of 0.05 and 1, "
                        f"{len(FILE_SHARES)} points, where this file holds {len(found)}: {what}")
    return waveform


def signoff_points(path: Path) -> list[tuple[float, float]]:
    """The [models] waveform of a signoff configuration, as (time from the edge's start, share)."""
    try:
        content = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise OpalError(f"{path} is missing; it declares the driver waveform that the Liberty must carry") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise OpalError(f"{path} cannot be read: {error}") from None
    models = content.get("models")
    points = models.get("waveform") if isinstance(models, dict) else None
    try:
        return [(float(time), float(share)) for time, share in points]
    except (TypeError, ValueError):
        raise OpalError(f"{path}: [models] waveform must be a list of [time, share] pairs") from None


def signoff_difference(waveform: Waveform, points: list[tuple[float, float]]) -> str | None:
    """Where WAVEFORM, timed from its start, departs from the configuration's POINTS; None where it does not."""
    if len(points) != len(waveform.times):
        return f"{len(waveform.times)} points against {len(points)}"
    for time, share, (written_time, written_share) in zip(waveform.times - waveform.times[0], waveform.shares, points):
        if abs(share - written_share) > 1e-9:
            return f"share {share:g} against {written_share:g}"
        if abs(time - written_time) > SIGNOFF_TIME + 1e-12:
            return f"share {share:g} at {time:.6f} slews against {written_time:.6f}"
    return None


def hold_to_signoff(waveform: Waveform, kit: str, file: Path, folder: Path | None = None) -> Waveform:
    """WAVEFORM, if the signoff configuration of KIT declares the same points; FILE names its source."""
    configuration = (folder or SIGNOFF) / f"{kit}.toml"
    difference = signoff_difference(waveform, signoff_points(configuration))
    if difference:
        raise OpalError(f"{file} and {configuration} hold different driver waveforms ({difference}); "
                        f"run opal-ring waveform --kit {kit}, which writes both")
    return waveform


def _stamp(file: Path, missing: str) -> tuple[int, int]:
    try:
        status = file.stat()
    except OSError:
        raise OpalError(missing) from None
    return status.st_mtime_ns, status.st_size


@functools.lru_cache(maxsize=8)
def _load(file: Path, stamp: tuple[int, int]) -> Waveform:
    try:
        content = file.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise OpalError(f"{file} cannot be read as text: {error}") from None
    return held_shares(parse(content, str(file)), str(file))


@functools.lru_cache(maxsize=8)
def _committed(kit: str, file: Path, stamp: tuple, configuration: Path, configuration_stamp: tuple) -> Waveform:
    return hold_to_signoff(_load(file, stamp), kit, file, configuration.parent)


def load(kit: str, folder: Path | None = None) -> Waveform:
    """The driver waveform of KIT. The committed one, from no FOLDER, must equal the signoff configuration's.

    Every session's deck is drawn with it, so a file that departs from the configuration stops the command
    before any session runs, not when the Liberty is written.
    """
    file = (folder or FOLDER) / f"{kit}.csv"
    stamp = _stamp(file, f"{file} is missing; run opal-ring waveform --kit {kit} to measure it")
    if folder is not None:
        return _load(file, stamp)
    configuration = SIGNOFF / f"{kit}.toml"
    configuration_stamp = _stamp(configuration, f"{configuration} is missing; it declares the driver waveform "
                                                "that the Liberty must carry")
    return _committed(kit, file, stamp, configuration, configuration_stamp)
