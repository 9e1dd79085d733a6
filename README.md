# opal-ring

Characterise the cells of every built kit (installs the package, then writes build/lib and build/results):

    python3 -m pip install -q -e ".[test]" && opal-ring caps --kit all --built

Run the tests:

    python3 -m pip install -q -e ".[test]" && python3 -m pytest -q

## 1 Design

opal-ring measures the input capacitance of standard cells per pin and per edge, once with the side inputs set so that the output switches and once with them set so that it is held, so the Miller part stands apart. From the same ngspice session it writes NLDM tables and a per-cell Liberty file. The ring and variable-length ring calculators, the references and OpenSTA agreement follow (section 7). The kits are handled side by side: sky130_fd_sc_hd (sky130A, 1.80 V, Magic extraction with coupling capacitance), sg13g2_stdcell (ihp-sg13g2, 1.20 V, the kit's plain netlists) and ASAP7 (0.70 V, the kit's netlists extracted with R and C, BSIM-CMG models). ASAP7 comes in three threshold flavours, and each is a kit of its own, `asap7-rvt`, `asap7-lvt` and `asap7-slvt`, because its cells, netlist, device models and Liberty files are its own (section 3).

Every number in a written model comes from the project's own ngspice runs. Slew thresholds, delay thresholds, derate and units are read from the header of each kit's Liberty, and a missing or garbled value stops the run.

Every input edge of a session, a reference bench and a direct run is the kit's driver waveform, not an ideal ramp, because a ramp makes ring stages too fast. `opal-ring waveform` measures it on a chain of nine of the kit's enable gates (nand2_1, or NAND2xp33 on ASAP7), each driven on its top input with the other input at its enabling level: the mean of the fifth stage's rising and falling output edges up to 0.8 of swing, closed by a straight segment to the rail whose length is fitted so that one gate driven by the waveform matches the chain's mean delay within 0.5 %. The result is the generated file opal_ring/waveforms/KIT.csv. Each written Liberty carries it as `normalized_driver_waveform` on every input pin, and each signoff configuration declares the same points as `[models] waveform`.

The package is laid out by stage, one folder a stage, as listed in the table below. The modules that every stage uses (errors.py, files.py and generated.py) lie at the top of the package beside the command line (cli.py and __main__.py), as do the data folders decks, rings, waveforms and cells.

| step | folder | holds |
|---|---|---|
| 1 | `opal_ring/kit/` | the kit table and the kit interface of the other stages (kits.py), the Kit and Corner records (base.py), one module a kit (sky130.py with the Magic extraction and the model section file, sg13g2.py with its `.spiceinit` lines and PDK variables, asap7.py with the three flavours and their BSIM-CMG netlists), the Liberty header and cell facts read from each kit (facts.py), netlists, their topology view and stack positions (netlist.py) and cell functions (logic.py) |
| 2 | `opal_ring/characterise/` | sessions, the cache and the run pool, measurements, NLDM tables, results and stage figures, the written Liberty and the committed library, the driver waveform, and the reference rows and reference decks that every reference and ring run shares (comparison.py) |
| 3 | `opal_ring/ring/` | the ring calculator, ring transients, OpenSTA paths, variable-length rings, the studies and the Monte Carlo ring benches |
| 4 | `opal_ring/check/` | the references with their row files and histograms, the Monte Carlo study, the datasheets, settle runs, Yosys mapping and the pending list |

A module imports only from its own folder, from the folders above it in the table and from the shared modules, and the command line imports from all of them. tests/test_layout.py reads every import of the package with Python's `ast`, at module level and inside functions, and fails on an import from a folder below and on every circle of modules, inside one folder too, naming the two modules. A kit is added as a module of kit/ and a row of the table in kits.py, and its Kit overrides `cell_netlist` and `model_lines` where its netlists or model loading differ from the plain netlist and the corner's `.lib` lines. The row also holds what the later stages ask of the kit, listed in the table below.

