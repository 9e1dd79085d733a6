# ----------------------------------------------------------------------
# studies.py    Enable-share rule and top-versus-bottom switching
# ----------------------------------------------------------------------

import dataclasses
from typing import Callable

import pandas as pd

from ..characterise.stages import from_sessions
from ..errors import OpalError
from ..kit import kits
from . import ring, transient

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

SHARE_LIMIT     = ring.SHARE_LIMIT
SEARCH_LIMIT    = 101        # longest odd ring that the share rule searches
FIRST_LENGTH    = 3
MARKER_ROLES    = ("least length",)   # rows that name a length, with no figure under a bound



def compared_stacks(names: tuple[str, ...] | None = None) -> tuple[tuple[str, str, str], ...]:
    """(kit, cell, network whose series stack is compared) of every stack of the kit rows, the built kits' unless
    NAMES are given."""
    return tuple((name, cell, network) for name in (kits.built() if names is None else names)
                 for cell, network in kits.kit(name).stacks)


# ----------------------------------------------------------------------
# Enable share
# ----------------------------------------------------------------------

def least_length(share: Callable[[int], float | None], limit: int = SEARCH_LIMIT, first: int = FIRST_LENGTH) -> int | None:
    """The least odd count of stages whose enable share lies below the limit, or None if none up to LIMIT does.

    SHARE gives None for a length that cannot swing rail to rail, which never meets the rule.
    """
    if first < 3 or first % 2 == 0 or limit < first:
        raise OpalError(f"the search runs over odd lengths from 3, not {first} to {limit}")
    for count in range(first, limit + 1, 2):
        value = share(count)
        # A ring too short to swing rail to rail has no share from the tables, so the rule cannot hold there
        if value is None:
            continue
        if not 0 < value < 1:
            raise OpalError(f"the enable share at {count} stages is {value!r}, not a share")
        if value < SHARE_LIMIT:
            return count
    return None


def share_job(req: ring.Request) -> list:
    """The ring transients at the ring's own length, at the least length that keeps the calculator's share below
    10 % and at two stages shorter, as rows of the share study; a listed row where no length up to the limit
    keeps it below."""
    from ..characterise.comparison import Comparison

    found = from_sessions(req)

    def share(count: int) -> float | None:
        try:
            return ring.calculate(dataclasses.replace(req, stages=count), found).enable_share
        except ring.NotFullSwing:
            return None

    least = least_length(share)
    cell, pin, _ = req.stage
    note = (f"{least} stages keep the calculator's share below 10 %" if least
            else f"no odd length up to {SEARCH_LIMIT} keeps the share below 10 %")
    rows = [Comparison(kit=req.kit, reference="share", cell=transient.label(req), pin=pin, position="-", state="-",
                       edge=str(least) if least else "none", role=MARKER_ROLES[0], project=float(least or SEARCH_LIMIT),
                       value=float(least or SEARCH_LIMIT), bound_pct=0.0, bound_abs=0.0, gated=False, unit="stages",
                       note=note)]
    lengths = {req.stages} | ({max(least - 2, FIRST_LENGTH), least} if least else set())
    for count in sorted(lengths):
        for item in transient.ring_reference(dataclasses.replace(req, stages=count)):
            rows.append(dataclasses.replace(item, reference="share", note=f"{item.note}, {count} stages"))
    return rows


def share_table(comparisons: pd.DataFrame, rings: list) -> pd.DataFrame:
    """One row a ring: the share at its own length from both sources, the least length and the transient's share
    at it and two stages shorter."""
    rows = []
    for req in rings:
        name = transient.label(req)
        study = comparisons[(comparisons["kit"] == req.kit) & (comparisons["reference"] == "share")
                            & comparisons["cell"].map(lambda label: same_ring(label, name))]
        marker = study[study["role"].isin(MARKER_ROLES)]
        if len(marker) != 1:
            raise OpalError(f"the share study has {len(marker)} least-length rows of {req.kit} {name}, where one is due")
        lengths = {_stages(label): shares(group, f"{req.kit} {label}")
                   for label, group in study[~study["role"].isin(MARKER_ROLES)].groupby("cell", sort=False)}
        if req.stages not in lengths:
            raise OpalError(f"the share study has no {req.stages}-stage ring of {req.kit} {name}")
        own = lengths[req.stages]
        row = {"kit": req.kit, "ring": name, "calculator share %": f"{100 * own[0]:.2f}",
               "transient share %": f"{100 * own[1]:.2f}",
               f"{req.stages} stages keep below 10 %": "yes" if own[1] < SHARE_LIMIT else "no"}
        edge = str(marker["edge"].iloc[0])
        if edge == "none":
            row |= {"least length": f"none up to {SEARCH_LIMIT}", "transient at least %": "-",
                    "transient two shorter %": "-", "rule holds on the transient": "-"}
        else:
            least = int(edge)
            if least not in lengths or (least - 2 >= FIRST_LENGTH and least - 2 not in lengths):
                raise OpalError(f"the share study lacks the {least}- or {least - 2}-stage ring of {req.kit} {name}")
            shorter = lengths.get(least - 2)
            row |= {"least length": str(least), "transient at least %": f"{100 * lengths[least][1]:.2f}",
                    "transient two shorter %": f"{100 * shorter[1]:.2f}" if shorter else "-",
                    "rule holds on the transient": "yes" if lengths[least][1] < SHARE_LIMIT
                    and (shorter is None or shorter[1] >= SHARE_LIMIT) else "no"}
        rows.append(row)
    return pd.DataFrame(rows)


