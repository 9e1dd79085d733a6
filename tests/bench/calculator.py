# ----------------------------------------------------------------------
# calculator.py    Answer time of the ring calculator on the build
# ----------------------------------------------------------------------

import argparse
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
    from opal_ring import ring, studies

    kit, stage, stages, enable = SEARCHED
    req = ring.request(kit, stage, stages, enable)
    found = ring.results(req)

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
    build = Path(options.parse_args().build).resolve()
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
    return 0 if all(row[3] is not False for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
