# ----------------------------------------------------------------------
# inputs.toml    Bad opal-ring inputs and the message each must give
# ----------------------------------------------------------------------
#
# Each case runs `python3 -m opal_ring ARGS` in a copy of the package with an empty build and must exit with
# EXIT, write exactly one line to standard error, matching MESSAGE as a whole, and start no tool. A file of a
# case is written into the copy before the run: TEXT as it stands, HEX as bytes, or SOURCE, a file of the
# copy, with the lines matching DROP left out, the time of the row at SHIFT[0] of swing moved by SHIFT[1]
# slews, or the text REPLACE[0] written as REPLACE[1]. MISS names a fault that stands, and the case must
# still fail.

# ----------------------------------------------------------------------
# Kits, cells and corners
# ----------------------------------------------------------------------

[[case]]
name    = "unknown kit"
args    = ["caps", "--kit", "nokit", "--cell", "x"]
exit    = 2
message = "opal-ring: error: unknown kit 'nokit', known kits: sky130, sg13g2, asap7-rvt, asap7-lvt, asap7-slvt"

[[case]]
name    = "unknown cell"
args    = ["caps", "--kit", "sg13g2", "--cell", "sg13g2_nand9_1"]
exit    = 2
message = "opal-ring: error: sg13g2_nand9_1 is not in the sg13g2 cell set; known cells: sg13g2_nor2_1, .*"