def _stages(label: str) -> int:
    for part in label.split():
        if part.startswith("stages="):
            return int(part.split("=", 1)[1])
    return transient.RING_STAGES


def same_ring(label: str, name: str) -> bool:
    return " ".join(part for part in label.split() if not part.startswith("stages=")) == name


def shares(rows: pd.DataFrame, where: str) -> tuple[float, float]:
    """(calculator, transient) enable share from a ring's period and enable rows."""
    period = rows[rows["role"] == "period"]
    enable = rows[rows["role"] == "enable rise+fall"]
    if len(period) != 1 or len(enable) != 1:
        raise OpalError(f"{where}: the run has {len(period)} period and {len(enable)} enable rows, where one each is due")
    return (float(enable["project"].iloc[0] / period["project"].iloc[0]),
            float(enable["reference_value"].iloc[0] / period["reference_value"].iloc[0]))


# ----------------------------------------------------------------------
# Top against bottom
# ----------------------------------------------------------------------

def ends(positions: dict, network: str) -> tuple[str, str]:
    """(top, bottom) input of the series stack in NETWORK, by stack position."""
    ranked = sorted(positions, key=lambda pin: (positions[pin][network], pin))
    if positions[ranked[0]][network] == positions[ranked[-1]][network]:
        raise OpalError(f"the {network} network holds no series stack to compare")
    return ranked[0], ranked[-1]


def top_bottom(comparisons: pd.DataFrame, positions: dict, stacks: tuple | None = None) -> pd.DataFrame:
    """Period and stage delays of each stack's top and bottom ring, from both sources, and top minus bottom.

    POSITIONS maps (kit, cell) to the traced {pin: {"n", "p"}} stack positions.
    """
    rows = []
    for kit, cell, network in compared_stacks() if stacks is None else stacks:
        top, bottom = ends(positions[(kit, cell)], network)
        figures = {}
        for end, pin in (("top", top), ("bottom", bottom)):
            ring_rows = comparisons[(comparisons["kit"] == kit) & (comparisons["reference"] == "ring")
                                    & (comparisons["cell"] == f"{cell}:{pin}")]
            if ring_rows.empty:
                raise OpalError(f"the top-versus-bottom study has no ring of {kit} {cell}:{pin} in this run")
            figures[end] = {}
            for figure, role, edge in (("period", "period", "-"), ("rise delay", "stage edge", "rise"),
                                       ("fall delay", "stage edge", "fall")):
                chosen = ring_rows[(ring_rows["role"] == role) & (ring_rows["edge"] == edge)]
                if len(chosen) != 1:
                    raise OpalError(f"the top-versus-bottom study lacks the {figure} of {kit} {cell}:{pin}")
                figures[end][figure] = (float(chosen["project"].iloc[0]), float(chosen["reference_value"].iloc[0]),
                                        chosen["position"].iloc[0])
        for figure in ("period", "rise delay", "fall delay"):
            for source, index in (("calculator", 0), ("transient", 1)):
                top_value, bottom_value = figures["top"][figure][index], figures["bottom"][figure][index]
                rows.append({"kit": kit, "cell": cell, "stack": "NMOS" if network == "n" else "PMOS",
                             "top": f"{top} ({figures['top'][figure][2]})",
                             "bottom": f"{bottom} ({figures['bottom'][figure][2]})", "figure": figure,
                             "source": source, "top ps": f"{top_value:.2f}", "bottom ps": f"{bottom_value:.2f}",
                             "top - bottom ps": f"{top_value - bottom_value:+.2f}",
                             "top - bottom %": f"{100 * (top_value / bottom_value - 1):+.2f}"})
    return pd.DataFrame(rows)
