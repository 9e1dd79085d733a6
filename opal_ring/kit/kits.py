# ----------------------------------------------------------------------
# kits.py    Kit table and the kit interface of every stage
# ----------------------------------------------------------------------

from __future__ import annotations

import os
from pathlib import Path

from ..errors import OpalError
from . import sg13g2, sky130
from .base import Corner, Kit
from .facts import Header, KitCell, kept_facts, kit_cell, read_header

__all__ = ["KITS", "Corner", "Header", "Kit", "KitCell", "corner", "kept_facts", "kit", "kit_cell", "read_header",
           "roots"]


# ----------------------------------------------------------------------
# Kit table
# ----------------------------------------------------------------------

# A kit is a name and the builder of its own module, which gives its Kit from the PDK folder
_BUILDERS = {
    "sky130": sky130.make_kit,
    "sg13g2": sg13g2.make_kit,
}

KITS: tuple[str, ...] = tuple(_BUILDERS)


def _pdk_root() -> Path:
    return Path(os.path.abspath(os.environ.get("PDK_ROOT") or "/opt/pdk"))


def _flow_home() -> Path:
    # signoff takes the same default
    return Path(os.path.abspath(os.environ.get("FLOW_HOME") or "/opt/orfs/flow"))


def roots() -> dict[str, Path]:
    """The kit folders that a session key names by their variable, so a kit installed elsewhere keys the same."""
    return {"PDK_ROOT": _pdk_root(), "FLOW_HOME": _flow_home()}


def kit(name: str) -> Kit:
    if name not in KITS:
        raise OpalError(f"unknown kit {name!r}, known kits: {', '.join(KITS)}")
    return _BUILDERS[name](_pdk_root())


def corner(kit: Kit, name: str | None) -> Corner:
    if name is None:
        return next(iter(kit.corners.values()))
    if name not in kit.corners:
        raise OpalError(f"unknown corner {name!r} for kit {kit.name}, "
                        f"known corners: {', '.join(kit.corners)}")
    return kit.corners[name]
