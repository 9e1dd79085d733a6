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
    width: float | None       # None for a FinFET, whose size is its fin count
    length: float
    fins: int | None = None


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
# models take metres, as in "w=740.00n". The ASAP7 BSIM-CMG models take
# L in metres and a fin count, and have no W.
_MODELS = (
    (re.compile(r"sky130_fd_pr__(?:special_)?nfet\w*"), "n", 1e-6),
    (re.compile(r"sky130_fd_pr__(?:special_)?pfet\w*"), "p", 1e-6),
    (re.compile(r"sg13_(?:lv|hv)_nmos"),               "n", 1.0),
    (re.compile(r"sg13_(?:lv|hv)_pmos"),               "p", 1.0),
    (re.compile(r"nmos_(?:rvt|lvt|slvt)"),             "n", 1.0),
    (re.compile(r"pmos_(?:rvt|lvt|slvt)"),             "p", 1.0),
)
FIN_MODELS = re.compile(r"[np]mos_(?:rvt|lvt|slvt)")
MAX_FINS   = 1000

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


def _size(name: str, key: str, text: str, scale: float, where: str) -> float:
    try:
        size = _spice_number(text) * scale
    except ValueError:
        raise OpalError(f"{where}: {name} has an unreadable {key}={text}") from None
    if not MIN_SIZE <= size <= MAX_SIZE:
        raise OpalError(f"{where}: {name} {key}={text} gives {size:.3g} m, outside {MIN_SIZE:g} to {MAX_SIZE:g} m")
    return size


def _fins(name: str, params: dict, where: str) -> int:
    if "w" in params:
        raise OpalError(f"{where}: {name} is a FinFET, sized by nfin and not by w={params['w']}")
    if "nfin" not in params:
        raise OpalError(f"{where}: {name} has no nfin=")
    try:
        fins = float(_spice_number(params["nfin"]))
    except ValueError:
        raise OpalError(f"{where}: {name} has an unreadable nfin={params['nfin']}") from None
    if not (fins.is_integer() and 1 <= fins <= MAX_FINS):
        raise OpalError(f"{where}: {name} nfin={params['nfin']} is not a whole count from 1 to {MAX_FINS}")
    return int(fins)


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

    if "l" not in params:
        raise OpalError(f"{where}: {name} has no l=")
    length = _size(name, "l", params["l"], scale, where)
    if FIN_MODELS.fullmatch(model.lower()):
        return Device(name, drain, gate, source, bulk, model, polarity, None, length, _fins(name, params, where))
    if "w" not in params:
        raise OpalError(f"{where}: {name} has no w=")
    return Device(name, drain, gate, source, bulk, model, polarity, _size(name, "w", params["w"], scale, where),
                  length)


# ----------------------------------------------------------------------
# Topology view
# ----------------------------------------------------------------------

# An extracted cell (ASAP7) reaches its ports only through the resistors of
# its parasitic subcircuits, so the devices are read from a view in which
# every instance of a subcircuit of the same file is flattened, every pair
# of nets joined by a resistor is one net and capacitors are left out. Net
# names are compared without case, as SPICE compares them.

GROUND = "0"


@dataclass
class _Scope:
    prefix: str               # instance path of the nets inside, "" at the top
    ports: dict               # port name in lower case -> net outside


def _head(card: str) -> tuple[str, list[str]]:
    """(name, ports) of a .subckt card."""
    tokens = _tokens(card)
    ports = []
    for token in tokens[2:]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)
    return tokens[1], ports


def _definitions(cards: list) -> dict[str, int]:
    """Index of the .subckt card of every subcircuit of the file, by its name in lower case."""
    found = {}
    for index, (_, _, card) in enumerate(cards):
        tokens = card.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1:
            found.setdefault(tokens[1].lower(), index)
    return found


def _body(cards: list, start: int, path: Path) -> tuple[list, int]:
    """(the cards between .subckt and .ends, the last line number of .ends)."""
    name = cards[start][2].split()[1]
    body = []
    for first, last, card in cards[start + 1:]:
        keyword = card.split()[0].lower()
        if keyword == ".ends":
            return body, last
        if keyword == ".subckt":
            raise OpalError(f"{path}:{first}: .subckt inside .subckt {name}")
        body.append((first, card))
    raise OpalError(f"{path}:{cards[start][0]}: .subckt {name} has no .ends")


def _net(scope: _Scope, net: str) -> str:
    if net == GROUND:
        return net
    return scope.ports.get(net.lower(), f"{scope.prefix}{net}")


