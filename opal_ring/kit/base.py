# ----------------------------------------------------------------------
# base.py    Kit and corner records of every kit module
# ----------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field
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
    cell_liberty: tuple[Path, ...] = ()   # where the cells' groups are sought, where they lie beyond liberty

    @property
    def libraries(self) -> tuple[Path, ...]:
        """The kit's Liberty files of the corner, each cell's group in one of them; liberty gives the header."""
        return self.cell_liberty or (self.liberty,)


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
    built: tuple[str, ...] = ()                  # cells characterised so far, the rest stand on signoff/pending
    stacks: tuple[tuple[str, str], ...] = ()     # (cell, network) of the top-against-bottom study
    load_steps: dict[str, float] = field(default_factory=dict)   # cells whose load axis needs a finer step
    budget: float = 0.0                          # the plan's seconds for one transient, one thread
    mismatch: bool = True                        # mismatch models, so the Monte Carlo study covers the kit

    def check_cell(self, cell: str) -> str:
        """CELL, if it is in the kit's cell set."""
        if cell not in self.cells:
            raise OpalError(f"{cell} is not in the {self.name} cell set; known cells: {', '.join(self.cells)}")
        return cell

    def cell_netlist(self, cell: str, build: Path) -> Path:
        """The netlist that holds the .subckt of CELL for a session: the kit's own."""
        return self.netlist

    def base_cell(self, cell: str) -> str:
        """CELL by the name that it shares with the other flavours of its library: its own name here."""
        return cell

    def model_lines(self, corner: Corner, build: Path) -> list[str]:
        """The deck lines that load the corner's models."""
        return list(corner.models)


def require(path: Path) -> Path:
    if not path.is_file():
        raise OpalError(f"PDK file {path} is missing")
    return path
