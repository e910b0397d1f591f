# apposedpairs

apposedpairs is a Python library of layout primitives for SKY130 thick-oxide analog circuits
(nfet_g5v0d10v5 and pfet_g5v0d10v5 at 3.3 V, cap_mim_m3_1, res_xhigh_po). It draws its own
devices with klayout.db, writes the schematic netlists from the same size tables with Jinja2
templates, and proves every cell with the project's sign-off, `signoff`: DRC on the kit's
KLayout deck and Magic's full rules, LVS against the separately written netlist, extraction,
and ngspice benches over the locked corners and mismatch. The library is to carry a two-stage
op-amp and then a brown-out monitor, both placed beside noisy 3.3 V logic.

## 1. Set-up on a fresh machine

The tools of section 5 and the process kit must be on the machine first. The kit is found
through `PDK_ROOT`, which must name the folder that holds `sky130A`; the models are read from
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, and `signoff` finds the kit's DRC,
LVS and extraction set-up under the same folder.

Two commands then do all of it, from the repository's root, in this order:

| Command | What it does | Time on 2 cores |
|---|---|---|
| `make test` | installs the Python packages of `requirements.txt`, sweeps the gm/ID tables when they are missing, runs the tests of the project's own code (pytest) and compares the sizing's hand model with ngspice | 3.9 min on a fresh clone, 2.8 min once the tables exist |
| `make` | sizes the op-amp, checks the committed views, the bias corner report, the allowance check and the probe check, draws every layout and netlist into `build/`, runs the own layout checks, runs `signoff run` on every configuration in `signoff/` (each `signoff/*.toml` that is not a limits file) and checks the op-amp datasheet's first page against that run | 15.3 min |

The times were measured on a fresh clone with an empty HOME under `taskset -c 0,1`, one
command after the other (235 s, 167 s and 919 s), on the commit "Datasheet page from the
sign-off run with the gain walks' retries; README: the eleven testbenches", while other runs
held the remaining cores. The CI time budget in `doc` counts the same steps in its own timed
run.
`make` fails when a configuration ends in anything but `SIGNOFF PASS` or `SIGNOFF OPEN`.
`.ci/run` runs `make test`, the same steps as `make`, and prints the open items.

Each long step prints a line as it goes: the gm/ID sweep, the hand model, the bias corner
report and the allowance check one line as each ngspice run finishes, and `signoff run` one
line as each of its checks (lock, DRC, LVS, extraction, benches, faults) finishes. `signoff`
prints no line for each corner within its bench check, nor for each fault within its faults
check. In the timed `make` the bench checks took 644 s and the faults checks 196 s of the 868 s
of its checks.

`make clean` removes `build/` whole, including the gm/ID tables, so the next `make test` sweeps
them again.

## 2. Sign-off

`signoff` is a needed tool. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the single list
of open items, which CI prints; no release is cut while it holds a row. The specification
(corners and limits) is the locked copy in `signoff/*.limits.toml`, taken by
`rsync -rl --exclude pending ../shared/lock/ .` and never edited here.

| Configuration | Cells |
|---|---|
| `signoff/primitives.toml` | test instances of the MOS finger device (four sizes, each in its guard ring), the common-centroid pair (two sizes), two current mirrors, an interdigitated sink array, two poly-resistor arrays, two MiM capacitor arrays and the router's test cell `routed_bias`, with the finger_shift, ring_open, mcon_right and shield_removed faults |
| `signoff/opamp.toml` | the two-stage op-amp on its schematic (`apposedpairs/sizing/opamp.spice`), with eleven testbenches (dc, ac, psrr, cmrr, noise, tran, loadstep, aggressor, swing, icmr and startup) at the 19 locked corners, the 40-sample offset Monte Carlo and five circuit faults; its layout is not built yet, so every binding row stays open with its figure on the schematic, and the stretch rows are printed |