def _walk(cards: list, definitions: dict, start: int, scope: _Scope, path: Path, inside: tuple,
          devices: list, links: list) -> None:
    """Devices and resistor links of the subcircuit at START, its instances of the file's subcircuits flattened."""
    name = cards[start][2].split()[1]
    body, _ = _body(cards, start, path)
    for first, card in body:
        where = f"{path}:{first}"
        tokens = _tokens(card)
        keyword = tokens[0].lower()
        nodes = [token for token in tokens[1:] if "=" not in token]

        # Instance of a subcircuit of the same file
        if keyword[0] == "x" and nodes and nodes[-1].lower() in definitions:
            target = nodes[-1].lower()
            if target in inside:
                raise OpalError(f"{where}: {tokens[0]} instantiates {nodes[-1]} inside itself")
            _, ports = _head(cards[definitions[target]][2])
            if len(nodes) - 1 != len(ports):
                raise OpalError(f"{where}: {tokens[0]} gives {len(nodes) - 1} nets for the {len(ports)} ports "
                                f"of {nodes[-1]}")
            inner = _Scope(f"{scope.prefix}{tokens[0]}/",
                           {port.lower(): _net(scope, net) for port, net in zip(ports, nodes[:-1])})
            _walk(cards, definitions, definitions[target], inner, path, inside + (target,), devices, links)
        elif keyword[0] in "xmn":
            device = _mos(tokens, where)
            devices.append(Device(f"{scope.prefix}{device.name}", *(_net(scope, net) for net in
                                  (device.drain, device.gate, device.source, device.bulk)),
                                  device.model, device.polarity, device.width, device.length, device.fins))
        elif keyword[0] == "r":
            if len(nodes) < 2:
                raise OpalError(f"{where}: a resistor card needs 2 nets: {card}")
            links.append((_net(scope, nodes[0]), _net(scope, nodes[1])))
        elif keyword[0] == "c":
            continue
        else:
            raise OpalError(f"{where}: cannot read card {card!r} in .subckt {name}")


def _merged(devices: list[Device], links: list, ports: list[str]) -> list[Device]:
    """DEVICES with every net named after its group of nets joined by resistors.

    A group takes the spelling of the cell's port in it, else that of its first net met at the top level, else
    its first net met at all, so a cell with no resistors keeps its own net names.
    """
    parent: dict[str, str] = {}

    def root(key: str) -> str:
        while parent.setdefault(key, key) != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    for first, second in links:
        parent[root(first.lower())] = root(second.lower())

    met = [net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)]
    met += [net for pair in links for net in pair]
    names: dict[str, str] = {}
    for net in [*ports, *(net for net in met if "/" not in net), *met]:
        names.setdefault(root(net.lower()), net)

    def name(net: str) -> str:
        return names[root(net.lower())]

    return [Device(device.name, name(device.drain), name(device.gate), name(device.source), name(device.bulk),
                   device.model, device.polarity, device.width, device.length, device.fins) for device in devices]


def read_subckt(path: Path, name: str) -> Subckt:
    """Read subcircuit NAME from a SPICE file.

    X cards with 4 nets and a MOS model, M cards and N cards (OSDI devices)
    become devices, read through the topology view above. C cards are left
    out. Widths and lengths are returned in metres (see the unit rule above).
    """
    path = Path(path)
    try:
        raw = path.read_text().splitlines()
    except OSError as error:
        raise OpalError(f"{path}: cannot read netlist ({error.strerror})") from None
    cards = _logical_lines(raw, path)
    definitions = _definitions(cards)
    start = definitions.get(name.lower())
    if start is None:
        raise OpalError(f"{path}: no .subckt {name}")

    found, ports = _head(cards[start][2])
    devices, links = [], []
    _walk(cards, definitions, start, _Scope("", {}), path, (name.lower(),), devices, links)
    devices = _merged(devices, links, ports)

    _, end_line = _body(cards, start, path)
    text = "\n".join(raw[cards[start][0] - 1:end_line]) + "\n"
    return Subckt(found, tuple(ports), tuple(devices), text)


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

    # A gate cut from its pin, such as by a resistor missing from a parasitic subcircuit, drives nothing
    driven = {net for device in subckt.devices for net in (device.drain, device.source)} | supplies | set(inputs)
    for device in subckt.devices:
        if device.gate not in driven:
            raise OpalError(f"{subckt.name}: the gate of {device.name} is on {device.gate}, which reaches no pin, "
                            f"supply or channel, so it floats")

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