| field | holds |
|---|---|
| `built` | the cells characterised so far, whose Liberty files are committed under lib/ |
| `stacks` | the cell and network of each stack that the top-against-bottom study compares |
| `load_steps` | the cells whose load index takes a finer step than 2.2, as `opal-ring settle` found |
| `budget` | the plan's seconds for one transient of one cell, which the datasheet sets beside the measured ones |
| `mismatch` | whether the kit has mismatch models, so that the Monte Carlo study covers it |

A kit is built when its row lists characterised cells, and a built kit must have its driver waveform and its signoff configuration committed too. `--kit all` of `caps`, `waveform` and `bench`, `check` without `--kit` and the datasheets cover the built kits alone, so a kit row whose cells are not characterised yet changes none of them. `bench --kit all` and the Monte Carlo datasheet take the built kits with mismatch models. sky130 and sg13g2 are built, and the ASAP7 flavours are not.

## 2 Commands

The commands built so far are listed below.

| command | produces |
|---|---|
| `opal-ring caps --kit K --cell CELL [--cell ...] [--built] [--cells FILE] [--commit] [--extracted] [--corner C] [--jobs N]` | the pin table on standard output, build/lib/K/CORNER/CELL.lib and build/results/K/CORNER/CELL.csv, and with `--commit` a copy of the Liberty file in lib/K/CORNER |
| `opal-ring caps --stale [--kit K]` | every committed Liberty file under lib/ whose session key its deck no longer gives, with the command that renews it; exit 1 on one, and on a file with no key line, a garbled one or an unknown kit, corner or cell |
| `opal-ring waveform --kit K\|all` | the kit's driver waveform, opal_ring/waveforms/KIT.csv, and the `waveform` line of signoff/KIT.toml |
| `opal-ring ring --kit K --stage CELL:PIN [--stages N] [--enable CELL[:PIN]] [--caps measured\|liberty\|kit] [--side PIN=V,...]` | the ring's period, frequency, stage table and enable share on standard output, and build/rings/NAME.json |
| `opal-ring vro --kit K --stage CELL:PIN --loops L --step S [--stages N0] [--enable CELL[:PIN]] [--caps M] [--no-transient]` | the ring report of every loop of N0 + S x i stages, and the unit delay of each pair of loops from the calculator and from the transients |
| `opal-ring check [--spice] [--sta] [--kit K] [--cell CELL] [--cells FILE] [--reference ac\|edge\|stage\|chain\|ring\|sta] [--rings FILE ...] [--study-rings FILE ...] [--families FILE ...]` | the references' error tables and text histograms, build/check/KIT_REFERENCE.png, the rows of each kit and reference in build/check/rows/KIT_REFERENCE.csv and their union build/check/comparisons.csv; exit 1 on a missed bound or an absent comparison |
| `opal-ring bench --kit K\|all [--rings FILE] [--folder DIR]` | the Monte Carlo ring benches DIR/KIT/ring_CELL_PIN.sp of the study list (opal_ring/rings/mc.txt by default), in an existing folder DIR (signoff/benches by default) |
| `opal-ring check --mc --rings FILE [--report FILE ...] [--nominal]` | signoff's Monte Carlo figures of the listed rings held to the ring transient reference and to their nominal, σ/μ with its interval, the top-against-bottom F tests and build/check/KIT_mc.png; exit 1 on a missed bound or an absent figure |
| `opal-ring map --kit K [--design FILE --top NAME]` | Yosys maps the design (tests/cases/mapping/adder2.v by default) onto the kit's written cells (each cell's Liberty under build/lib where it was built, else the committed one), proves the netlist equal to the design and prints cell counts and area |
| `opal-ring probe --kit K --cell CELL --pin P --at SLEW:LOAD [--at ...]` | direct ngspice runs of the pin's arcs at the given points against its tables, each point outside a table's slew or load index flagged with the axes that it lies outside |
| `opal-ring report [--out doc/characterisation.md] [--ci-log FILE --ci-cores N] [--baseline FILE]` | the characterisation datasheet, from the last characterisation, check, settle and sign-off run, with the whole CI time read from a `.ci/run` log and the ramp-driven run's figures (doc/ramp_figures.csv) set beside it |
| `opal-ring report --figures-out FILE [--ci-log FILE]` | the figures of the last run alone, for a later side-by-side table |
| `opal-ring report --studies [--out doc/studies.md]` | the enable-share and top-against-bottom studies of the last check run |
| `opal-ring report --monte-carlo [--out doc/monte_carlo.md]` | the Monte Carlo study from the last run of both signoff/KIT-mc.toml |
| `opal-ring settle --kit K --cell CELL --pin P` | direct runs half way between every pair of index entries of the pin's ring arc, against its tables |
| `opal-ring pending [--file signoff/pending]` | the list of unmet figures; exit 1 when a row parks an accuracy check |

