# apposedpairs

apposedpairs is a Python library of layout primitives for SKY130 thick-oxide analog circuits
(nfet_g5v0d10v5 and pfet_g5v0d10v5 at 3.3 V, cap_mim_m3_1, res_xhigh_po). It draws its own
devices with klayout.db, writes the schematic netlists from the same size tables with Jinja2
templates, and proves every cell with the project's sign-off, `signoff`: DRC on the kit's
KLayout deck and Magic's full rules, LVS against the separately written netlist, extraction,
and ngspice benches over the locked corners and mismatch. The library is to carry a two-stage
op-amp and then a brown-out monitor, both placed beside noisy 3.3 V logic.

## 1. Set-up on a fresh machine

Two commands do all of it, from the repository's root:

| Command | What it does |
|---|---|
| `make` | builds the gm/ID tables, sizes the op-amp, checks the committed views and the bias corner report, draws every layout and netlist into `build/`, and runs `signoff run` on every configuration in `signoff/` |
| `make test` | runs the tests of the project's own code (pytest) and compares the sizing's hand model with ngspice, which needs the gm/ID tables |

Both install the Python packages of `requirements.txt` first. `.ci/run` runs `make test`, the
build and every sign-off, fails when a configuration ends in anything but `SIGNOFF PASS` or
`SIGNOFF OPEN`, and prints the open items.

## 2. Sign-off

`signoff` is a needed tool. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the single list
of open items, which CI prints; no release is cut while it holds a row. The specification
(corners and limits) is the locked copy in `signoff/*.limits.toml`, taken by
`rsync -rl --exclude pending ../shared/lock/ .` and never edited here.

| Configuration | Cells |
|---|---|
| `signoff/primitives.toml` | test instances of the MOS finger device (four sizes, each in its guard ring), the common-centroid pair (two sizes), two current mirrors, an interdigitated sink array, two poly-resistor arrays and two MiM capacitor arrays, with the finger_shift and ring_open faults |

## 3. Sizing

The op-amp is sized as code. `make tables` sweeps both thick-oxide devices in ngspice into
gm/ID tables (`build/gmid`), and `make sizing` turns them into the size table and the
schematic netlist, which are committed beside their generator in `apposedpairs/sizing` and
held equal to the rebuilt ones by `make views`. `make hand-model`, which `make test` runs,
compares the hand model (gm1, p2, UGB, phase margin, bias current, offset) with ngspice at
tt_27_3v3 and ff_125_3v6, and `make bias-corners` rebuilds the bias corner report in `doc` and
fails when it differs from the committed one.

## 4. Layout checks

`make checks` runs the project's own layout checks on the built GDS. The centroid check
groups the gates of each matched group named in a design file by their nets and fails when
two members' centroids differ by more than half a pitch over the finger count. The
guard-ring check fails when no closed tap ring on the right supply, strapped in li1 and met1,
encloses the named group.

## 5. Tools

The following tools are used where the machine has them; a missing one stops `make` and CI
with its name.

| Tool | Use |
|---|---|
| signoff | sign-off of every configuration |
| ngspice 45 | benches and, later, the gm/ID sweeps |
| Magic 8.3 | extraction and DRC (called by signoff) |
| netgen | LVS (called by signoff) |
| KLayout 0.30 and its Python module `klayout` | drawing, GDS output, the kit's DRC deck |
| Python 3.11 with Jinja2 and pytest | build and tests |

The models come from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`.

## 6. Layout

| Path | Content |
|---|---|
| `apposedpairs/tech` | layers, rule values with the kit's rule names, 5 nm grid |
| `apposedpairs/primitives` | MOS finger device, guard rings, common-centroid pair, interdigitated arrays and current mirrors, poly-resistor and MiM capacitor arrays |
| `apposedpairs/netlist` | Jinja2 templates of the schematic netlists |
| `apposedpairs/sizing` | gm/ID tables, macro model, resistor R(T), op-amp sizing, its committed size table and schematic |
| `apposedpairs/checks` | hand model against ngspice, centroid and guard-ring checks on the built GDS, drain capacitance balance of a pair |
| `apposedpairs/build.py` | draws and netlists a cell table |
| `cells/primitives.toml` | sizes of the test instances |
| `cells/*.design.toml` | matched groups and rings that the centroid and guard-ring checks read |
| `benches` | ngspice decks |
| `signoff` | configurations, locked limits, open items |
| `tests` | pytest, with own inputs in `tests/cases` |
| `doc` | design review table, op-amp sizing, bias corner report, reference study, CI budget |
