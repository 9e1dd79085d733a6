# ----------------------------------------------------------------------
# cache.py    Session cache key and entry store
# ----------------------------------------------------------------------

import functools
import hashlib
import json
import os
import re
import secrets
import subprocess
import sys
import time
from pathlib import Path

from opal_ring.errors import OpalError


_VARIABLE = re.compile(r"\$\{([A-Za-z_]\w*)\}|\$([A-Za-z_]\w*)")
_TOKEN    = re.compile(r'"[^"]*"|\'[^\']*\'|\S+')
_KEY      = re.compile(r"[0-9a-f]{64}")
_SETTLE   = 2_000_000_000   # ns

# (path, size, mtime_ns) -> (content digest, include references or None)
_file_memo: dict[tuple[str, int, int], tuple[bytes, list | None]] = {}

# Entries of this process that could not be written, each named by its note
unsaved: list[str] = []


# ----------------------------------------------------------------------
# Text helpers
# ----------------------------------------------------------------------

def expand(text: str, environment: dict[str, str]) -> str:
    """Replace $NAME and ${NAME} from environment, leaving unknown names."""

    def value(match):
        name = match.group(1) or match.group(2)
        return environment.get(name, match.group(0))

    return _VARIABLE.sub(value, text)


def _tokens(line: str) -> list[str]:
    return [token.strip("\"'") for token in _TOKEN.findall(line)]


def _references(text: str) -> list[str]:
    """File names of the .include and .lib FILE SECTION lines in a netlist."""
    names = []
    for line in text.splitlines():
        words = _tokens(line)
        if not words:
            continue
        directive = words[0].lower()
        if directive in (".include", ".inc") and len(words) >= 2:
            names.append(words[1])

        # a .lib with one word opens a section and names no file
        elif directive == ".lib" and len(words) >= 3:
            names.append(words[1])
    return names


def _osdi_names(spiceinit: str) -> list[str]:
    names = []
    for line in spiceinit.splitlines():
        words = _tokens(line)
        if words and words[0].lower() == "osdi":
            names.extend(words[1:])
    return names


def source_folders(run_folder: Path, spiceinit: str,
                   environment: dict[str, str]) -> list[Path]:
    """The run folder and every folder that the .spiceinit adds to sourcepath."""
    folders = [Path(run_folder)]
    pattern = re.compile(r"^\s*(?:setcs|set)\s+sourcepath\s*=\s*\((.*)\)", re.IGNORECASE)
    for line in spiceinit.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        for word in _tokens(match.group(1)):
            if word.lower() == "$sourcepath":
                continue
            folder = Path(expand(word, environment))
            if folder not in folders:
                folders.append(folder)
    return folders


# ----------------------------------------------------------------------
# File contents
# ----------------------------------------------------------------------

def _scan(path: Path, netlist: bool) -> tuple[bytes, list | None]:
    """Digest of a file and, for a netlist, its include references."""
    status = path.stat()
    memo_key = (str(path), status.st_size, status.st_mtime_ns)
    found = _file_memo.get(memo_key)
    if found is not None and (found[1] is not None or not netlist):
        return found

    read_at = time.time_ns()
    content = path.read_bytes()
    references = None
    if netlist:
        references = _references(content.decode("latin-1"))
    found = (hashlib.sha256(content).digest(), references)

    # A file changed within the last two seconds is not memoised, because
    # a second write in the same timestamp tick could keep size and mtime.
    if status.st_mtime_ns < read_at - _SETTLE:
        _file_memo[memo_key] = found
    return found


def _locate(name: str, including: str, folders: list[Path],
            environment: dict[str, str]) -> Path:
    written = expand(name, environment)
    candidate = Path(written)
    if candidate.is_absolute():
        searched = [candidate]
    else:
        searched = [folder / candidate for folder in folders]
    for path in searched:
        if path.is_file():
            return path.resolve()

    places = ", ".join(str(path) for path in searched)
    raise OpalError(f"file {written!r} named in {including} is not found "
                    f"(searched {places})")


# ----------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------

def model_files(deck: str, spiceinit: str, environment: dict[str, str],
                source_path: list[Path]) -> list[Path]:
    """Every file that the deck and .spiceinit make ngspice read, in the order reached."""
    source_path = [Path(folder) for folder in source_path]
    reached: list[Path] = []
    seen: set[Path] = set()

    # Every include of a library file is followed, not just those of the
    # section that is called, so the result holds whichever section is used.
    def follow(names: list[str], including: str, folders: list[Path]):
        for name in names:
            path = _locate(name, including, folders, environment)
            if path in seen:
                continue
            seen.add(path)
            reached.append(path)
            _, nested = _scan(path, netlist=True)
            follow(nested, str(path), [path.parent] + source_path)

    follow(_references(deck), "the deck", source_path)

    # OSDI modules
    for name in _osdi_names(spiceinit):
        path = _locate(name, "the .spiceinit", source_path, environment)
        if path not in seen:
            seen.add(path)
            reached.append(path)

    return reached