`--built` takes every cell of the kit characterised so far, `--cells FILE` every cell of a cell list (KIT CELL a line, such as the CI sample opal_ring/cells/ci.txt), and `--kit all` with either runs every built kit's cells in one pool. `check --cells FILE` runs the cell references on the list's cells and refuses, before any run, a ring that needs a cell or enable gate outside the list, because `check` starts the session of every cell that a ring needs. `--extracted` is the default for sky130 and an error for sg13g2. An unknown kit, cell or corner gets a message that lists the known ones. A bare `--kit asap7` is an error that lists the three flavours, and a cell whose suffix is another flavour's (`NAND3xp33_ASAP7_75t_L` under `asap7-rvt`) is an error that names its own kit, for every command that takes a kit and a cell. `vro` checks every loop length before any run: the step must be even and at least 2, and there must be at least two loops. A ring has an odd count of at least 3 and at most 101 stages, the longest that the enable-share search reaches. A side level names each pin once, an option of a ring or family list (`enable=`, `stages=`) is given once and never empty, and `--enable` and `--side` are never empty either. Every command checks the files that it needs (the written Liberty for `--sta` and the edge reference, the ring and family lists, the driver waveform and its signoff line) before its first run, and a bad input gets one line of message and exit status 2. Every Liberty file that `check` or `map` will read is parsed then and must hold its cell's group once, so a cut or half-written file is named with the `opal-ring caps` command that writes it again before any session, OpenSTA or Yosys run.

The pin table gives, for each pin and edge, the stack position in the pull-down and pull-up networks (0 is next to the output), the switching capacitance in the ring state, the held capacitance in the nearest holding state, and the Miller part in fF and in percent, all at the self-loaded slew.

`check --spice` holds the characterisation to its references. The small-signal AC reference integrates the pin's AC capacitance over DC points between the slew thresholds and compares it with the charge under a slow edge (6 ns), in the ring state and the nearest holding states, within 5 % or 0.1 fF. A held state in which a stack node floats is compared but not gated, because its DC operating point rests on leakage while a transient keeps the node's charge. The per-edge reference integrates the charge with ngspice's own `.meas integ` in a fresh deck at the self-loaded slew and compares it with the written rise_capacitance and fall_capacitance within 1 %. The single stage bench drives the cell with the waveform at the self-loaded slews into a copy of itself, which drives one more copy on the same pin with the same side state, as in a ring. The chain bench runs seven stages of the same cell and reads the fifth output, well ahead of its open last stage. Both compare the output slews with the self-loaded slews and are listed, not gated. The single stage's largest errors are on rising outputs through stacked pull-ups (sg13g2_nor2_1 B, sg13g2_a21oi_1 B1, sky130_fd_sc_hd__nor3_2 B), where a real next stage still loads its driver a few percent more than its switching capacitance does as a lumped load, which the ring calculator will have to answer for. On the ASAP7 flavours they miss their aim on more edges, most on the rising output of NAND2xp33 driven on B (characterisation datasheet, section 7), for a cause not studied yet. The chain adds the difference between a real stage's edge and the driver waveform. The characterisation datasheet gives their errors in section 6, and their worst and median beside those of the ramp-driven run in section 5.

`ring` walks a ring of N stages, the enable gate and N - 1 stages of the cell under test, and iterates every node's rise and fall slew until none moves by more than 0.01 ps. Each stage is read from its own tables in its ring state. Its slew is read at the next input's switching C for that edge, at the node's slew, and its delay at the charge that the next input takes from the rail to the delay threshold, because a real input takes less of its Miller charge before its driver's delay threshold than between the slew thresholds (Design review, section 7, change C9). `--caps liberty` takes the written rise_capacitance and fall_capacitance for both, as OpenSTA does, and `--caps kit` the kit library's capacitance, as today's flow does. The period is the sum of every stage's rise and fall delay, and the enable share is the enable gate's part of it. The enabling level comes from the enable gate's function, and the session's DC operating points confirm it.

