# ----------------------------------------------------------------------
# sg13g2.py    sg13g2 kit: table row, .spiceinit and PDK variables
# ----------------------------------------------------------------------

from __future__ import annotations

from pathlib import Path

from .base import Corner, Kit, require


def make_kit(root: Path) -> Kit:
    pdk = root / "ihp-sg13g2"
    library = "sg13g2_stdcell"
    reference = pdk / "libs.ref" / library
    models = require(pdk / "libs.tech/ngspice/models/cornerMOSlv.lib")
    spiceinit = require(pdk / "libs.tech/ngspice/.spiceinit")

    typical = Corner(
        name        = "typ",
        process     = "tt",
        vdd         = 1.20,
        temperature = 25.0,
        liberty     = require(reference / "lib" / f"{library}_typ_1p20V_25C.lib"),
        models      = (f'.lib "{models}" mos_tt',),
    )

    # The kit's own .spiceinit loads the OSDI models through $PDK_ROOT and
    # $PDK, so ngspice must see both in its environment.
    kit_lines = [line.rstrip() for line in spiceinit.read_text().splitlines()]

    return Kit(
        name        = "sg13g2",
        pdk         = "ihp-sg13g2",
        signoff_kit = "ihp-sg13g2",
        library     = library,
        extracted   = False,
        corners     = {typical.name: typical},
        power       = ("VDD",),
        ground      = ("VSS",),
        pg_types    = {"VDD": "primary_power", "VSS": "primary_ground"},
        netlist     = require(reference / "spice" / f"{library}.spice"),
        lef         = require(reference / "lef" / f"{library}.lef"),
        cells       = tuple(f"sg13g2_{cell}" for cell in
                            ("nor2_1", "nand3_1", "inv_1", "nand2_2", "a21oi_1", "nand2_1")),
        enable      = "sg13g2_nand2_1",
        spiceinit   = (*[line for line in kit_lines if line],
                       "set ng_nomodcheck", "set num_threads=1"),
        environment = {"PDK": "ihp-sg13g2", "PDK_ROOT": str(root)},
        built       = tuple(f"sg13g2_{cell}" for cell in
                            ("nor2_1", "nand3_1", "inv_1", "nand2_2", "a21oi_1", "nand2_1")),
        stacks      = (("sg13g2_nand3_1", "n"),),
        budget      = 1.3,
    )