Two studies rerun the op-amp's benches outside CI, each from one make target, and neither is
part of `make` or CI. `make crossings` runs `signoff run studies/crossings/opamp.toml --only spec`,
which takes every bench of `signoff/opamp.toml` at the 19 locked corners and at 24 crossings of
process with resistor and capacitor corners, and writes the crossing study page. `make
resistor-study` writes a copy of the schematic with Rc and Rbias as plain resistors that carry the
kit's temperature coefficients, runs every bench on it and on the committed schematic, and writes
the resistor study page. Each target fails when its page differs from the one in `doc`. signoff
starts one ngspice run for each core that it may use, so a study is best run under `taskset -c`.

The monitor's configuration is not written yet; its rows stand in `signoff/pending`. The
op-amp's testbenches, the probe check of its loop gain and its faults are described in the
document apposedpairs op-amp testbenches (in `doc`).

The results of a run land in `build/signoff/NAME/`, which `signoff` empties first. Its
`report.json` holds the verdict, every figure and every check with its items, `spec/table.md`
and `spec/values.csv` hold the bench figures against their limits, and each tool's script,
command line and log lie beside them. `make` also keeps the printed run in
`build/NAME.signoff.txt`.

## 3. Sizing

The op-amp is sized as code. `make tables` sweeps both thick-oxide devices in ngspice into
gm/ID tables (`build/gmid`, one file for each device and corner, each holding the plan that
wrote it); a missing or older table starts the sweep again. The table reader refuses a table
whose grid is incomplete against its plan or whose values lie outside the physical windows of
each column. `make sizing` turns the tables into the size table and the schematic netlist,
which are committed beside their generator in `apposedpairs/sizing` and held equal to the
rebuilt ones by `make views`. `make hand-model`, which `make test` runs, compares the hand
model (gm1, p2, UGB, phase margin with and without the wiring allowance, bias current, offset)
with ngspice at tt_27_3v3 and ff_125_3v6 (`build/hand_model`). `make bias-corners` rebuilds the
bias corner report in `doc`, fails when it differs from the committed one, and fails when the
supply current at any corner exceeds the specification's iq limit. `make allowance` simulates
the loop gain of the follower at every corner on the schematic and again with a wiring
allowance on each internal node and the kit's R(T) on Rc and Rbias, fails when the wired phase
margin falls below 60 degrees, the wired UGB below 17 MHz or the supply current above the iq
limit at any corner, and fails when its report differs from the allowance report in `doc`. All
three read the corners from `signoff/opamp.limits.toml`, or from the file given with
`--limits`. `make probe` simulates the ac testbench's loop gain (double injection) and the
same loop broken by a large inductor and capacitor with a replica load at tt_27_3v3, and fails
when they differ by more than 1 dB at 1 Hz, 5 percent in UGB or 2 degrees in phase margin.
`make datasheet` writes the first page of the op-amp datasheet (every row at every corner and
the offset Monte Carlo) from the last `signoff run signoff/opamp.toml` in `build/signoff/opamp`,
and fails when it differs from the committed page in `doc`; it runs no sign-off itself.

## 4. Layout checks

`make checks` runs the project's own layout checks on the built GDS. Each checked cell has a
design file, `cells/CELL.design.toml`, that names its matched groups (members by gate and
drain net with their finger counts, or capacitors by plate nets with their unit counts) and
its rings. The centroid check fails when a member's gate or unit count differs from the design
file, or when two members' area-weighted centroids differ by more than half a pitch over the
count; a tolerance given with `--tolerance` must be in um and below one pitch over the count.
The guard-ring check fails when no closed tap ring on the right supply, strapped in li1 and
met1, encloses the named group's gates, and refuses a ring of a group that the file does not
define. It also fails when a side of that ring lacks its row of licon cuts on the tap or its
row of mcon cuts on the li1 strap. Two cuts of a row may be at most the rule space plus 5 nm
apart, and the end cuts at most 0.1 um plus half the rule pitch plus 5 nm from the ends of
their side, which leaves room for the ring generator's grid rounding and corner clearance.
The failing line gives the side, the row and the gap's position in um. Every line either
check prints names the cell and the group.