The ring transient reference of `check --spice` runs the same ring in ngspice, held by its enable gate and started by the driver waveform on the enable input, for 28 predicted periods at a step of a four-hundredth of the period. It skips 5 cycles and averages at least 20 (one repeat at twice the length where fewer are seen), takes every stage's delay from the node crossings of the same cycles, and traces each stage's input and stack position from the simulated deck. A traced position other than the one asked for fails the check.

`check --sta` opens each ring at its enable gate into a Verilog path from an input port to a second enable gate and times it with OpenSTA and the written Liberty. Constant pins are set by `set_case_analysis` and their timing, with every `when` arc other than the ring state's, is disabled, because OpenSTA 3.1.0 still merges those arcs into a net's slew. Every arc's `report_dcalc -digits 5` delay and slew must agree with the calculator in its Liberty mode within 1 % or 0.5 ps; the reader fails on a report coarser than 0.1 ps, an absent arc, a line it cannot read and any OpenSTA warning. The path's arrival must agree with an ngspice transient of the same path within 10 %, and the arrival read back from the written SDF with the first within 0.5 ps.

The variable-length ring reference of `check --spice` runs every loop of the families in opal_ring/rings/families.txt (sg13g2_nand3_1 A at 13 to 29 stages and sky130_fd_sc_hd__nand3_1 C at 13 to 21, in steps of 4) and holds each loop's period and each unit delay t = 1/f(i+1) - 1/f(i) to the calculator's within 10 %, the calculator's unit delay being 2 x step x its stage delay.

`check --spice` also runs two studies. The enable-share study searches each ring's least odd length at which the calculator keeps the enable gate below 10 % of the period (the rule of thirteen stages of "Fixed- and Variable-Length Ring Oscillators for Variability Characterization in 45nm CMOS", Section II.A) and runs the ring's transients at 13 stages, at that length and two stages shorter. The top-against-bottom study sets the rings of each nand3_1 driven on its top and on its bottom input, and of sky130 nor3_2 on the top and the bottom of its PMOS stack, side by side, and `check` prints the difference. It covers each stack whose cell the ring list holds, and names the stacks that it leaves out. A study that lacks a ring's result fails the check. `opal-ring report --studies` writes both to doc/studies.md.

The ring lists are opal_ring/rings/all.txt (every input pin of both kits at 13 stages, and each sensitizing state of a pin that has several, 37 rings) and the lists that CI runs, which hold the CI sample's cells alone (section 5): opal_ring/rings/ci.txt (8 rings), studies_ci.txt (the enable-share study on both nand3_1 ends of each kit) and families_ci.txt (sky130 nand3_1 C and sg13g2_nand3_1 A at 13 to 21 stages, three loops each). Each loop of a family is a job of its own. A release runs `opal-ring check --spice --sta` on the whole lists (section 6).

The Monte Carlo study measures σ/μ of the ring period per stacking and switching position from local mismatch. signoff runs the samples: each ring of opal_ring/rings/mc.txt (every input pin of sky130 nand2_1, nand3_1, nor3_2 and inv_8, and of sg13g2 inv_1, nand2_1, nand2_2, nand3_1 and nor2_1, at 13 stages) has a bench, signoff/benches/KIT/ring_CELL_PIN.sp, built as the ring transient reference builds it and written by `opal-ring bench` from opal_ring/decks/ring_bench.sp. A bench runs 12 periods of the calculator's period and prints `period`, the mean of 5 periods after 3 skipped. The plan's 10 periods left the measure empty on a ring 18.9 % slower than the period that its bench runs for, the sky130 nand3_1 A bench wired on pin C, where 12 periods give up to 1.41 times that period (Design review, section 13, change C12). Each ring has three stretch rows (its nominal period, the mean of its samples and their σ/μ), with the sample counts of the locked limits: the nand3_1 rings at 10 samples in signoff/KIT.limits.toml, which every CI run measures, and every ring at 100 samples in signoff/KIT-mc.limits.toml, the study, which signoff/KIT-mc.toml runs with the same Liberty. A folder a kit holds the benches, because both kits have a nand3_1.