# ----------------------------------------------------------------------
# ngspice version
# ----------------------------------------------------------------------

@functools.cache
def ngspice_version() -> str:
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise OpalError("ngspice is not found on PATH") from None
    except OSError as error:
        raise OpalError(f"ngspice -v cannot start: {error}") from None

    if result.returncode != 0:
        raise OpalError(f"ngspice -v exits with status {result.returncode}")
    for line in result.stdout.splitlines():
        if re.search(r"\bngspice-\S+", line):
            return line.strip("* \t")
    raise OpalError("ngspice -v prints no version line")


# ----------------------------------------------------------------------
# Session key
# ----------------------------------------------------------------------

def _add(hasher, label: str, data: bytes):
    # Length prefixes keep one field from running into the next.
    hasher.update(f"{label}:{len(data)}:".encode())
    hasher.update(data)


def relative_text(text: str, root: Path, run_folder: Path) -> str:
    """TEXT with every absolute path under ROOT written relative to RUN_FOLDER."""
    root, run_folder = Path(root).resolve(), Path(run_folder).resolve()
    pattern = re.compile(re.escape(str(root)) + r"(?=[/\"'\s]|$)")
    return pattern.sub(os.path.relpath(root, run_folder).replace("\\", "/"), text)


def portable(text: str, roots: dict[str, Path] | None) -> str:
    """TEXT with every path under a root of ROOTS, as given or through its links, written as $NAME."""
    spellings = {}
    for name, folder in (roots or {}).items():
        for path in (os.path.abspath(folder), os.path.realpath(folder)):
            if path != "/":
                spellings[path] = f"${name}"
    for path in sorted(spellings, key=len, reverse=True):
        pattern = re.compile(r"(?<![\w.\-/$])" + re.escape(path) + r"(?=[/\"'\s]|$)", re.M)
        text = pattern.sub(lambda match, name=spellings[path]: name, text)
    return text


def _build_digest(path: Path, roots: dict[str, Path] | None) -> bytes:
    # A file that the project wrote into its build folder may name kit files by their absolute path
    text = path.read_bytes().decode("latin-1")
    return hashlib.sha256(portable(text, roots).encode("latin-1")).digest()


def session_key(deck: str, spiceinit: str, environment: dict[str, str],
                source_path: list[Path], root: Path | None = None,
                roots: dict[str, Path] | None = None) -> str:
    """SHA-256 of the ngspice version, the deck, the expanded .spiceinit and every file that they reach.

    The run folder is source_path[0]. Paths under ROOT, the project's build folder, are keyed relative to
    the run folder in the deck's text and in the file names, so a copy of the project finds the same key.
    Paths under each of ROOTS (the kit folders, such as PDK_ROOT) are keyed as $NAME, in the text, the file
    names and the build folder's own files, so a kit installed elsewhere or reached through a link gives the
    same key while its content is the same.
    """
    source_path = [Path(folder) for folder in source_path]
    files = model_files(deck, spiceinit, environment, source_path)

    # Files in the run folder are named relative to it, because every
    # session runs in a new temporary folder.
    run_folder = source_path[0].resolve() if source_path else None
    own = Path(root).resolve() if root is not None and run_folder is not None else None
    named = []
    for path in files:
        name = str(path)
        if run_folder is not None and path.is_relative_to(run_folder):
            name = "./" + path.relative_to(run_folder).as_posix()
        elif own is not None and path.is_relative_to(own):
            name = Path(os.path.relpath(path, run_folder)).as_posix()
        else:
            name = portable(name, roots)
        if roots and own is not None and path.is_relative_to(own):
            digest = _build_digest(path, roots)
        else:
            digest, _ = _scan(path, netlist=False)
        named.append((name, digest))
    named.sort()

    hasher = hashlib.sha256()
    _add(hasher, "ngspice", ngspice_version().encode())
    _add(hasher, "deck", portable(relative_text(deck, own, run_folder) if own is not None else deck, roots).encode())
    _add(hasher, "spiceinit", portable(expand(spiceinit, environment), roots).encode())
    for name, digest in named:
        _add(hasher, "file", name.encode())
        _add(hasher, "content", digest)
    return hasher.hexdigest()


# ----------------------------------------------------------------------
# Entry store
# ----------------------------------------------------------------------

# Keys of a session's entry and the type of each
SESSION = {"cell": str, "kit": str, "corner": str, "seconds": (int, float), "transients": int, "points": int,
           "values": dict, "charges": dict, "delay_charges": dict}


