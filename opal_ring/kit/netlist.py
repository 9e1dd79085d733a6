# ----------------------------------------------------------------------
# netlist.py    Cell subcircuits and transistor stack positions
# ----------------------------------------------------------------------

import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from ..errors import OpalError


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    polarity: str
    width: float
    length: float


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    text: str


# ----------------------------------------------------------------------
# Models and units
# ----------------------------------------------------------------------

# The sky130 device models are read under ".option scale=1.0u", so a
# geometry value there is in micrometres once its suffix is applied. The
# kit's "w=650000u" and Magic's "w=0.65" are both 0.65 um. The sg13g2
# models take metres, as in "w=740.00n".
_MODELS = (
    (re.compile(r"sky130_fd_pr__(?:special_)?nfet\w*"), "n", 1e-6),
    (re.compile(r"sky130_fd_pr__(?:special_)?pfet\w*"), "p", 1e-6),
    (re.compile(r"sg13_(?:lv|hv)_nmos"),               "n", 1.0),
    (re.compile(r"sg13_(?:lv|hv)_pmos"),               "p", 1.0),
)

_SUFFIXES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "mil": 25.4e-6,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}

_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.IGNORECASE)

# Channel sizes outside this range in metres mean a unit was misread
MIN_SIZE = 10e-9
MAX_SIZE = 1e-3


def _model(model: str):
    for pattern, polarity, scale in _MODELS:
        if pattern.fullmatch(model.lower()):
            return polarity, scale
    return None


def _spice_number(text: str) -> float:
    """Value of a SPICE number with an optional scale suffix (1e+06u, 740.00n, 0.15)."""
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * _SUFFIXES.get(suffix, 1.0)


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def _strip_comment(line: str) -> str:
    if line.lstrip().startswith("*"):
        return ""
    match = re.search(r"(?:^|\s)\$", line)
    return line[:match.start()] if match else line


def _logical_lines(raw: list[str], path: Path):
    """Joined cards as (first line number, last line number, text)."""
    cards = []
    for number, line in enumerate(raw, start=1):
        body = _strip_comment(line).strip()
        if not body:
            continue
        if body.startswith("+"):
            if not cards:
                raise OpalError(f"{path}:{number}: continuation with no card before it")
            first, _, text = cards[-1]
            cards[-1] = (first, number, f"{text} {body[1:].strip()}")
        else:
            cards.append((number, number, body))
    return cards


def _tokens(card: str) -> list[str]:
    return re.sub(r"\s*=\s*", "=", card).split()


def _mos(tokens: list[str], where: str) -> Device:
    nodes = [token for token in tokens if "=" not in token]
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value
    if len(nodes) != 6 or any("=" in token for token in tokens[:6]):
        raise OpalError(f"{where}: a MOS card needs 4 nets and a model before its parameters: {' '.join(tokens)}")

    name, drain, gate, source, bulk, model = nodes
    known = _model(model)
    if known is None:
        raise OpalError(f"{where}: unknown device model {model} on {name}")
    polarity, scale = known

    sizes = {}
    for key in ("w", "l"):
        if key not in params:
            raise OpalError(f"{where}: {name} has no {key}=")
        try:
            sizes[key] = _spice_number(params[key]) * scale
        except ValueError:
            raise OpalError(f"{where}: {name} has an unreadable {key}={params[key]}") from None
        if not MIN_SIZE <= sizes[key] <= MAX_SIZE:
            raise OpalError(f"{where}: {name} {key}={params[key]} gives {sizes[key]:.3g} m, "
                            f"outside {MIN_SIZE:g} to {MAX_SIZE:g} m")

    return Device(name, drain, gate, source, bulk, model, polarity, sizes["w"], sizes["l"])


def read_subckt(path: Path, name: str) -> Subckt:
    """Read subcircuit NAME from a SPICE file.

    X cards with 4 nets and a MOS model, and M cards, become devices. C and
    R cards stay in the text only. Widths and lengths are returned in metres
    (see the unit rule above).
    """
    path = Path(path)
    try:
        raw = path.read_text().splitlines()
    except OSError as error:
        raise OpalError(f"{path}: cannot read netlist ({error.strerror})") from None
    cards = _logical_lines(raw, path)

    # Find the subcircuit
    start = None
    for index, (first, last, card) in enumerate(cards):
        tokens = card.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name.lower():
            start = index
            break
    if start is None:
        raise OpalError(f"{path}: no .subckt {name}")

    head_line = cards[start][0]
    ports = []
    for token in _tokens(cards[start][2])[2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)

    # Cards up to .ends
    devices = []
    end_line = None
    for first, last, card in cards[start + 1:]:
        where = f"{path}:{first}"
        tokens = _tokens(card)
        keyword = tokens[0].lower()
        if keyword == ".ends":
            end_line = last
            break
        if keyword == ".subckt":
            raise OpalError(f"{where}: .subckt inside .subckt {name}")
        if keyword[0] in "xm":
            devices.append(_mos(tokens, where))
        elif keyword[0] in "cr":
            continue
        else:
            raise OpalError(f"{where}: cannot read card {card!r} in .subckt {name}")
    if end_line is None:
        raise OpalError(f"{path}:{head_line}: .subckt {name} has no .ends")

    text = "\n".join(raw[head_line - 1:end_line]) + "\n"
    return Subckt(cards[start][2].split()[1], tuple(ports), tuple(devices), text)