`make layouts` draws the cell table of `cells/primitives.toml` into `build/gds` and
`build/netlist`, after removing the GDS and netlists of an earlier build, so a check or a
sign-off never reads a layout that the current table did not make. An empty table, a size
past the kit's limits or the technology module's bounds, and a value that is not a finite
number are refused with a message naming the cell.

The router (`apposedpairs/route`) joins placed primitives on a fixed track grid of met1, met2
and met3, routes one net at a time by a shortest-path search, and shields every node of each
bias line on its layer (wires, via stacks and the outer corners of bends) with its supply, VSS
for an NMOS bias and VDD for a PMOS bias. Its test cell, `routed_bias`, is built with the other
cells by `make layouts`. The row routed_shield_ratio holds its shielded bias line's coupling to
the signal net beside it to a tenth of the unshielded copy's, and the row routed_sink_coupling
holds the sink array's output to its bias net at most 0.186 fF, both read from the extracted
netlist by `python3 -m apposedpairs.checks.coupling`. The document apposedpairs routing (in
`doc`) gives the grid, the refusals, the coupling figures and the router's cost (`python3 -m
apposedpairs.blocks.route_benchmark`).

## 5. Tools

The tools below must be on `PATH`; a missing one stops `make` and CI with its name. On the
project's machines they come with the machine image, which installs them in `/usr/local/bin`
and `signoff` in `/opt/signoff`. Debian's own packages of ngspice (44) and netgen (1.5.133)
are older, and the project has not been run with them.

| Tool | Use |
|---|---|
| signoff | sign-off of every configuration |
| ngspice 45 | benches and the gm/ID sweeps |
| Magic 8.3 | extraction and DRC (called by signoff) |
| Netgen 1.5 | LVS (called by signoff) |
| KLayout 0.30 and its Python module `klayout` | drawing, GDS output, the kit's DRC deck |
| Python 3.11 with Jinja2 and pytest | build and tests (`requirements.txt`, installed by `make`) |

## 6. Layout

| Path | Content |
|---|---|
| `apposedpairs/tech` | layers, rule values with the kit's rule names, upper bounds on sizes and counts, 5 nm grid |
| `apposedpairs/primitives` | MOS finger device, guard rings, common-centroid pair, interdigitated arrays and current mirrors, poly-resistor and MiM capacitor arrays |
| `apposedpairs/route` | track grid, router and shields |
| `apposedpairs/blocks` | cells assembled from primitives and the router (`routed_bias`), and the router's benchmark |
| `apposedpairs/netlist` | Jinja2 templates of the schematic netlists |
| `apposedpairs/sizing` | gm/ID tables, macro model, resistor R(T), op-amp sizing, its committed size table and schematic, bias corner report |
| `apposedpairs/studies` | crossing and resistor studies: configurations, the schematic with R(T), the study pages |
| `apposedpairs/checks` | hand model against ngspice, allowance and probe checks, the op-amp testbenches' post scripts (loop gain, power-up ramps and settling, CMRR, noise, step and load step, aggressor, gain walks) and their waveform reader, the datasheet generator, centroid and guard-ring checks on the built GDS, drain capacitance balance of a pair, coupling of the routed bias lines |
| `apposedpairs/build.py` | draws and netlists a cell table |
| `cells/primitives.toml` | sizes of the test instances |
| `cells/*.design.toml` | matched groups and rings that the centroid and guard-ring checks read, one file a cell |
| `benches` | ngspice testbench decks of the primitives and the op-amp |
| `signoff` | configurations, locked limits, open items |
| `studies` | configurations of the studies run outside CI |
| `tests` | pytest, with own inputs in `tests/cases` and fault patches in `tests/faults` |
| `doc` | design review table, op-amp sizing, bias corner report, allowance report, op-amp testbenches, op-amp datasheet (first page), crossing study, resistor study, routing, reference study, CI budget |