def canonical(entry: dict) -> bytes:
    return json.dumps(entry, sort_keys=True, separators=(",", ":"), allow_nan=False).encode()


def entry_digest(entry: dict) -> str:
    return hashlib.sha256(canonical(entry)).hexdigest()


def opened(data: bytes, fields: dict) -> tuple[dict | None, str]:
    """(entry, "") of a stored file, or (None, the reason why it cannot be used)."""
    if not data.strip():
        return None, "is empty"
    try:
        stored = json.loads(data.decode("utf-8"))
    except UnicodeDecodeError:
        return None, "is not UTF-8 text"
    except json.JSONDecodeError as error:
        return None, f"is not JSON ({error.msg}, line {error.lineno})"
    if not isinstance(stored, dict):
        return None, f"holds a JSON {type(stored).__name__}, not an object"
    if "digest" not in stored:
        return None, "holds no digest, so it was written by an older opal-ring or by hand"
    if set(stored) != {"digest", "entry"} or not isinstance(stored["entry"], dict):
        return None, "holds more than its digest and entry"
    entry = stored["entry"]
    try:
        found = entry_digest(entry)
    except ValueError as error:
        return None, f"holds a value that JSON does not allow ({error})"
    if stored["digest"] != found:
        return None, "does not match its digest, so its content was changed after it was written"

    missing = [name for name in fields if name not in entry]
    if missing:
        return None, f"lacks {', '.join(missing)}"
    for name, kind in fields.items():
        if not isinstance(entry[name], kind) or isinstance(entry[name], bool):
            return None, f"holds a {type(entry[name]).__name__} as {name}"
    return entry, ""


class Store:
    """Cached session results as root/KEY[:2]/KEY.json, each with the SHA-256 digest of its content.

    An entry that fails its digest or lacks a field that the reader asks for is named on the stream, set aside
    as KEY.json.bad and reported absent, so the session runs again.
    """

    def __init__(self, root: Path, stream=None):
        self.root = Path(root)
        self.stream = stream

    def path(self, key: str) -> Path:
        if not isinstance(key, str) or not _KEY.fullmatch(key):
            raise OpalError(f"cache key {key!r} is not a SHA-256 hex digest")
        return self.root / key[:2] / f"{key}.json"

    def get(self, key: str, fields: dict | None = None) -> dict | None:
        path = self.path(key)
        try:
            data = path.read_bytes()
        except FileNotFoundError:
            return None
        entry, fault = opened(data, fields or {})
        if entry is None:
            self.set_aside(path, fault)
        return entry

    def set_aside(self, path: Path, fault: str) -> None:
        spare = path.with_name(f"{path.name}.bad")
        try:
            os.replace(path, spare)
            kept = f"set aside as {spare.name}"
        except FileNotFoundError:
            # another process set it aside first
            return
        except OSError as error:
            kept = f"left in place ({error.strerror})"
        print(f"opal-ring: cache entry {path} {fault}; {kept}, and its session runs again",
              file=self.stream or sys.stderr, flush=True)

    def put(self, key: str, entry: dict) -> Path:
        path = self.path(key)
        if not isinstance(entry, dict):
            raise OpalError(f"cache entry for {key} is a {type(entry).__name__}, not a dict")
        try:
            text = json.dumps({"digest": entry_digest(entry), "entry": entry}, indent=1, sort_keys=True,
                              allow_nan=False)
        except (TypeError, ValueError) as error:
            raise OpalError(f"cache entry for {key} cannot be written as JSON: {error}") from None

        # Write under a temporary name and rename, so a stopped run leaves
        # no entry or a whole one. The mode follows the umask, as for every
        # other file of the build.
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.parent / f".{key}.{os.getpid()}.{secrets.token_hex(4)}.tmp"
        try:
            handle = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
            with os.fdopen(handle, "w", encoding="utf-8") as stream:
                stream.write(text)
                stream.flush()
                os.fsync(stream.fileno())
            os.replace(temporary, path)
        except BaseException:
            temporary.unlink(missing_ok=True)
            raise

        folder = os.open(path.parent, os.O_RDONLY)
        try:
            os.fsync(folder)
        finally:
            os.close(folder)
        return path

    def keep(self, key: str, entry: dict, label: str) -> bool:
        """Put ENTRY, or note on the stream that it cannot be stored and leave it to the caller in memory.

        A cache that stops taking files (a folder made read-only, a full disk) so costs the next run its time,
        never this run its results. The note is kept in unsaved as well, for the command's exit status.
        """
        try:
            self.put(key, entry)
        except OSError as error:
            note = (f"opal-ring: cache entry {self.path(key)} cannot be written ({error.strerror or error}); "
                    f"{label} goes on from memory and runs again next time")
            print(note, file=self.stream or sys.stderr, flush=True)
            unsaved.append(note)
            return False
        return True
