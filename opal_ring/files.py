# ----------------------------------------------------------------------
# files.py    Whole-file writes, writable folders and list files
# ----------------------------------------------------------------------

import contextlib
import os
from pathlib import Path

from .errors import OpalError


@contextlib.contextmanager
def atomic(path: Path):
    """Yield a temporary path beside PATH, and rename it to PATH only when the block ends cleanly.

    A stopped run so leaves either the old file or the new one, never half of one.
    """
    path = Path(path)
    if path.is_dir():
        raise OpalError(f"{path} is a folder, where a file is due")
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.stem}.{os.getpid()}{path.suffix}")
    try:
        yield temporary
        temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)


def writable(folder: Path, purpose: str,
             remedy: str = "make it writable, or set OPAL_RING_BUILD to another build folder") -> None:
    """Stop with a message naming FOLDER when no file can be made in it, before any work that would be lost.

    A folder not made yet is judged by its nearest existing parent, which must take the new folder.
    """
    place = Path(folder)
    while not place.exists() and place.parent != place:
        place = place.parent
    if not place.is_dir():
        raise OpalError(f"{place} is not a folder, so {purpose}")
    if not os.access(place, os.W_OK | os.X_OK):
        raise OpalError(f"{place} is not writable, so {purpose} ({remedy})")


def target(path: Path, option: str) -> None:
    """Stop when the file that OPTION names cannot be written, before the work that would fill it."""
    path = Path(path)
    if path.is_dir():
        raise OpalError(f"{option} {path} is a folder; give the file to write")
    writable(path.parent, f"{option} {path} cannot be written", "make it writable, or name a file elsewhere")


def renew(path: Path, text: str, what: str, encoding: str = "utf-8") -> Path:
    """Write TEXT to PATH through a temporary name where the file holds other text, so an unchanged file keeps its
    time and bytes. WHAT names the file in a message."""
    try:
        current = Path(path).read_text(encoding=encoding)
    except FileNotFoundError:
        current = None
    except OSError as error:
        raise OpalError(f"{what} {path} cannot be read: {error.strerror}") from None
    if current != text:
        try:
            with atomic(path) as temporary:
                temporary.write_text(text, encoding=encoding)
        except OSError as error:
            raise OpalError(f"{what} {path} cannot be written: {error.strerror}") from None
    return Path(path)


def list_lines(path: Path) -> list[tuple[int, str]]:
    """(line number, text) of every line of a list file that holds an entry, comments cut off."""
    if not path.is_file():
        raise OpalError(f"{path} is missing")
    try:
        content = path.read_text()
    except UnicodeDecodeError:
        raise OpalError(f"{path} is not a text file; a list holds one entry a line") from None
    except OSError as error:
        raise OpalError(f"{path} cannot be read: {error.strerror or error}") from None
    lines = ((number, line.split("#", 1)[0].strip()) for number, line in enumerate(content.splitlines(), 1))
    return [(number, text) for number, text in lines if text]
