# imsettle

imsettle characterises the sequential cells of the sky130_fd_sc_hd library with ngspice. It generates
decks from the templates under `templates/`, runs them in batch mode, reads the `.measure` results and
writes a Liberty file for each cell and corner, with the kit's units, thresholds and index grids. The
report stage compares every measured table with the kit's shipped Liberty. Every number in its outputs
comes from its own ngspice runs; the shipped values are read only for the comparison.

The first cell is sky130_fd_sc_hd__dfxtp_2 at tt_025C_1v80: clock-to-Q tables on the kit's 7 by 7 grid,
refined where interpolation between grid points misses, pin capacitance and leakage by state, the
shortest high and low pulse on CLK, setup and hold by bisection under pass-fail and pushout, and
metastability (the metastable point, tau and T0, MTBF of a two-flop synchronizer, FO4 of inv_1 and
K = tau/FO4). Its four setup and hold tables are
measured and reported but left out of the Liberty file, because bilinear interpolation still misses
them between grid points by more than 2 ps; `signoff/pending` names each with its miss. The latch
dlxtp_1 is described in `cells/` and is being built; the other cells and corners are not built yet.
The method, with every bound, is in `doc/method.rst`.

## Requirements

| tool | use |
|---|---|
| Rust (cargo) | builds `imsettle` (clap, rayon, nom; every package the specification names is served) |
| ngspice 45 | every simulation, one process and one thread a deck |
| Magic | `imsettle extract`, the C-only extraction of the kit layout |
| sky130A at `$PDK_ROOT` | device models (`libs.tech/combined`), layout, LEF and shipped Liberty |
| `tclsh` | `tcl/mtbf.tcl`, the second computation of MTBF |
| Yosys | the mapping check of `imsettle verify` (`yosys/`) |
| OpenSTA (`sta`) | the timed-path check of `imsettle verify` (`tcl/paths.tcl` on `tcl/paths.v`) |
| `signoff` | the project's sign-off, see below |

## Set-up and the main job

    cargo build --release --locked
    export PDK_ROOT=/opt/pdk
    target/release/imsettle run --corner tt_025C_1v80 --cells dfxtp_2,dlxtp_1

`run` does `measure`, `model`, `report` and `verify` in order; each can be run alone, and each
subcommand's `--help` gives an example. `imsettle metastability --edges rise` rebuilds the metastability
results alone, and `imsettle verify --checks committed_tau` runs some checks only. Among the checks,
`timed_paths` times `tcl/paths.v` in OpenSTA on the written libraries of dfxtp_2 and dlxtp_1 against
ngspice of the same transistors, so a run of all checks needs both cells written. Ctrl-C or SIGTERM
ends every running ngspice process and exits with status 130 or 143, leaving no partial output, and
the next run takes up the cached points.

While simulating, a terminal shows one bar for each running group, with its points done of the
points proposed so far (the total grows as adaptive searches propose rounds), its round and the
seconds since simulation began. When the output is not a terminal, as in a CI log or a pipe, a plain
line is printed instead for every round that goes to ngspice
(`  dfxtp_2 constraints: round N, DONE of PLANNED points, SECONDS s`). Rounds taken whole from the
cache print no such line. Every group ends with a line giving its points, simulated points and rounds.
None of this reaches the results or the Liberty file. The outputs are:

| path | contents |
|---|---|
| `build/results/CORNER/CELL.json` | measured tables, constraints with their offset sweeps, capacitances, leakage, the netlist kind and hash |
| `build/results/CORNER/CELL.metastability.json` | metastable points and the sweeps near them |
| `build/results/CORNER/fo4.json` | FO4 of the inv_1 chain |
| `build/lib/CORNER/CELL.lib` | the Liberty file, a whole library, with the metastability model as `define`d attributes |
| `build/meta/CORNER/metastability.csv` | t_m, tau, T0, the fit's window, MTBF, FO4 and K, every number in its shortest exact form |
| `build/left_out/CORNER/CELL.txt` | arcs left out of the Liberty file with their measured misses |
| `build/reports/CORNER/` | `summary.md`, `findings.csv`, `constraint_findings.csv`, `metastability.csv`, histogram and plots |
| `build/verify/CORNER/verify.csv` | each verification check with both values |
| `build/verify/CORNER/timed_paths.tcl` | the OpenSTA run of the timed paths, to rerun with `sta -no_init -no_splash -exit`, and its `.log` |
| `build/runs/CORNER/CELL/JOB/round-N/deck-K/` | every deck and its ngspice log, to rerun with `ngspice -b` |
| `build/runs/CORNER/stages.log` | one line a stage run: the command, transients, CPU and wall seconds |
| `build/cache/` | results by point, keyed by the deck and the contents of every file it includes, so no point is simulated twice |