signoff gives a stretch row that is not measured only a note, so `check --mc` is what fails a broken study. It reads the spec figures of each kit's last `signoff run` (build/signoff/KIT/report.json, or the given `--report`, which may also be the spec/values.csv of a `signoff sim` run), takes each row's sample count from the locked limits file, and fails on every figure that the list expects and the report lacks, on a figure that is not a finite positive number, and on a σ/μ above 0.5 (50 %), which no ring reaches. It holds each ring's nominal period to the project's ring transient reference of the same ring within 0.1 % and each ring's sample mean to its nominal within 1 %. With `--nominal` it holds the nominal periods alone, as `signoff sim CONFIG BENCH --samples 0` gives them, which is how the planted fault of a bench wired on the wrong pin is caught without running samples. It prints σ/μ with its chi-square 95 % interval, and compares the top and the bottom ring of each stack by the F test on the ratio of their squared σ/μ, two-sided at 5 %, with the ratio and its F interval beside the verdict. signoff's seed of sample k does not depend on the bench, so the samples of a cell's rings are paired, and the F test taken as for independent samples is conservative: a decided verdict stands. `opal-ring report --monte-carlo` writes doc/monte_carlo.md from the release run of both study configurations, with a verdict on each claim of "Fixed- and Variable-Length Ring Oscillators for Variability Characterization in 45nm CMOS" (Section III.B). A release runs `signoff run signoff/KIT-mc.toml --only arcs`, then the whole configuration.

## 3 Runs

All points of one cell run in one ngspice session, from one control script with one model load, in build/runs/KIT/CORNER/CELL. The deck holds a copy of the arc bench for every arc and a capacitance bench, or a clamped copy, for every pin. Every device is evaluated at every time point, so one transient drives every arc's copy at one slew and load, or every capacitance bench at one slew. Sessions run in a process pool no larger than the core count, longest first, and each prints one progress line when it ends.

Every sky130 deck includes the tt section of the kit's combined model library from build/models/sky130_tt.lib.spice, a file that holds the section's own `.param` and `.include` lines pointing at the kit's model files. It is written before any cache key is computed and again only when the kit's library changes, because ngspice reads every section of the whole library whichever one a deck calls.

Every ASAP7 deck includes the cell's netlist converted from the kit's extracted `.sp` file into build/netlists/KIT/CELL.sp: the cell's subcircuit with every parasitic subcircuit (`PM_CELL%NET`) that it instantiates, each `M` card written as an OSDI `N` card without `W=` and the layout fields, because BSIM-CMG takes `L` and `nfin` and has no width. The file is written again only when its text changes, so its bytes, which the session key covers, are the same from run to run. The device models are the kit's 7nm_TT.pm, and BSIM-CMG itself is loaded by an `osdi` line in the run folder's `.spiceinit`, because ngspice has none of its own. ngspice warns on the two model cards that a deck uses, whose parameters the OSDI build partly ignores, which is expected. Every ASAP7 deck sets `.option abstol=1e-10`, because BSIM-CMG's currents through OSDI wander by more than the default 1 pA in a cell at rest, where Newton then seldom converges: a NOR3xp33 session stalled on 1e-14 s steps, and the NAND3xp33 session took 258 s where it now takes 94 s. No measured capacitance moves by more than 0.11 % with it. Every ASAP7 deck also sets `rshunt=1e12`, a 1 TΩ resistor from every node to ground, because BSIM-CMG through OSDI puts no gmin across its junctions, so a stack node that a held state cuts off has no DC path, and the AC reference's operating points of NAND3xp33 failed with a singular matrix without it. The Liberty header is read from the flavour's gzipped SIMPLE file, and every other file of the flavour that holds a cell of the set must agree with it in units, thresholds, derate, voltage and temperature. Each cell's group is read from the one file that holds it.