# ----------------------------------------------------------------------
# Stack positions
# ----------------------------------------------------------------------

def _distances(devices: list[Device], output: str, supplies: set[str]) -> dict[str, int]:
    """Channel count from OUTPUT to every net reached without crossing a supply."""
    neighbours: dict[str, list[str]] = {}
    for device in devices:
        neighbours.setdefault(device.drain, []).append(device.source)
        neighbours.setdefault(device.source, []).append(device.drain)

    distance = {output: 0}
    queue = deque([output])
    while queue:
        net = queue.popleft()
        if net in supplies:
            continue
        for other in neighbours.get(net, []):
            if other not in distance:
                distance[other] = distance[net] + 1
                queue.append(other)
    return distance


def stack_positions(subckt: Subckt, output: str, inputs: list[str],
                    power: set[str], ground: set[str]) -> dict[str, dict[str, int]]:
    """Position of every input in the pull-down (n) and pull-up (p) networks.

    The position is the number of channels between the pin's devices and
    OUTPUT, 0 being a device that touches OUTPUT. Drain and source are taken
    as an unordered pair, and every finger of a pin must agree.
    """
    supplies = set(power) | set(ground)
    if output in supplies:
        raise OpalError(f"{subckt.name}: output {output} is a supply net")

    positions: dict[str, dict[str, int]] = {pin: {} for pin in inputs}
    for polarity in ("n", "p"):
        network = [device for device in subckt.devices if device.polarity == polarity]
        distance = _distances(network, output, supplies)

        for pin in inputs:
            fingers = [device for device in network if device.gate == pin]
            if not fingers:
                raise OpalError(f"{subckt.name}: pin {pin} drives no {polarity}-channel device")

            found = {}
            for device in fingers:
                # A supply terminal gives no position, since the search stops there
                reached = [distance[net] for net in (device.drain, device.source)
                           if net in distance and net not in supplies]
                if not reached:
                    raise OpalError(f"{subckt.name}: {device.name} (pin {pin}) does not reach {output} "
                                    f"through the {polarity}-channel network")
                found[device.name] = min(reached)

            if len(set(found.values())) > 1:
                listing = ", ".join(f"{device} at {position}" for device, position in found.items())
                raise OpalError(f"{subckt.name}: fingers of pin {pin} disagree in the "
                                f"{polarity}-channel network ({listing})")
            positions[pin][polarity] = next(iter(found.values()))

    return positions


# ----------------------------------------------------------------------
# Floating nodes
# ----------------------------------------------------------------------

def floating_nets(subckt: Subckt, pin: str, state: dict[str, int], output: str,
                  power: set[str], ground: set[str]) -> list[str]:
    """Nets left with no path to a supply through conducting devices at either end of PIN's sweep.

    Such a net sits at a leakage balance in a DC operating point but keeps its charge through a
    transient edge, so the two views of the pin's charge part there.
    """
    missing = ({pin} | set(state)) - {device.gate for device in subckt.devices}
    if missing:
        raise OpalError(f"{subckt.name}: {', '.join(sorted(missing))} gates no device")
    supplies = set(power) | set(ground)
    inputs = {pin} | set(state)
    nets = {net for device in subckt.devices for net in (device.drain, device.source)} - supplies - inputs
    floating = set()
    for level in (0, 1):
        levels = state | {pin: level}
        links: dict[str, set[str]] = {}
        for device in subckt.devices:
            if device.gate not in levels:
                raise OpalError(f"{subckt.name}: {device.name} is gated by {device.gate}, which has no level")
            if levels[device.gate] == (1 if device.polarity == "n" else 0):
                links.setdefault(device.drain, set()).add(device.source)
                links.setdefault(device.source, set()).add(device.drain)
        reached, frontier = set(supplies), list(supplies)
        while frontier:
            for other in links.get(frontier.pop(), ()):
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
        floating |= nets - reached
    return sorted(floating)