`liberty/tt_025C_1v80/` holds a committed copy of the Liberty file, made by `imsettle model` as its
header comment says, and refreshed with `cp build/lib/tt_025C_1v80/*.lib liberty/tt_025C_1v80/`.
`reports/tt_025C_1v80/` holds a short copy of the report (`summary.md` names the command that made
it) and its `metastability.csv`, against which `imsettle verify` holds tau within 1%.
`netlists/` holds the extracted netlists, made by `imsettle extract` with `tcl/extract.tcl`. Before it
writes any of them, `extract` compares the transistors of each cell with the kit's SPICE netlist of
that cell, as a multiset of model, W and L, and a missing, extra or resized device stops the run with
nothing written. Lengths are read in micrometres, as the kit's models set `scale=1.0u` (so 0.42 and
420000u are equal), and a value below 1e-3 (4.2e-07, written as if in metres) is refused, because
ngspice would simulate it as written. The test
`every_committed_netlist_has_the_transistors_of_the_kit_netlist` makes the same comparison for the
committed netlists of the seven cells. `measure`, `model` and `verify` read `netlists/` as committed
and do not compare, so that a netlist changed on purpose (one longer transistor, say) reaches ngspice
and has to be caught by a measured value.

The time to read the whole shipped tt Liberty file is printed by `cargo bench --bench kit_liberty`.

## Tests

    cargo test --release --locked

The tests need ngspice, Magic, Yosys, OpenSTA and the kit at `$PDK_ROOT`, and fail when any is missing. CI
(`.ci/run`) re-extracts the seven cells into `build/netlists/`, runs the tests, characterises dfxtp_2
and dlxtp_1 at tt with `imsettle run`, runs both sign-off configurations and prints the open items. It fails when
a built accuracy gate stands on the list.

## Sign-off

The project is signed off by `signoff`, a tool installed on the machine that the project needs and does
not build. `signoff run signoff/imsettle.toml` judges the libraries just built under `build/lib`, and
`signoff run signoff/library.toml` the committed ones under `liberty/`. The first also compares the
committed Liberty and netlists with the ones just built under `build/lib` and `build/netlists`. Each reads the Liberty with
OpenSTA and Yosys, simulates the same netlists again and compares. The last line of a run is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
`signoff/pending` with its reason. The files under `signoff/*.limits.toml` are locked copies of the
specification's limits and corners, and `signoff lock` compares them.

## Why the extracted netlist

The kit's plain SPICE netlist has no diffusion area or perimeter and no wiring capacitance, so its
clock-to-Q delays are about a third short. We characterise a C-only extraction of the kit's layout,
with device `ad`, `as`, `pd`, `ps` and every coupling capacitor. The plain netlist stays available as
`--netlist plain`, whose outputs go under `build/plain/`.

Median error of dfxtp_2 at tt against the shipped tables, over the 49 points of each table
(`imsettle measure --cells dfxtp_2` and `imsettle report --cells dfxtp_2`, each also with
`--netlist plain`, run on 2026-12-22):

| netlist | cell_rise | cell_fall | rise_transition | fall_transition | median of absolute errors |
|---|---|---|---|---|---|
| plain kit SPICE | -30.4% | -36.4% | -1.6% | -13.9% | 22.3% |
| extracted (C only) | +0.2% | +4.3% | +6.3% | +0.8% | 4.0% |
