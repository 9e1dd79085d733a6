# ----------------------------------------------------------------------
# base.py    Kit and corner records of every kit module
# ----------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..errors import OpalError


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    liberty: Path
    models: tuple[str, ...]
    library: Path | None = None      # model library whose section the decks include on its own
    section: str | None = None


@dataclass(frozen=True)
class Kit:
    """A kit's facts, and what the stages ask of it. A kit module overrides a method where its kit differs."""
    name: str
    pdk: str
    signoff_kit: str
    library: str
    extracted: bool
    corners: dict[str, Corner]
    power: tuple[str, ...]
    ground: tuple[str, ...]
    pg_types: dict[str, str]
    netlist: Path
    lef: Path
    cells: tuple[str, ...]
    enable: str
    spiceinit: tuple[str, ...]
    environment: dict[str, str]

    def cell_netlist(self, cell: str, build: Path) -> Path:
        """The netlist that holds the .subckt of CELL for a session: the kit's own."""
        return self.netlist

    def model_lines(self, corner: Corner, build: Path) -> list[str]:
        """The deck lines that load the corner's models."""
        return list(corner.models)


def require(path: Path) -> Path:
    if not path.is_file():
        raise OpalError(f"PDK file {path} is missing")
    return path
