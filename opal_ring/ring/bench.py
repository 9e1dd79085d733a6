# ----------------------------------------------------------------------
# bench.py    Monte Carlo ring benches for signoff
# ----------------------------------------------------------------------

import re
from pathlib import Path
from string import Template

from .. import files
from ..characterise import characterise
from ..characterise.stages import from_sessions
from ..errors import OpalError
from ..kit import kits
from . import ring, transient

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

FOLDER          = Path("signoff/benches")   # a folder a kit, because both kits have a nand3_1
LIST            = transient.LIST_FOLDER / "mc.txt"
CI_LIST         = transient.LIST_FOLDER / "mc_ci.txt"
# The measure needs 9 rising edges of node 0, about 8.5 periods after the enable edge. A run of 12 nominal
# periods still gives them for a ring 40 % slower than its nominal, such as a bench wired on the wrong pin
# (17.5 % slower on the bottom input of sky130 nand3_1), where 10 periods left the measure empty.
RUN_PERIODS     = 12         # nominal periods after the enable edge
SKIPPED         = 3          # start-up periods left out
MEAN_PERIODS    = 5          # periods averaged

_OPTION = re.compile(r"^\.option\b.*$", re.M | re.I)


def name(req: ring.Request) -> str:
    """ring_CELL_PIN, the cell without its library prefix: ring_nand3_1_a."""
    cell, pin, _ = req.stage
    short = cell.split("__", 1)[1] if "__" in cell else cell.split("_", 1)[1]
    return f"ring_{short}_{pin.lower()}"


def read_list(path: Path) -> list[ring.Request]:
    """The rings of a study list: 13 stages, the kit's enable gate, the pin in its ring state."""
    found = transient.read_list(Path(path))
    names = {}
    for req in found:
        kit = kits.kit(req.kit)
        if not kit.mismatch:
            raise OpalError(f"{path}: {transient.label(req)} is a ring of {kit.name}, which has no mismatch models, "
                            f"so the Monte Carlo study has no bench of it")
        if req.stages != transient.RING_STAGES or req.enable[0] != kit.enable or req.stage[2] is not None:
            raise OpalError(f"{path}: {transient.label(req)} is not a bench ring, which has {transient.RING_STAGES} "
                            f"stages, the enable gate {kit.enable} and its pin in the ring state")
        key = (req.kit, name(req))
        if key in names:
            raise OpalError(f"{path}: {transient.label(req)} and {names[key]} give the one bench {name(req)}")
        names[key] = transient.label(req)
    return found


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def option_line() -> str:
    """The .option line of the ring transient reference, so that a bench solves as the reference does."""
    found = _OPTION.findall((characterise.DECKS / "ring.sp").read_text())
    if len(found) != 1:
        raise OpalError(f"the ring transient template holds {len(found)} .option lines, where one is due")
    return found[0]


def deck(req: ring.Request, found: dict, period: float) -> str:
    """The ring of REQ as the ring transient reference builds it, for RUN_PERIODS of PERIOD, with a period measure."""
    cell, pin, _ = req.stage
    gate, gate_pin = req.enable
    plan = found[cell].plan
    enable, stages, end = transient.parts(req, found)
    step = period / transient.STEPS_PER_PERIOD
    level = plan.header.output_threshold["rise"] * plan.corner.vdd
    return Template((characterise.DECKS / "ring_bench.sp").read_text()).substitute(
        stages=req.stages, cell=cell, pin=pin, gate=f"{gate} {gate_pin}", kit=req.kit, corner=req.corner,
        period=f"{period * 1e12:.2f}", option=option_line(), enable="\n".join(enable), ring="\n".join(stages),
        periods=MEAN_PERIODS, skipped=SKIPPED, step=f"{step / 10:.4e}", stop=f"{end + RUN_PERIODS * period:.6e}",
        step_max=f"{step:.4e}", level=f"{level:.6g}", first=SKIPPED + 1, last=SKIPPED + MEAN_PERIODS + 1)


def write(req: ring.Request, folder: Path = FOLDER, progress=None) -> tuple[Path, float]:
    """(the bench file, the calculator's period) of one ring."""
    found = from_sessions(req, progress)
    solved = ring.calculate(req, found, "measured")
    path = Path(folder) / req.kit / f"{name(req)}.sp"
    with files.atomic(path) as temporary:
        temporary.write_text(deck(req, found, solved.period))
    return path, solved.period
