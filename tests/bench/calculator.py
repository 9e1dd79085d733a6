# ----------------------------------------------------------------------
# calculator.py    Answer time of the ring calculator on the build
# ----------------------------------------------------------------------

import argparse
import csv
import dataclasses
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

REPEATS         = 5          # runs of each figure, the best one kept
START_MARGIN    = 0.5        # s, the ring command over a bare start
SEARCH_AIM      = 0.1        # s, one ring's whole least-length search

RING = ["ring", "--kit", "sky130", "--stage", "sky130_fd_sc_hd__nand3_1:C", "--stages", "13",
        "--enable", "sky130_fd_sc_hd__nand2_1"]
VRO = ["vro", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--loops", "5", "--step", "4", "--no-transient"]
SEARCHED = ("sky130", "sky130_fd_sc_hd__nand3_1:C", 13, "sky130_fd_sc_hd__nand2_1")


# ----------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------

def command_seconds(arguments: list[str], build: Path) -> float:
    """Best wall time of a whole Python process; the interpreter is called directly, past any shim."""
    environment = dict(os.environ, OPAL_RING_BUILD=str(build))
    best = float("inf")
    for _ in range(REPEATS):
        start = time.perf_counter()
        done = subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)
        seconds = time.perf_counter() - start
        if done.returncode != 0:
            raise SystemExit(f"calculator: {' '.join(arguments)} exited with {done.returncode}:\n{done.stderr}")
        best = min(best, seconds)
    return best


def search_seconds() -> tuple[float, int | None]:
    """Best time of the enable-share search of one ring, its cells' figures read beforehand."""
    from opal_ring.characterise.stages import from_sessions
    from opal_ring.ring import ring, studies

    kit, stage, stages, enable = SEARCHED
    req = ring.request(kit, stage, stages, enable)
    found = from_sessions(req)

    def share(count: int) -> float | None:
        try:
            return ring.calculate(dataclasses.replace(req, stages=count), found).enable_share
        except ring.NotFullSwing:
            return None

    best, least = float("inf"), None
    for _ in range(REPEATS):
        start = time.perf_counter()
        least = studies.least_length(share)
        best = min(best, time.perf_counter() - start)
    return best, least


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def main() -> int:
    options = argparse.ArgumentParser(description="time the ring calculator on a built library")
    options.add_argument("--build", default=os.environ.get("OPAL_RING_BUILD", str(ROOT / "build")))
    options.add_argument("--out", help="write the figures to this CSV")
    options.add_argument("--before", help="a CSV that --out wrote on the code before the change, set beside these")
    options.add_argument("--condition", help="how the machine stood during the run, for the CSV's first line")
    arguments = options.parse_args()
    build = Path(arguments.build).resolve()
    if not (build / "results").is_dir():
        raise SystemExit(f"calculator: {build} holds no results; run opal-ring caps --kit all --built first")

    # The search runs in this process, so the build is named before the package is imported
    os.environ["OPAL_RING_BUILD"] = str(build)
    os.chdir(ROOT)

    bare = command_seconds(["-c", "import opal_ring"], build)
    ring_time = command_seconds(["-m", "opal_ring", *RING], build)
    vro_time = command_seconds(["-m", "opal_ring", *VRO], build)
    search, least = search_seconds()

    rows = [("bare start (python3 -c 'import opal_ring')", bare, "-", None),
            ("opal-ring ring, sky130 nand3_1 C, 13 stages", ring_time, f"<= bare + {START_MARGIN:.1f} s",
             ring_time <= bare + START_MARGIN),
            ("opal-ring vro, sg13g2 nand3_1 A, 5 loops", vro_time, "-", None),
            (f"least-length search, sky130 nand3_1 C ({least or 'none'})", search, f"< {SEARCH_AIM:.1f} s",
             search < SEARCH_AIM)]
    print(f"best of {REPEATS}, build {build}")
    print(f"{'figure':<52}{'seconds':>9}  {'aim':<18}within")
    for name, seconds, aim, within in rows:
        print(f"{name:<52}{seconds:>9.3f}  {aim:<18}{'-' if within is None else 'yes' if within else 'no'}")
    if arguments.out:
        write(Path(arguments.out), rows, Path(arguments.before) if arguments.before else None, arguments.condition)
        print(f"wrote {arguments.out}")
    return 0 if all(row[3] is not False for row in rows) else 1


def run_name() -> str:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return (f"tests/bench/calculator.py at commit {commit.stdout.strip() or 'unknown'}, "
            f"{time.strftime('%Y-%m-%d', time.gmtime())}, best of {REPEATS}")


def write(path: Path, rows: list, before: Path | None, condition: str | None = None) -> None:
    """The figures as CSV; with BEFORE, its seconds beside these, row by row."""
    earlier, earlier_run = {}, None
    if before is not None:
        lines = before.read_text().splitlines()
        if not lines or not lines[0].startswith("# generated by "):
            raise SystemExit(f"calculator: {before} does not begin with the line that names its run")
        earlier_run = lines[0][len("# generated by "):]
        for row in csv.DictReader(lines[1:]):
            earlier[row["figure"].split(" (")[0]] = row["after_s"]
    head = f"# generated by {run_name()}"
    if earlier_run:
        head += f", against {earlier_run} before the change"
    if condition:
        head += f", {condition}"
    with open(path.with_name(f".{path.name}.tmp"), "w", newline="") as stream:
        stream.write(head + "\n")
        writer = csv.DictWriter(stream, ["figure", "before_s", "after_s", "aim", "within"])
        writer.writeheader()
        for name, seconds, aim, within in rows:
            writer.writerow({"figure": name, "before_s": earlier.get(name.split(" (")[0], "-"),
                             "after_s": f"{seconds:.3f}", "aim": aim,
                             "within": "-" if within is None else "yes" if within else "no"})
    path.with_name(f".{path.name}.tmp").replace(path)


if __name__ == "__main__":
    sys.exit(main())
