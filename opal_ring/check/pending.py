# ----------------------------------------------------------------------
# pending.py    The list of unmet figures, and its accuracy guard
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import OpalError

# signoff's accuracy checks, and the project's own bounded references
SIGNOFF_ACCURACY = {"arcs", "reference"}
OWN_ACCURACY     = {"capacitance-reference", "edge-capacitance-reference", "ring-period", "sta-stage-delays",
                    "timed-paths", "stage-delays", "unit-delay"}
NOT_BUILT        = "not built:"

_KEY = re.compile(r"[\w*.+-]+(:[\w*.+/-]+)+")


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int

    @property
    def check(self) -> str:
        return self.key.split(":")[1]


def read(path: Path) -> list[Row]:
    if path.is_dir():
        raise OpalError(f"{path} is a folder, not a file; give --file the list of unmet figures")
    if not path.is_file():
        raise OpalError(f"{path} does not exist; an empty list is an empty file")
    try:
        content = path.read_text()
    except UnicodeDecodeError:
        raise OpalError(f"{path} is not a text file; the list of unmet figures holds one row a line") from None
    rows = []
    for number, line in enumerate(content.splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if not _KEY.fullmatch(parts[0]) or len(parts) < 2 or not parts[1].strip():
            raise OpalError(f"{path}:{number}: a row is KEY and a plain reason, not {text!r}")
        rows.append(Row(parts[0], parts[1].strip(), number))
    keys = [row.key for row in rows]
    twice = sorted({key for key in keys if keys.count(key) > 1})
    if twice:
        raise OpalError(f"{path}: {', '.join(twice)} stands twice")
    return rows


def accuracy_rows(rows: list[Row]) -> list[Row]:
    """Rows that park a missed accuracy figure. A part that is not built yet is no missed figure.

    signoff's delay, slew and reference items are accuracy gates. Its rough capacitance, energy and leakage
    items are not, and a row for one stands only as a fault of the tool, with a reason that starts 'tool:'.
    """
    found = []
    for row in rows:
        item = row.key.split(":", 2)[2] if row.key.count(":") >= 2 else ""
        rough = any(f"/{kind}/" in f"/{item}/" for kind in ("capacitance", "energy", "leakage"))
        if row.check in SIGNOFF_ACCURACY and not (rough and row.reason.startswith("tool:")):
            found.append(row)
        elif row.key.startswith("opal:") and row.check in OWN_ACCURACY and not row.reason.startswith(NOT_BUILT):
            found.append(row)
    return found