A device of an ASAP7 cell reaches the cell's ports only through the resistors of the parasitic subcircuits. Stack positions, the floating-net check of the AC reference and the ring trace therefore read a topology view of the netlist, in which every instance of a subcircuit of the same file is flattened, nets joined by a resistor are one net and capacitors are left out. Net names are compared without case, as in SPICE. A gate that the view leaves on no pin, supply or channel floats and stops the plan. The view finds NAND3xp33 A on top (next to the output) and C at the bottom of the NMOS stack, NOR3xp33 A on top of the PMOS stack and NAND2xp33 B on top in every flavour, so the enable gate's ring input and the driver waveform chain's input are B.

Results are cached in build/cache by a SHA-256 key of the deck, the expanded `.spiceinit`, every model and OSDI file that the deck reaches, and the ngspice version. Paths inside the build folder are keyed relative to the run folder, so a copy of the project (such as signoff's fault copies) finds the same entries. Paths under `$PDK_ROOT` and `$FLOW_HOME` (/opt/orfs/flow where it is not set, as signoff takes it), as given or through their links, are keyed as those names, in the deck, the `.spiceinit`, the names of the files reached and the build folder's own files, so a kit installed at another path gives the same key while its content is the same. Each entry is stored with a digest of its content, and one that fails its digest or its shape is named, set aside as KEY.json.bad and run again. Cache entries, results and Liberty files are written to a temporary name and renamed, so a stopped run loses only the sessions that had not finished, and a rerun takes the finished ones from the cache. Every folder that a run will write is checked before the first session, and a run whose sessions are all in the cache reads them without writing. `ring`, `probe` and `settle` run sessions alone, and each session is checked so before it starts. `check`, `vro` with its transients and `waveform` render most of their decks only from the sessions that they read, so they cannot tell beforehand whether the cache holds every run, and each of them stops before its first run when the cache folder takes no new file. `opal-ring ring` checks build/rings before it reads the kit, so a read-only build stops it with one line before any table is printed. Ctrl-C and SIGTERM stop the pool and every ngspice run with one line of message. A run folder is held by a lock, so a second command on the same cell waits and then takes the first one's entry.

A cache that stops taking files during a run (a folder made read-only, a full disk) costs the next run its time, never this run its results. The finished run is kept in memory, a note on standard error names the entry that could not be written, and the command prints and writes every other output. It then ends with a closing note and exit status 3, or with its own status where that is not 0 (a missed bound of `check` stays 1). The status is not 0, because a script or CI that takes 0 for a clean run would otherwise miss that every later run simulates again. It is not 1 or 2 either, so a wrapper can tell figures that are correct but uncached from a missed bound or a bad input.

Every path that a generated deck or OpenSTA script names is quoted (`.include "PATH"` and `.lib "PATH" SECTION` in SPICE, braces in Tcl), and ngspice writes its `wrdata` files into the run folder under plain names, so a build folder whose path holds a space runs as any other.

The ring calculator reads a cell through its stage figures: the tables of its arcs, the ring state and written capacitance of each pin, and the capacitance curves of its sensitizing states with the coefficients of their cubics, which are summed in scipy's order, so the figures need no scipy and give the fresh assembly's numbers to the last bit. They are kept beside the results as build/results/KIT/CORNER/CELL.figures.json, keyed by the SHA-256 of the session entry, of the results file that the same assembly writes, and of the assembly's code with the scipy and numpy versions. `opal-ring ring` reads them without opening the session while the results file is unchanged, so it answers for the written results, and a deck or model changed since then is taken up by the next `opal-ring caps`. Every other reader takes them by the session entry. A results file that differs from the one that its session's assembly writes (a row deleted or changed, or the file of an older session) is named on standard error on every run with `opal-ring caps --kit K --cell C`, which writes it again, and the ring is timed from the session with exit status 0, because the session is what caps itself would write the file from. A garbled or stale figures file is named on standard error and assembled again, and a build that cannot take the file gets a note and the run goes on. `ring` and `vro` also keep the facts that they read from each kit's Liberty, netlist and LEF in build/kits, keyed by each file's size, times and inode, so a later run parses no Liberty.

`opal-ring check` keeps its comparison rows in one file a kit and reference, build/check/rows/KIT_REFERENCE.csv, and writes their union, with the run of each row, to build/check/comparisons.csv. A run replaces the rows of the items that it ran and keeps every other row of the file byte for byte, so a narrowed run (one `--cell`, a short `--rings` list) leaves the datasheet's counts those of the last whole run. The item of a row is given in the table below.

| reference | item of a row |
|---|---|
| ac, edge, stage, chain | its cell |
| ring, sta, mc | its ring |
| vro | its family |
| share | its ring, at every length that the study ran |

A chosen item that gives no row, because its session, its ngspice or OpenSTA run or its signoff figures failed, keeps its older rows under their own run. The file names the item under the failed run, the datasheet names that run as one that wrote no row for it, and the run exits 1. An item that gives part of its rows, such as the ring transient of a ring whose OpenSTA run failed, has that part written. `check --mc` with an absent figure writes no row at all, so every ring of its list keeps its older rows. A row file opens with one line for each run whose rows it holds, the newest first, each followed by a line `# no row for ITEM` for every item that the run chose and wrote no row for. The rows follow in the same order of runs, so the row counts of the run lines give each row its run. A file that does not read back in this form fails the datasheet and the next check, which leaves it as it stands. A run is named by its commit, its minute and its command, so two runs of one command in the same minute read alike in the datasheet, although the file keeps them apart. Each histogram build/check/KIT_REFERENCE.png holds every row of its file.

Two benchmarks time this on a built library, and are not part of the test suite. `python3 tests/bench/calculator.py [--out FILE --before FILE]` times `opal-ring ring`, `opal-ring vro --no-transient`, one ring's whole least-length search and a bare start, each the best of five, against the aims of 0.5 s over a bare start for `ring` and 0.1 s for the search. `python3 tests/bench/loader.py [--out FILE]` runs one nfet's model load, the sky130 nand2_1 session and the 13-stage sky130 nand3_1 A ring with the section file and with the whole library, and compares each pair's results bit for bit. doc/calculator_times.csv and doc/loader_times.csv are their outputs, which the characterisation datasheet shows.

## 4 Tools

The tools below must be on PATH. They come with this kind of machine, and `.ci/run` stops when one is missing.

| tool | used for |
|---|---|
| ngspice 45 | every characterisation session |
| Magic 8.3 | sky130 extraction |
| Yosys 0.69 | `opal-ring map`, and read by `signoff` |
| OpenSTA (`sta`) | `opal-ring check --sta`, and read by `signoff` |
| `signoff` | the project's sign-off |

`signoff run signoff/sky130.toml` and `signoff run signoff/sg13g2.toml` sign off the written Liberty. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, the one list of unmet figures, which CI prints. A row there under a signoff accuracy check (arcs, reference), or a project row for a bounded reference whose reason does not start with "not built:", fails CI.

The Python packages named by the specification are all served: numpy, scipy, pandas, matplotlib, liberty-parser and pytest.

## 5 Committed library and CI

The library is committed whole as lib/KIT/CORNER/CELL.lib, one file a cell and corner, each generated by `opal-ring caps --commit`. The header comment of every written Liberty file names its generator and its session key. `opal-ring caps --stale` renders the session deck of every committed file, computes its key with no ngspice run (the sky130 extraction runs, because the deck includes it), and fails on every file whose key differs, which catches a changed deck, netlist, model file, driver waveform or ngspice version on every cell.

CI characterises a fixed sample afresh, the cells of opal_ring/cells/ci.txt listed below, and signs it off together with the rest of the library as committed.

| kit | sample cells | why |
|---|---|---|
| sky130 | nand2_1, nand3_1, a21oi_1 | the enable gate, the nand3 of the kit and the cell that planted faults build, and a pin with several sensitizing states (conditional arcs) |
| sg13g2 | sg13g2_nand2_1, sg13g2_nand3_1, sg13g2_nor2_1 | the enable gate, the nand3 of the kit and the cell that planted faults build |
| asap7-rvt | NAND2xp33_ASAP7_75t_R, NAND3xp33_ASAP7_75t_R | the enable gate and the nand3 of the flavour |
| asap7-lvt | NAND2xp33_ASAP7_75t_L, NAND3xp33_ASAP7_75t_L | the enable gate and the nand3 of the flavour |
| asap7-slvt | NAND2xp33_ASAP7_75t_SL, NAND3xp33_ASAP7_75t_SL | the enable gate and the nand3 of the flavour |

Each signoff configuration lists its corner's Liberty files one by one, the sample's from build/lib and every other cell's from lib/, and has one `[[rebuilt]]` entry per sample cell, which holds the committed file to the one just built. A change in the assembly from session to Liberty is so caught on the sample, and every other change by `caps --stale`. `.ci/run` prints one line per phase with its time in seconds (`ci: phase NAME N s`) and the whole run's time last (`ci: N s`), which the characterisation datasheet reads. The log does not name the cores that the run had, so `opal-ring report --ci-log FILE` needs `--ci-cores N`, a count of at least 1. The datasheet names its run by the commit and that count, and says that the core count was not given where no `--ci-cores` is given. It never takes the cores of the process that writes the report, because that process may run under another affinity than the run.

## 6 Release

A release runs the commands below in this order, on a machine with enough cores for the whole library, and commits what they write. No release is cut while signoff/pending holds a row.

| step | command | what it does |
|---|---|---|
| 1 | `opal-ring caps --kit all --built --commit` | rebuilds every cell's session and writes the whole library under lib/ |
| 2 | `opal-ring caps --stale` | holds every committed file to its deck |
| 3 | `opal-ring check --spice --sta` | the whole ring list with OpenSTA, the enable-share and top-against-bottom studies on it and the whole families, with every cell reference |
| 4 | `opal-ring report --studies` | doc/studies.md from that run |
| 5 | `signoff run signoff/KIT-mc.toml --only arcs`, then `signoff run signoff/KIT-mc.toml`, for each kit | the Monte Carlo study at 100 samples a ring |
| 6 | `opal-ring check --mc --rings opal_ring/rings/mc.txt --report build/signoff/sky130-mc/report.json --report build/signoff/sg13g2-mc/report.json`, then `opal-ring report --monte-carlo` | the study's checks and doc/monte_carlo.md |
| 7 | `signoff run signoff/NAME.toml --release` on every configuration (sky130, sg13g2, sky130-mc, sg13g2-mc) | the release bars, with nothing open |

## 7 Status

The typical corner of both kits is built for the whole cell set: sky130_fd_sc_hd__nand3_1, nand2_1, nor3_2, a21oi_1, o211ai_1 and inv_8, and sg13g2_nor2_1, nand3_1, inv_1, nand2_2, a21oi_1 and nand2_1, all driven by each kit's driver waveform. The ASAP7 RVT, LVT and SLVT libraries (INVx1, NAND2xp33, NAND3xp33, NOR2xp33, NOR3xp33 and AOI21xp33, with the suffixes _ASAP7_75t_R, _L and _SL) are characterised, each with its own driver waveform, committed and signed off, with their capacitance references and Yosys mapping. The rings, OpenSTA and the studies on ASAP7 are not built yet. The capacitance references, Yosys mapping, the ring calculator and the ring transient reference, the OpenSTA references of every opened ring, the variable-length rings, the two studies and the Monte Carlo study are built. Everything else that the specification asks for stands on signoff/pending with its reason. doc/characterisation.md gives the session figures, the driver waveform against the ramp, the sign-off results, every ring, the bad-input cases and the calculator's answer time, doc/studies.md the enable-share and top-against-bottom studies, doc/monte_carlo.md the Monte Carlo study, and doc/design_review.rst keeps the review table.

The ASAP7 rows of the three flavours are in place and the RVT driver waveform is measured (opal_ring/waveforms/asap7-rvt.csv, and the `waveform` line of signoff/asap7-rvt.toml). No ASAP7 cell is committed yet, so no flavour is built. ASAP7 has no mismatch models, so the Monte Carlo study covers sky130 and sg13g2 alone.
