# ----------------------------------------------------------------------
# files.py    Whole-file writes through a temporary name
# ----------------------------------------------------------------------

import contextlib
import os
from pathlib import Path


@contextlib.contextmanager
def atomic(path: Path):
    """Yield a temporary path beside PATH, and rename it to PATH only when the block ends cleanly.

    A stopped run so leaves either the old file or the new one, never half of one.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.stem}.{os.getpid()}{path.suffix}")
    try:
        yield temporary
        temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)