[[case]]
name    = "unknown corner"
args    = ["caps", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--corner", "ff"]
exit    = 2
message = "opal-ring: error: unknown corner 'ff' for kit sg13g2, known corners: typ"

[[case]]
name    = "extracted on sg13g2"
args    = ["caps", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--extracted"]
exit    = 2
message = "opal-ring: error: sg13g2 cells are simulated from the kit's plain netlists; --extracted is for sky130"

[[case]]
name    = "caps jobs 0"
args    = ["caps", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--jobs", "0"]
exit    = 2
message = "opal-ring: error: --jobs must be at least 1, not 0"

[[case]]
name    = "kit all with cell"
args    = ["caps", "--kit", "all", "--built", "--cell", "sg13g2_nand2_1"]
exit    = 2
message = "opal-ring: error: --kit all takes --built or --cells alone, at each kit's typical corner"

[[case]]
name    = "caps without cell"
args    = ["caps", "--kit", "sg13g2"]
exit    = 2
message = "opal-ring: error: give --built, --cells or at least one --cell; the sg13g2 cells are .*"

[[case]]
name    = "caps without kit"
args    = ["caps", "--cell", "sg13g2_nand2_1"]
exit    = 2
message = "opal-ring: error: caps needs --kit, one of sky130, sg13g2, asap7-rvt, asap7-lvt, asap7-slvt, or all with --built or --cells"

[[case]]
name    = "caps cell list missing"
args    = ["caps", "--kit", "all", "--cells", "none.txt"]
exit    = 2
message = "opal-ring: error: none.txt is missing"

[[case]]
name    = "caps cell list of an unknown kit"
args    = ["caps", "--kit", "all", "--cells", "cells.txt"]
exit    = 2
message = "opal-ring: error: cells.txt:1: unknown kit 'nokit', known kits: sky130, sg13g2, asap7-rvt, asap7-lvt, asap7-slvt"
file    = [{path = "cells.txt", text = "nokit sg13g2_nand2_1\n"}]

[[case]]
name    = "caps commit into a file"
args    = ["caps", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--commit"]
exit    = 2
message = "opal-ring: error: lib/sg13g2 is not a folder, so lib/sg13g2/typ/sg13g2_nand2_1.lib cannot be committed; no session was started"
file    = [{path = "lib/sg13g2", text = "not a folder\n"}]

[[case]]
name    = "caps stale with a cell"
args    = ["caps", "--stale", "--cell", "sg13g2_nand2_1"]
exit    = 2
message = "opal-ring: error: --stale judges the committed library and takes --kit alone"

[[case]]
name    = "caps stale unknown kit"
args    = ["caps", "--stale", "--kit", "nokit"]
exit    = 2
message = "opal-ring: error: unknown kit 'nokit', known kits: sky130, sg13g2, asap7-rvt, asap7-lvt, asap7-slvt"

[[case]]
name    = "caps stale without a library"
args    = ["caps", "--stale"]
exit    = 2
message = "opal-ring: error: lib is missing; run opal-ring caps --stale from the project's root"

[[case]]
name    = "check unknown kit"
args    = ["check", "--spice", "--kit", "nokit"]
exit    = 2
message = "opal-ring: error: unknown kit 'nokit', known kits: sky130, sg13g2, asap7-rvt, asap7-lvt, asap7-slvt"

[[case]]
name    = "check unknown cell"
args    = ["check", "--spice", "--kit", "sg13g2", "--cell", "sg13g2_nand9_1"]
exit    = 2
message = "opal-ring: error: sg13g2_nand9_1 is not in the sg13g2 cell set; known cells: .*"

[[case]]
name    = "check ring outside its cell list"
args    = ["check", "--spice", "--reference", "ring", "--kit", "sg13g2", "--cells", "opal_ring/cells/ci.txt", "--rings", "rings.txt"]
exit    = 2
message = "opal-ring: error: sg13g2 sg13g2_inv_1:A needs sg13g2_inv_1, which opal_ring/cells/ci.txt does not list; check would characterise it unasked"
file    = [{path = "rings.txt", text = "sg13g2 sg13g2_inv_1:A\n"}]

[[case]]
name    = "map without Liberty"
args    = ["map", "--kit", "sg13g2"]
exit    = 2
message = 'opal-ring: error: no Liberty file of sg13g2_nor2_1, sg13g2_nand3_1, sg13g2_inv_1, sg13g2_nand2_2, sg13g2_a21oi_1, sg13g2_nand2_1 at sg13g2 typ is built under \S+/build/lib or committed under lib; run opal-ring caps --kit sg13g2 --cell sg13g2_nor2_1 --cell sg13g2_nand3_1 --cell sg13g2_inv_1 --cell sg13g2_nand2_2 --cell sg13g2_a21oi_1 --cell sg13g2_nand2_1 first'

[[case]]
name    = "map with a cut Liberty"
args    = ["map", "--kit", "sg13g2"]
exit    = 2
message = 'opal-ring: error: \S+/build/lib/sg13g2/typ/sg13g2_nand3_1\.lib does not parse as Liberty \(.*\); run opal-ring caps --kit sg13g2 --cell sg13g2_nand3_1 to write it again'
[[case.file]]
path = "build/lib/sg13g2/typ/sg13g2_nor2_1.lib"
text = "library (opal_ring_sg13g2_nor2_1_typ) {\n  cell (sg13g2_nor2_1) {\n    area : 9.072;\n  }\n}\n"
[[case.file]]
path = "build/lib/sg13g2/typ/sg13g2_nand3_1.lib"
text = "library (opal_ring_sg13g2_nand3_1_typ) {\n  cell (sg13g2_nand3_1) {\n    area : 9.072;\n  }\n"
[[case.file]]
path = "build/lib/sg13g2/typ/sg13g2_inv_1.lib"
text = "library (opal_ring_sg13g2_inv_1_typ) {\n  cell (sg13g2_inv_1) {\n    area : 9.072;\n  }\n}\n"
[[case.file]]
path = "build/lib/sg13g2/typ/sg13g2_nand2_2.lib"
text = "library (opal_ring_sg13g2_nand2_2_typ) {\n  cell (sg13g2_nand2_2) {\n    area : 9.072;\n  }\n}\n"
[[case.file]]
path = "build/lib/sg13g2/typ/sg13g2_a21oi_1.lib"
text = "library (opal_ring_sg13g2_a21oi_1_typ) {\n  cell (sg13g2_a21oi_1) {\n    area : 9.072;\n  }\n}\n"
[[case.file]]
path = "build/lib/sg13g2/typ/sg13g2_nand2_1.lib"
text = "library (opal_ring_sg13g2_nand2_1_typ) {\n  cell (sg13g2_nand2_1) {\n    area : 9.072;\n  }\n}\n"

[[case]]
name    = "waveform unknown kit"
args    = ["waveform", "--kit", "nokit"]
exit    = 2
message = "opal-ring: error: unknown kit 'nokit', known kits: sky130, sg13g2, asap7-rvt, asap7-lvt, asap7-slvt"

[[case]]
name    = "waveform without signoff folder"
args    = ["waveform", "--kit", "sg13g2", "--signoff-folder", "nowhere"]
exit    = 2
message = 'opal-ring: error: nowhere/sg13g2\.toml is missing; give --signoff-folder the folder of the signoff configurations'

[[case]]
name    = "pending file missing"
args    = ["pending", "--file", "nofile"]
exit    = 2
message = "opal-ring: error: nofile does not exist; an empty list is an empty file"

[[case]]
name    = "report ci log missing"
args    = ["report", "--ci-log", "nofile"]
exit    = 2
message = "opal-ring: error: nofile is missing"

# ----------------------------------------------------------------------
# ASAP7 flavours
# ----------------------------------------------------------------------

[[case]]
name    = "caps of bare asap7"
args    = ["caps", "--kit", "asap7", "--cell", "NAND3xp33_ASAP7_75t_R"]
exit    = 2
message = "opal-ring: error: kit asap7 names no threshold flavour; give one of asap7-rvt, asap7-lvt, asap7-slvt"

[[case]]
name    = "waveform of bare asap7"
args    = ["waveform", "--kit", "asap7"]
exit    = 2
message = "opal-ring: error: kit asap7 names no threshold flavour; give one of asap7-rvt, asap7-lvt, asap7-slvt"

[[case]]
name    = "ring of bare asap7"
args    = ["ring", "--kit", "asap7", "--stage", "NAND3xp33_ASAP7_75t_R:C"]
exit    = 2
message = "opal-ring: error: kit asap7 names no threshold flavour; give one of asap7-rvt, asap7-lvt, asap7-slvt"

[[case]]
name    = "check of bare asap7"
args    = ["check", "--spice", "--kit", "asap7"]
exit    = 2
message = "opal-ring: error: kit asap7 names no threshold flavour; give one of asap7-rvt, asap7-lvt, asap7-slvt"

[[case]]
name    = "caps of another flavour's cell"
args    = ["caps", "--kit", "asap7-rvt", "--cell", "NAND3xp33_ASAP7_75t_L"]
exit    = 2
message = "opal-ring: error: NAND3xp33_ASAP7_75t_L is an asap7-lvt cell by its suffix _ASAP7_75t_L; the asap7-rvt cells end in _ASAP7_75t_R"

[[case]]
name    = "ring of another flavour's cell"
args    = ["ring", "--kit", "asap7-rvt", "--stage", "NAND3xp33_ASAP7_75t_SL:C"]
exit    = 2
message = "opal-ring: error: NAND3xp33_ASAP7_75t_SL is an asap7-slvt cell by its suffix _ASAP7_75t_SL; the asap7-rvt cells end in _ASAP7_75t_R"

[[case]]
name    = "vro of another flavour's cell"
args    = ["vro", "--kit", "asap7-slvt", "--stage", "NAND3xp33_ASAP7_75t_R:C", "--loops", "2", "--step", "4"]
exit    = 2
message = "opal-ring: error: NAND3xp33_ASAP7_75t_R is an asap7-rvt cell by its suffix _ASAP7_75t_R; the asap7-slvt cells end in _ASAP7_75t_SL"

[[case]]
name    = "probe of another flavour's cell"
args    = ["probe", "--kit", "asap7-rvt", "--cell", "NAND3xp33_ASAP7_75t_SL", "--pin", "A", "--at", "1e-11:1e-15"]
exit    = 2
message = "opal-ring: error: NAND3xp33_ASAP7_75t_SL is an asap7-slvt cell by its suffix _ASAP7_75t_SL; the asap7-rvt cells end in _ASAP7_75t_R"

[[case]]
name    = "settle of another flavour's cell"
args    = ["settle", "--kit", "asap7-lvt", "--cell", "NAND3xp33_ASAP7_75t_R", "--pin", "A"]
exit    = 2
message = "opal-ring: error: NAND3xp33_ASAP7_75t_R is an asap7-rvt cell by its suffix _ASAP7_75t_R; the asap7-lvt cells end in _ASAP7_75t_L"

[[case]]
name    = "check of another flavour's cell"
args    = ["check", "--spice", "--kit", "asap7-rvt", "--cell", "NAND3xp33_ASAP7_75t_L"]
exit    = 2
message = "opal-ring: error: NAND3xp33_ASAP7_75t_L is an asap7-lvt cell by its suffix _ASAP7_75t_L; the asap7-rvt cells end in _ASAP7_75t_R"

[[case]]
name    = "caps built of a kit with none built"
args    = ["caps", "--kit", "asap7-rvt", "--built"]
exit    = 2
message = "opal-ring: error: no asap7-rvt cell is characterised yet, so --built takes none; give --cell, one of INVx1_ASAP7_75t_R, .*"
file    = [{path = "opal_ring/kit/asap7.py", source = "opal_ring/kit/asap7.py", replace = ['BUILT    = ("rvt", "lvt", "slvt")', 'BUILT    = ()']}]

[[case]]
name    = "ring of a cell not yet built"
args    = ["ring", "--kit", "asap7-rvt", "--stage", "NAND3xp33_ASAP7_75t_R:C"]
exit    = 2
message = "opal-ring: error: NAND3xp33_ASAP7_75t_R is not characterised yet; built cells: none"
file    = [{path = "opal_ring/kit/asap7.py", source = "opal_ring/kit/asap7.py", replace = ['BUILT    = ("rvt", "lvt", "slvt")', 'BUILT    = ()']}]

[[case]]
name    = "map of a kit with none built"
args    = ["map", "--kit", "asap7-rvt"]
exit    = 2
message = "opal-ring: error: no asap7-rvt cell is characterised yet, so asap7-rvt has no library of written cells"
file    = [{path = "opal_ring/kit/asap7.py", source = "opal_ring/kit/asap7.py", replace = ['BUILT    = ("rvt", "lvt", "slvt")', 'BUILT    = ()']}]

[[case]]
name    = "bench of a kit without mismatch models"
args    = ["bench", "--kit", "asap7-rvt"]
exit    = 2
message = "opal-ring: error: asap7-rvt has no mismatch models, so the Monte Carlo study has no bench of it; the study covers sky130, sg13g2"

# ----------------------------------------------------------------------
# check
# ----------------------------------------------------------------------

[[case]]
name    = "check without reference kind"
args    = ["check"]
exit    = 2
message = 'opal-ring: error: give --spice \(the ngspice references\), --sta \(OpenSTA on the opened rings\), or both'

[[case]]
name    = "check spice reference with sta alone"
args    = ["check", "--sta", "--reference", "ac"]
exit    = 2
message = "opal-ring: error: --reference ac needs --spice"

[[case]]
name    = "check sta without Liberty"
args    = ["check", "--sta", "--kit", "sg13g2", "--cell", "sg13g2_nand3_1", "--rings", "opal_ring/rings/studies_ci.txt"]
exit    = 2
message = 'opal-ring: error: the sta reference reads the written Liberty, and \S+/build/lib/sg13g2/typ/sg13g2_nand3_1\.lib, \S+/build/lib/sg13g2/typ/sg13g2_nand2_1\.lib are missing; run opal-ring caps --kit sg13g2 --cell sg13g2_nand3_1 --cell sg13g2_nand2_1 first'

[[case]]
name    = "check edge without Liberty"
args    = ["check", "--spice", "--reference", "edge", "--kit", "sg13g2", "--cell", "sg13g2_nor2_1"]
exit    = 2
message = 'opal-ring: error: the edge reference reads the written Liberty, and \S+/build/lib/sg13g2/typ/sg13g2_nor2_1\.lib is missing; run opal-ring caps --kit sg13g2 --cell sg13g2_nor2_1 first'

[[case]]
name    = "check edge with a cut Liberty"
args    = ["check", "--spice", "--reference", "edge", "--kit", "sg13g2", "--cell", "sg13g2_nor2_1"]
exit    = 2
message = 'opal-ring: error: \S+/build/lib/sg13g2/typ/sg13g2_nor2_1\.lib does not parse as Liberty \(Error on line 6, .*\); run opal-ring caps --kit sg13g2 --cell sg13g2_nor2_1 to write it again'
file    = [{path = "build/lib/sg13g2/typ/sg13g2_nor2_1.lib", text = "library (opal_ring_sg13g2_nor2_1_typ) {\n  delay_model : table_lookup;\n  cell (sg13g2_nor2_1) {\n    area : 7.2576;\n    pin (A) {\n      direction : input;\n      rise_capac"}]

[[case]]
name    = "check edge with the Liberty of another cell"
args    = ["check", "--spice", "--reference", "edge", "--kit", "sg13g2", "--cell", "sg13g2_nor2_1"]
exit    = 2
message = 'opal-ring: error: \S+/build/lib/sg13g2/typ/sg13g2_nor2_1\.lib holds 0 cell groups sg13g2_nor2_1, where one is due; run opal-ring caps --kit sg13g2 --cell sg13g2_nor2_1 to write it again'
file    = [{path = "build/lib/sg13g2/typ/sg13g2_nor2_1.lib", text = "library (opal_ring_sg13g2_nand2_1_typ) {\n  cell (sg13g2_nand2_1) {\n    area : 7.2576;\n  }\n}\n"}]

[[case]]
name    = "check sta with a cut Liberty"
args    = ["check", "--sta", "--kit", "sg13g2", "--cell", "sg13g2_nand3_1", "--rings", "opal_ring/rings/studies_ci.txt"]
exit    = 2
message = 'opal-ring: error: \S+/build/lib/sg13g2/typ/sg13g2_nand3_1\.lib does not parse as Liberty \(.*\); run opal-ring caps --kit sg13g2 --cell sg13g2_nand3_1 to write it again'
[[case.file]]
path = "build/lib/sg13g2/typ/sg13g2_nand3_1.lib"
text = "library (opal_ring_sg13g2_nand3_1_typ) {\n  cell (sg13g2_nand3_1) {\n    area : 9.072;\n  }\n"
[[case.file]]
path = "build/lib/sg13g2/typ/sg13g2_nand2_1.lib"
text = "library (opal_ring_sg13g2_nand2_1_typ) {\n  cell (sg13g2_nand2_1) {\n    area : 7.2576;\n  }\n}\n"

[[case]]
name    = "check jobs 0"
args    = ["check", "--spice", "--reference", "ac", "--kit", "sg13g2", "--cell", "sg13g2_nor2_1", "--jobs", "0"]
exit    = 2
message = "opal-ring: error: --jobs must be at least 1, not 0"

# ----------------------------------------------------------------------
# Ring lists and family lists
# ----------------------------------------------------------------------

[[case]]
name    = "rings list missing"
args    = ["check", "--spice", "--reference", "ring", "--rings", "cases/none.txt"]
exit    = 2
message = "opal-ring: error: cases/none.txt is missing"

[[case]]
name    = "rings list binary"
args    = ["check", "--spice", "--reference", "ring", "--rings", "cases/binary.txt"]
exit    = 2
message = "opal-ring: error: cases/binary.txt is not a text file; a list holds one entry a line"
[[case.file]]
path = "cases/binary.txt"
hex  = "1882e579013cf61f270956a1eedeec9c6ffc6967939f418980b186eb620bd6af50635004294e19349d0bd4fc7a26c6440fd840b4e90ba6e9969dd2cd23dfeea1"

[[case]]
name    = "rings list garbled line"
args    = ["check", "--spice", "--reference", "ring", "--rings", "cases/rings.txt"]
exit    = 2
message = "opal-ring: error: cases/rings.txt:2: a ring is KIT CELL:PIN \\[SIDE\\] \\[enable=CELL\\[:PIN\\]\\] \\[stages=N\\], not 'sg13g2 sg13g2_nand3_1:A B=1 C=1'"
[[case.file]]
path = "cases/rings.txt"
text = "# two levels apart\nsg13g2 sg13g2_nand3_1:A B=1 C=1\n"

[[case]]
name    = "rings list stages not a number"
args    = ["check", "--spice", "--reference", "ring", "--rings", "cases/rings.txt"]
exit    = 2
message = "opal-ring: error: cases/rings.txt:1: stages=x is not a whole number"
[[case.file]]
path = "cases/rings.txt"
text = "sg13g2 sg13g2_nand3_1:A stages=x\n"

[[case]]
name    = "rings list even stages"
args    = ["check", "--spice", "--reference", "ring", "--rings", "cases/rings.txt"]
exit    = 2
message = "opal-ring: error: cases/rings.txt:1: stages=14 is even, and an even ring latches; give an odd count"
[[case.file]]
path = "cases/rings.txt"
text = "sg13g2 sg13g2_nand3_1:A stages=14\n"

[[case]]
name    = "rings list empty enable"
args    = ["check", "--spice", "--reference", "ring", "--rings", "cases/rings.txt"]
exit    = 2
message = "opal-ring: error: cases/rings.txt:1: enable= has no value; leave the option out to take its default"
[[case.file]]
path = "cases/rings.txt"
text = "sg13g2 sg13g2_nand3_1:A enable=\n"

[[case]]
name    = "rings list option twice"
args    = ["check", "--spice", "--reference", "ring", "--rings", "cases/rings.txt"]
exit    = 2
message = "opal-ring: error: cases/rings.txt:1: stages= stands twice"
[[case.file]]
path = "cases/rings.txt"
text = "sg13g2 sg13g2_nand3_1:A stages=13 stages=15\n"

[[case]]
name    = "rings list side pin twice"
args    = ["check", "--spice", "--reference", "ring", "--rings", "cases/rings.txt"]
exit    = 2
message = "opal-ring: error: cases/rings.txt:1: --side A1=0,A1=1 names A1 twice; give each pin one level"
[[case.file]]
path = "cases/rings.txt"
text = "sg13g2 sg13g2_a21oi_1:B1 A1=0,A1=1\n"

[[case]]
name    = "rings list ring twice"
args    = ["check", "--spice", "--reference", "ring", "--rings", "cases/rings.txt"]
exit    = 2
message = "opal-ring: error: cases/rings.txt:2: sg13g2 sg13g2_nand3_1:A stands twice"
[[case.file]]
path = "cases/rings.txt"
text = "sg13g2 sg13g2_nand3_1:A\nsg13g2 sg13g2_nand3_1:A\n"

[[case]]
name    = "rings list without ring"
args    = ["check", "--spice", "--reference", "ring", "--rings", "cases/rings.txt"]
exit    = 2
message = "opal-ring: error: cases/rings.txt lists no ring"
[[case.file]]
path = "cases/rings.txt"
text = "# nothing\n"

[[case]]
name    = "families list binary"
args    = ["check", "--spice", "--reference", "vro", "--families", "cases/binary.txt"]
exit    = 2
message = "opal-ring: error: cases/binary.txt is not a text file; a list holds one entry a line"
[[case.file]]
path = "cases/binary.txt"
hex  = "1882e579013cf61f270956a1eedeec9c6ffc6967939f418980b186eb620bd6af50635004294e19349d0bd4fc7a26c6440fd840b4e90ba6e9969dd2cd23dfeea1"

[[case]]
name    = "families list garbled line"
args    = ["check", "--spice", "--reference", "vro", "--families", "cases/families.txt"]
exit    = 2
message = "opal-ring: error: cases/families.txt:1: a family is KIT CELL:PIN loops=L step=S \\[stages=N0\\] \\[SIDE\\], not 'sg13g2 sg13g2_nand3_1:A step=4'"
[[case.file]]
path = "cases/families.txt"
text = "sg13g2 sg13g2_nand3_1:A step=4\n"

[[case]]
name    = "families list option twice"
args    = ["check", "--spice", "--reference", "vro", "--families", "cases/families.txt"]
exit    = 2
message = "opal-ring: error: cases/families.txt:1: loops= stands twice"
[[case.file]]
path = "cases/families.txt"
text = "sg13g2 sg13g2_nand3_1:A loops=3 step=4 loops=5\n"

# ----------------------------------------------------------------------
# Driver waveform
# ----------------------------------------------------------------------

[[case]]
name    = "waveform row missing, caps"
args    = ["caps", "--kit", "sg13g2", "--cell", "sg13g2_nor2_1"]
exit    = 2
message = 'opal-ring: error: \S+/opal_ring/waveforms/sg13g2\.csv: opal-ring waveform writes the shares 0 to 0\.8 in steps of 0\.05 and 1, 18 points, where this file holds 17: share 0\.4 is missing'
[[case.file]]
path   = "opal_ring/waveforms/sg13g2.csv"
source = "opal_ring/waveforms/sg13g2.csv"
drop   = '^-?[0-9.]+,0\.4$'

[[case]]
name    = "waveform row missing, check"
args    = ["check", "--spice", "--reference", "ac", "--kit", "sg13g2", "--cell", "sg13g2_nor2_1"]
exit    = 2
message = 'opal-ring: error: \S+/opal_ring/waveforms/sg13g2\.csv: opal-ring waveform writes the shares .*: share 0\.4 is missing'
[[case.file]]
path   = "opal_ring/waveforms/sg13g2.csv"
source = "opal_ring/waveforms/sg13g2.csv"
drop   = '^-?[0-9.]+,0\.4$'

[[case]]
name    = "waveform row missing, ring"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A"]
exit    = 2
message = 'opal-ring: error: \S+/opal_ring/waveforms/sg13g2\.csv: opal-ring waveform writes the shares .*: share 0\.4 is missing'
[[case.file]]
path   = "opal_ring/waveforms/sg13g2.csv"
source = "opal_ring/waveforms/sg13g2.csv"
drop   = '^-?[0-9.]+,0\.4$'

[[case]]
name    = "waveform unlike the signoff configuration"
args    = ["caps", "--kit", "sg13g2", "--cell", "sg13g2_nor2_1"]
exit    = 2
message = 'opal-ring: error: \S+/opal_ring/waveforms/sg13g2\.csv and \S*signoff/sg13g2\.toml hold different driver waveforms \(share 0\.4 at .*\); run opal-ring waveform --kit sg13g2, which writes both'
[[case.file]]
path   = "opal_ring/waveforms/sg13g2.csv"
source = "opal_ring/waveforms/sg13g2.csv"
shift  = [0.4, 0.001]

[[case]]
name    = "waveform file binary"
args    = ["caps", "--kit", "sg13g2", "--cell", "sg13g2_nor2_1"]
exit    = 2
message = 'opal-ring: error: \S+/opal_ring/waveforms/sg13g2\.csv cannot be read as text: .*'
[[case.file]]
path = "opal_ring/waveforms/sg13g2.csv"
hex  = "1882e579013cf61f270956a1eedeec9c6ffc6967939f418980b186eb620bd6af50635004294e19349d0bd4fc7a26c6440fd840b4e90ba6e9969dd2cd23dfeea1"

# ----------------------------------------------------------------------
# ring
# ----------------------------------------------------------------------

[[case]]
name    = "ring stage without pin"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1"]
exit    = 2
message = "opal-ring: error: --stage takes CELL:PIN, not 'sg13g2_nand3_1'"

[[case]]
name    = "ring unknown pin"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:Z"]
exit    = 2
message = "opal-ring: error: sg13g2_nand3_1 has no input Z; its inputs are A, B, C"

[[case]]
name    = "ring caps bogus"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--caps", "bogus"]
exit    = 2
message = "opal-ring ring: error: argument --caps: invalid choice: 'bogus' .*"

[[case]]
name    = "ring stages not a number"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--stages", "13.5"]
exit    = 2
message = "opal-ring ring: error: argument --stages: invalid int value: '13.5'"

[[case]]
name    = "ring stages 1"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--stages", "1"]
exit    = 2
message = "opal-ring: error: --stages 1 is below 3: a ring needs the enable gate and at least two stages of the cell under test"

[[case]]
name    = "ring stages 0"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--stages", "0"]
exit    = 2
message = "opal-ring: error: --stages 0 is not a positive count of stages"

[[case]]
name    = "ring stages negative"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--stages", "-13"]
exit    = 2
message = "opal-ring: error: --stages -13 is not a positive count of stages"

[[case]]
name    = "ring stages even"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--stages", "12"]
exit    = 2
message = "opal-ring: error: --stages 12 is even, and an even ring latches; give an odd count"

[[case]]
name    = "ring stages past the longest ring"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--stages", "10001"]
exit    = 2
message = 'opal-ring: error: --stages 10001 is more than 101, the longest ring that the studies use \(the enable-share search ends there\)'

[[case]]
name    = "ring stages just past the longest ring"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--stages", "103"]
exit    = 2
message = 'opal-ring: error: --stages 103 is more than 101, .*'

[[case]]
name    = "ring side pin twice"
args    = ["ring", "--kit", "sky130", "--stage", "sky130_fd_sc_hd__nand3_1:A", "--side", "B=0,B=1"]
exit    = 2
message = "opal-ring: error: --side B=0,B=1 names B twice; give each pin one level"

[[case]]
name    = "ring side level 2"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--side", "B=2"]
exit    = 2
message = "opal-ring: error: --side takes PIN=0 or PIN=1, separated by commas, not 'B=2'"

[[case]]
name    = "ring side names the driven pin"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--side", "A=1"]
exit    = 2
message = "opal-ring: error: sg13g2_nand3_1 A: --side names A, which are no side inputs; they are B, C"

[[case]]
name    = "ring side picks no state"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--side", "B=0"]
exit    = 2
message = "opal-ring: error: sg13g2_nand3_1 A: --side B=0 picks 0 of the sensitizing states, where one is due; they are B=1 C=1"

[[case]]
name    = "ring enable with one input"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--enable", "sg13g2_inv_1"]
exit    = 2
message = "opal-ring: error: sg13g2_inv_1 has one input, so no level of another input can enable it"

[[case]]
name    = "ring enable with empty pin"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--enable", "sg13g2_nand2_1:"]
exit    = 2
message = "opal-ring: error: --enable takes CELL\\[:PIN\\], not 'sg13g2_nand2_1:'"

[[case]]
name    = "ring enable empty"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--enable", ""]
exit    = 2
message = "opal-ring: error: --enable has no value; leave the option out to take its default"

[[case]]
name    = "ring side empty"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--side", ""]
exit    = 2
message = "opal-ring: error: --side has no value; leave the option out to take its default"

[[case]]
name    = "ring rings folder is a file"
args    = ["ring", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A"]
exit    = 2
message = "opal-ring: error: \\S+/build/rings is not a folder, so the ring's report cannot be written in \\S+/build/rings; nothing was calculated"
file    = [{path = "build/rings", text = "not a folder\n"}]

# ----------------------------------------------------------------------
# vro
# ----------------------------------------------------------------------

[[case]]
name    = "vro step odd"
args    = ["vro", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--loops", "3", "--step", "3"]
exit    = 2
message = "opal-ring: error: --step must be even and at least 2, not 3: every loop must stay odd and grow"

[[case]]
name    = "vro step 0"
args    = ["vro", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--loops", "3", "--step", "0"]
exit    = 2
message = "opal-ring: error: --step must be even and at least 2, not 0: every loop must stay odd and grow"

[[case]]
name    = "vro loops 1"
args    = ["vro", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--loops", "1", "--step", "4"]
exit    = 2
message = "opal-ring: error: --loops must be at least 2, not 1: a unit delay needs two loops"

[[case]]
name    = "vro stages 1"
args    = ["vro", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--loops", "3", "--step", "4", "--stages", "1"]
exit    = 2
message = "opal-ring: error: --stages 1 is below 3: a ring needs the enable gate and at least two stages of the cell under test"

[[case]]
name    = "vro stages 0"
args    = ["vro", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--loops", "3", "--step", "4", "--stages", "0"]
exit    = 2
message = "opal-ring: error: --stages 0 is not a positive count of stages"

[[case]]
name    = "vro stages negative"
args    = ["vro", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--loops", "3", "--step", "4", "--stages", "-13"]
exit    = 2
message = "opal-ring: error: --stages -13 is not a positive count of stages"

[[case]]
name    = "vro stages even"
args    = ["vro", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--loops", "3", "--step", "4", "--stages", "12"]
exit    = 2
message = "opal-ring: error: --stages 12 is even, and an even ring latches; give an odd count"

[[case]]
name    = "vro longest loop past the longest ring"
args    = ["vro", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--loops", "100000000", "--step", "2"]
exit    = 2
message = 'opal-ring: error: the longest loop has 200000011 stages \(13 \+ 2 x 99999999\), more than 101, the longest ring that the studies use'

[[case]]
name    = "vro jobs 0"
args    = ["vro", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--loops", "2", "--step", "2", "--jobs", "0"]
exit    = 2
message = "opal-ring: error: --jobs must be at least 1, not 0"

[[case]]
name    = "vro enable empty"
args    = ["vro", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--loops", "2", "--step", "2", "--enable", ""]
exit    = 2
message = "opal-ring: error: --enable has no value; leave the option out to take its default"

[[case]]
name    = "vro side empty"
args    = ["vro", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--loops", "2", "--step", "2", "--side", ""]
exit    = 2
message = "opal-ring: error: --side has no value; leave the option out to take its default"

# ----------------------------------------------------------------------
# probe and settle
# ----------------------------------------------------------------------

[[case]]
name    = "probe at garbled"
args    = ["probe", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--pin", "A", "--at", "x:y"]
exit    = 2
message = "opal-ring: error: --at takes SLEW:LOAD in seconds and farads, not 'x:y'"

[[case]]
name    = "probe at one number"
args    = ["probe", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--pin", "A", "--at", "1e-11"]
exit    = 2
message = "opal-ring: error: --at takes SLEW:LOAD in seconds and farads, not '1e-11'"

[[case]]
name    = "probe at negative slew"
args    = ["probe", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--pin", "A", "--at=-1e-11:1e-15"]
exit    = 2
message = "opal-ring: error: --at takes a positive slew and load in seconds and farads, not '-1e-11:1e-15'"

[[case]]
name    = "probe unknown pin"
args    = ["probe", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--pin", "Z", "--at", "1e-11:1e-15"]
exit    = 2
message = "opal-ring: error: sg13g2_nand2_1 has no input Z; its inputs are A, B"

[[case]]
name    = "settle unknown pin"
args    = ["settle", "--kit", "sg13g2", "--cell", "sg13g2_nand2_1", "--pin", "Z"]
exit    = 2
message = "opal-ring: error: sg13g2_nand2_1 has no input Z; its inputs are A, B"

# ----------------------------------------------------------------------
# pending, report and bench
# ----------------------------------------------------------------------

[[case]]
name    = "pending file a folder"
args    = ["pending", "--file", "opal_ring"]
exit    = 2
message = "opal-ring: error: opal_ring is a folder, not a file; give --file the list of unmet figures"

[[case]]
name    = "pending file binary"
args    = ["pending", "--file", "cases/binary"]
exit    = 2
message = "opal-ring: error: cases/binary is not a text file; the list of unmet figures holds one row a line"
[[case.file]]
path = "cases/binary"
hex  = "1882e579013cf61f270956a1eedeec9c6ffc6967939f418980b186eb620bd6af50635004294e19349d0bd4fc7a26c6440fd840b4e90ba6e9969dd2cd23dfeea1"

[[case]]
name    = "report baseline binary"
args    = ["report", "--baseline", "cases/binary.csv"]
exit    = 2
message = "opal-ring: error: cases/binary.csv is not a text file, so it holds no run figures"
[[case.file]]
path = "cases/binary.csv"
hex  = "1882e579013cf61f270956a1eedeec9c6ffc6967939f418980b186eb620bd6af50635004294e19349d0bd4fc7a26c6440fd840b4e90ba6e9969dd2cd23dfeea1"

[[case]]
name    = "report out a folder"
args    = ["report", "--out", "cases"]
exit    = 2
message = "opal-ring: error: --out cases is a folder; give the file to write"
file    = [{path = "cases/keep", text = ""}]

[[case]]
name    = "report figures out a folder"
args    = ["report", "--figures-out", "cases"]
exit    = 2
message = "opal-ring: error: --figures-out cases is a folder; give the file to write"
file    = [{path = "cases/keep", text = ""}]

[[case]]
name    = "report ci cores negative"
args    = ["report", "--ci-log", "ci.log", "--ci-cores", "-3"]
exit    = 2
message = "opal-ring: error: --ci-cores must be at least 1, not -3"
[[case.file]]
path = "ci.log"
text = """
ci: phase tests 240 s
ci: phase stale 30 s
ci: phase sample 400 s
ci: phase references 900 s
ci: phase waveform 600 s
ci: phase mapping 20 s
ci: phase signoff 700 s
ci: phase monte-carlo 90 s
ci: 2400 s
exit=0
"""

[[case]]
name    = "report ci cores 0"
args    = ["report", "--ci-cores", "0"]
exit    = 2
message = "opal-ring: error: --ci-cores must be at least 1, not 0"

[[case]]
name    = "report ci log without cores"
args    = ["report", "--ci-log", "ci.log"]
exit    = 2
message = 'opal-ring: error: --ci-log needs --ci-cores N, the cores of the logged run, because a \.ci/run log does not name them'
[[case.file]]
path = "ci.log"
text = """
ci: phase tests 240 s
ci: phase stale 30 s
ci: phase sample 400 s
ci: phase references 900 s
ci: phase waveform 600 s
ci: phase mapping 20 s
ci: phase signoff 700 s
ci: phase monte-carlo 90 s
ci: 2400 s
exit=0
"""

[[case]]
name    = "bench folder missing"
args    = ["bench", "--kit", "sg13g2", "--folder", "nowhere"]
exit    = 2
message = 'opal-ring: error: --folder nowhere does not exist; give the folder that holds a folder of benches for each kit \(signoff/benches\)'

[[case]]
name    = "bench folder a file"
args    = ["bench", "--kit", "sg13g2", "--folder", "cases/benches"]
exit    = 2
message = 'opal-ring: error: --folder cases/benches is a file, not a folder; give the folder that holds a folder of benches for each kit \(signoff/benches\)'
file    = [{path = "cases/benches", text = "not a folder\n"}]

# ----------------------------------------------------------------------
# check --mc
# ----------------------------------------------------------------------

[[case]]
name    = "check mc sigma past any ring"
args    = ["check", "--mc", "--rings", "cases/rings.txt", "--report", "cases/report.json"]
exit    = 1
message = 'check: error: cases/report\.json: spec\.ring_nand3_1_a_sigma is 1e\+300, past 0\.5, a σ/μ of 50 % that no ring reaches'
file    = [{path = "cases/rings.txt", text = "sg13g2 sg13g2_nand3_1:A\n"},
           {path = "cases/report.json", text = "{\"name\": \"sg13g2\", \"checks\": {\"spec\": {\"seconds\": 136.3, \"figures\": {\"spec.ring_nand3_1_a_nominal\": {\"value\": 1.4e-09}, \"spec.ring_nand3_1_a_mean\": {\"value\": 1.4028e-09}, \"spec.ring_nand3_1_a_sigma\": {\"value\": 1e300}}}}}\n"}]

[[case]]
name    = "check mc sigma just past 50 %"
args    = ["check", "--mc", "--rings", "cases/rings.txt", "--report", "cases/report.json"]
exit    = 1
message = 'check: error: cases/report\.json: spec\.ring_nand3_1_a_sigma is 0\.5000001, past 0\.5, a σ/μ of 50 % that no ring reaches'
file    = [{path = "cases/rings.txt", text = "sg13g2 sg13g2_nand3_1:A\n"},
           {path = "cases/report.json", text = "{\"name\": \"sg13g2\", \"checks\": {\"spec\": {\"seconds\": 136.3, \"figures\": {\"spec.ring_nand3_1_a_nominal\": {\"value\": 1.4e-09}, \"spec.ring_nand3_1_a_mean\": {\"value\": 1.4028e-09}, \"spec.ring_nand3_1_a_sigma\": {\"value\": 0.5000001}}}}}\n"}]

[[case]]
name    = "check mc sigma not a number"
args    = ["check", "--mc", "--rings", "cases/rings.txt", "--report", "cases/report.json"]
exit    = 1
message = 'check: error: cases/report\.json: spec\.ring_nand3_1_a_sigma is nan, not a finite positive number'
file    = [{path = "cases/rings.txt", text = "sg13g2 sg13g2_nand3_1:A\n"},
           {path = "cases/report.json", text = "{\"name\": \"sg13g2\", \"checks\": {\"spec\": {\"seconds\": 136.3, \"figures\": {\"spec.ring_nand3_1_a_nominal\": {\"value\": 1.4e-09}, \"spec.ring_nand3_1_a_mean\": {\"value\": 1.4028e-09}, \"spec.ring_nand3_1_a_sigma\": {\"value\": NaN}}}}}\n"}]

# Cache that takes no entry
# ----------------------------------------------------------------------

[[case]]
name    = "check with the cache a file"
args    = ["check", "--spice", "--reference", "ac", "--kit", "sg13g2", "--cell", "sg13g2_nor2_1"]
exit    = 2
message = 'opal-ring: error: \S+/build/cache is not a folder, so the runs of check could not be cached; no run was started'
file    = [{path = "build/cache", text = "not a folder\n"}]

[[case]]
name    = "check sta with the cache a file"
args    = ["check", "--sta", "--kit", "sg13g2", "--cell", "sg13g2_nand3_1", "--rings", "opal_ring/rings/studies_ci.txt"]
exit    = 2
message = 'opal-ring: error: \S+/build/cache is not a folder, so the runs of check could not be cached; no run was started'
[[case.file]]
path = "build/cache"
text = "not a folder\n"
[[case.file]]
path = "build/lib/sg13g2/typ/sg13g2_nand3_1.lib"
text = "library (opal_ring_sg13g2_nand3_1_typ) {\n  cell (sg13g2_nand3_1) {\n    area : 9.072;\n  }\n}\n"
[[case.file]]
path = "build/lib/sg13g2/typ/sg13g2_nand2_1.lib"
text = "library (opal_ring_sg13g2_nand2_1_typ) {\n  cell (sg13g2_nand2_1) {\n    area : 7.2576;\n  }\n}\n"

[[case]]
name    = "vro with the cache a file"
args    = ["vro", "--kit", "sg13g2", "--stage", "sg13g2_nand3_1:A", "--loops", "2", "--step", "4"]
exit    = 2
message = 'opal-ring: error: \S+/build/cache is not a folder, so the runs of vro could not be cached; no run was started'
file    = [{path = "build/cache", text = "not a folder\n"}]

[[case]]
name    = "waveform with the cache a file"
args    = ["waveform", "--kit", "sg13g2"]
exit    = 2
message = 'opal-ring: error: \S+/build/cache is not a folder, so the runs of waveform could not be cached; no run was started'
file    = [{path = "build/cache", text = "not a folder\n"}]
