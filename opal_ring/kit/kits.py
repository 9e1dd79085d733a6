# ----------------------------------------------------------------------
# kits.py    Kit table and the kit interface of every stage
# ----------------------------------------------------------------------

from __future__ import annotations

import os
from pathlib import Path

from ..errors import OpalError
from . import asap7, sg13g2, sky130
from .base import Corner, Kit
from .facts import Header, KitCell, corner_header, kept_facts, kit_cell, read_header

__all__ = ["KITS", "Corner", "Header", "Kit", "KitCell", "built", "corner", "corner_header", "kept_facts", "kit",
           "kit_cell", "read_header", "roots", "studied", "unstudied"]


# ----------------------------------------------------------------------
# Kit table
# ----------------------------------------------------------------------

# A kit is a name and the builder of its own module, which gives its Kit from the kit folders. Each ASAP7
# threshold flavour is a library of its own, so each is a kit of its own.
_BUILDERS = {
    "sky130":     lambda found: sky130.make_kit(found["PDK_ROOT"]),
    "sg13g2":     lambda found: sg13g2.make_kit(found["PDK_ROOT"]),
    **{f"asap7-{flavour}": (lambda found, flavour=flavour: asap7.make_kit(found["PDK_ROOT"], found["FLOW_HOME"],
                                                                          flavour))
       for flavour in asap7.FLAVOURS},
}

KITS: tuple[str, ...] = tuple(_BUILDERS)

# A name that stands for several kits, which a command cannot choose between
_FAMILIES = {"asap7": tuple(name for name in KITS if name.startswith("asap7-"))}


def _pdk_root() -> Path:
    return Path(os.path.abspath(os.environ.get("PDK_ROOT") or "/opt/pdk"))


def _flow_home() -> Path:
    # signoff takes the same default
    return Path(os.path.abspath(os.environ.get("FLOW_HOME") or "/opt/orfs/flow"))


def roots() -> dict[str, Path]:
    """The kit folders that a session key names by their variable, so a kit installed elsewhere keys the same."""
    return {"PDK_ROOT": _pdk_root(), "FLOW_HOME": _flow_home()}


def kit(name: str) -> Kit:
    if name in _FAMILIES:
        raise OpalError(f"kit {name} names no threshold flavour; give one of {', '.join(_FAMILIES[name])}")
    if name not in KITS:
        raise OpalError(f"unknown kit {name!r}, known kits: {', '.join(KITS)}")
    return _BUILDERS[name](roots())


def built() -> tuple[str, ...]:
    """The kits with cells characterised, whose waveform and signoff configuration are committed too.

    Every kit (--kit all), the default kits of check, the datasheet and the waveform check mean these.
    """
    return tuple(name for name in KITS if kit(name).built)


def studied() -> tuple[str, ...]:
    """The built kits with mismatch models, which the Monte Carlo study covers."""
    return tuple(name for name in built() if kit(name).mismatch)


def unstudied() -> tuple[str, ...]:
    """The kits without mismatch models."""
    return tuple(name for name in KITS if not kit(name).mismatch)


def corner(kit: Kit, name: str | None) -> Corner:
    if name is None:
        return next(iter(kit.corners.values()))
    if name not in kit.corners:
        raise OpalError(f"unknown corner {name!r} for kit {kit.name}, "
                        f"known corners: {', '.join(kit.corners)}")
    return kit.corners[name]
