# imsettle

imsettle characterises the sequential cells of the sky130_fd_sc_hd library with ngspice. It generates
decks from the templates under `templates/`, runs them in batch mode, reads the `.measure` results and
writes a Liberty file for each cell and corner, with the kit's units, thresholds and index grids. The
report stage compares every measured table with the kit's shipped Liberty. Every number in its outputs
comes from its own ngspice runs; the shipped values are read only for the comparison.

Four cells are built at tt_025C_1v80. The flop sky130_fd_sc_hd__dfxtp_2 has clock-to-Q tables on the
kit's 7 by 7 grid, refined where interpolation between grid points misses, pin capacitance and leakage
by state, the shortest high and low pulse on CLK, setup and hold by bisection under pass-fail and
pushout, and metastability (the metastable point, tau and T0, MTBF of a two-flop synchronizer, FO4 of
inv_1 and K = tau/FO4). The latch sky130_fd_sc_hd__dlxtp_1 has the same, timed from its data and the
closing GATE edge, with its D to Q arc and the shortest GATE high pulse. The flops with an active-low
reset (sky130_fd_sc_hd__dfrtp_1) and set (sky130_fd_sc_hd__dfsbp_1, with Q and Q_N) add the `clear` and
`preset` arcs, the recovery and removal of RESET_B and SET_B against CLK, and their shortest low
pulse. The side states of every constraint and pulse (the levels of the other pins and the stored
value) are derived from the cell's function, and a table that depends on them is the worst over them.
The constraint tables start on the kit's 3 by 3 grid and gain slews until bilinear interpolation holds
every grid-cell centre within 2 ps. The pulse width tables start on the kit's three slews and gain the
midpoint of each interval whose centre lies more than 5% or 2 ps from interpolation. Every constraint bench brings the captured level by a transition
and ends every state-setting edge 2 ns before the tested edges, and the report gives each table's value
at its first slews under other histories. sdfxtp_4 and edfxtp_1 are not built yet. The ss and ff
corners run, but stay out of the library (see "Other corners"). The method, with every bound, is in `doc/method.rst`.

## Requirements

| tool | use |
|---|---|
| Rust (cargo) | builds `imsettle` from the crates below |
| ngspice 45 | every simulation, one process and one thread a deck |
| Magic | `imsettle extract`, the C-only extraction of the kit layout |
| sky130A at `$PDK_ROOT` | device models (`libs.tech/combined`, and `libs.tech/ngspice` for `--models discrete`), layout, LEF and shipped Liberty |
| `tclsh` | `tcl/mtbf.tcl`, the second computation of MTBF |
| Yosys | the mapping check of `imsettle verify` (`yosys/`) |
| OpenSTA (`sta`) | the timed-path check of `imsettle verify` (`tcl/paths.tcl` on `tcl/paths.v`) |
| `signoff` | the project's sign-off, see below |

The crates are those of `Cargo.toml`, at the versions that `Cargo.lock` fixes:

| crate | use |
|---|---|
| anyhow | errors with their context |
| clap | the command line |
| indicatif | the progress bars on a terminal |
| libc | signals and waits for the ngspice process groups |
| nom | the Liberty reader |
| rayon | the pool of ngspice workers |
| serde, serde_json | results files and the cache |
| sha2 | netlist hashes and cache keys |
| signal-hook | Ctrl-C and SIGTERM |
| toml | cell descriptions and the corner list |

## Set-up and the main job

cargo must be on `PATH`. rustup installs it in `$HOME/.cargo/bin` (`/root/.cargo/bin` on this
machine), so a new shell needs `export PATH=$HOME/.cargo/bin:$PATH`. The first build fetches the crates
above from crates.io into cargo's home, and later builds use those copies.

    export PATH=$HOME/.cargo/bin:$PATH
    cargo build --release --locked
    export PDK_ROOT=/opt/pdk
    target/release/imsettle run --corner tt_025C_1v80 --cells dfxtp_2,dlxtp_1,dfrtp_1,dfsbp_1

`--workers` sets the number of ngspice processes at once, and defaults to the processors that the
process may use. On a shared machine it should be set lower. The measure stage of the main job above
took 49,181 transients, 11,458 CPU s and 1,675 s wall on 7 workers, and took 876 more points from
the cache (2026-12-24, with the centre check of the pulse widths). dfxtp_2 and dlxtp_1
alone, the CI sample, took 14,050 transients in the CI run of 2026-12-24. Every stage
prints its CPU seconds, wall time and transient count, in which a point run again after "timestep too
small" counts twice.

`run` does `measure`, `model`, `report` and `verify` in order; each can be run alone, and each
subcommand's `--help` gives an example. `imsettle metastability --edges rise` rebuilds the metastability
results alone, and `imsettle verify --checks committed_tau` runs some checks only. Among the checks,
`timed_paths` times `tcl/paths.v` in OpenSTA on the libraries of dfxtp_2, dlxtp_1, dfrtp_1 and
dfsbp_1 against ngspice of the same transistors. The `mapping` and `timed_paths` checks read the library just built
for each cell of `--cells` and the committed one under `liberty/CORNER/` for every other cell, so
`--cells dfxtp_2` maps the latch design onto the committed dlxtp_1. A design or path whose cell has
no library fails, and so does a library whose header names another netlist or model set than the
run's. `second_bench` checks every constraint table against a bench with its own deck and timeline,
and `bench_history` holds the value of each table at its first slews, with the state-setting edges
4 ns before the tested edges, within 0.5 ps of the written one. `pulse_midpoints` searches every
written pulse width table afresh at the midpoint of each interval of its slews, in every state, and
holds the written table within 5% or 2 ps of the widest state there. Ctrl-C or SIGTERM ends every running
ngspice process and exits with status 130 or 143, leaving no partial output, and the next run takes
up the cached points.

While simulating, a terminal shows one bar for each running group, with its points done of the
points proposed so far (the total grows as adaptive searches propose rounds), its round and the
seconds since simulation began. When the output is not a terminal, as in a CI log or a pipe, a plain
line is printed instead for every round that goes to ngspice
(`  dfxtp_2 constraints: round N, DONE of PLANNED points, SECONDS s`). Rounds taken whole from the
cache print no such line. Every group ends with a line giving its points, simulated points and rounds.
None of this reaches the results or the Liberty file. The outputs are:

| path | contents |
|---|---|
| `build/results/CORNER/CELL.json` | measured tables, constraints with their offset sweeps, capacitances, leakage, the netlist kind and hash, the model set |
| `build/results/CORNER/CELL.metastability.json` | metastable points and the sweeps near them |
| `build/results/CORNER/fo4.json` | FO4 of the inv_1 chain |
| `build/lib/CORNER/CELL.lib` | the Liberty file, a whole library, with the metastability model as `define`d attributes |
| `build/meta/CORNER/metastability.csv` | t_m, tau, T0, the fit's window, MTBF, FO4 and K, every number in its shortest exact form |
| `build/left_out/CORNER/CELL.txt` | arcs left out of the Liberty file with their measured misses |
| `build/reports/CORNER/` | `summary.md`, `findings.csv`, `constraint_findings.csv`, `pulse_findings.csv` (each pulse width at the kit's slews with the state that set it; the summary also lists the slews added between them), `history.csv` (each constraint table at its first slews under other bench histories), `metastability.csv`, the histograms of clock-to-Q errors (`clock_to_q_errors.svg`), of constraint differences a class (`constraint_setup_differences.svg`, `constraint_hold_differences.svg`, and `constraint_recovery_differences.svg` and `constraint_removal_differences.svg` where a cell has them) and of pulse width differences (`pulse_width_differences.svg`), and plots |
| `build/verify/CORNER/verify.csv` | each verification check with both values, their unit and its bound |
| `build/verify/CORNER/timed_paths.tcl` | the OpenSTA run of the timed paths, to rerun with `sta -no_init -no_splash -exit`, and its `.log` |
| `build/runs/CORNER/CELL/JOB/round-N/deck-K/` | every deck and its ngspice log, to rerun with `ngspice -b` |
| `build/runs/CORNER/stages.log` | one line a stage run: the command, transients, CPU and wall seconds |
| `build/cache/` | results by point, keyed by the deck and the contents of every file it includes, so no point is simulated twice |

`liberty/tt_025C_1v80/` holds a committed copy of the Liberty file, made by `imsettle model` as its
header comment says, and refreshed with `cp build/lib/tt_025C_1v80/*.lib liberty/tt_025C_1v80/` after the
main job above; the four committed files come from its run of 2026-12-24.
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
and dlxtp_1 at tt with `imsettle run`, runs both sign-off configurations and prints the open items. It
fails when a built accuracy gate stands on the list. On two cores (`taskset -c 0,1 bash .ci/run` on a
clean clone, 2026-12-24) it took 43.9 min at commit 93b9315, with the stated bench history, the
second bench and the pulse midpoints of verify: 36.5 min in `imsettle run` (the measure 14,050
transients, 2,979 CPU s and 1,494 s wall; verify 1,822 transients, 1,394 CPU s and 697 s wall),
2.7 min of tests and 3.7 min of sign-off. Before the pulse centre check, the 13,942 and 1,556
transients of that time took 3,308 and 1,456 CPU s and CI 47.5 min at commit 44d3bd8, and 3,738 and
1,555 CPU s and CI 52.3 min at commit 420c754, so the same work varies by about 10% between runs, and
the slowest of these runs left 7.7 min of the hour. The second bench runs at a
largest step of 1 ps, so verify costs three times what the finer bisection of the measuring bench did
(482 CPU s at commit 04cd3ad).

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

## Other corners

`--corner ss_100C_1v60` and `--corner ff_n40C_1v95` run the same benches at the kit's slow and fast
corners. Neither corner is written into `liberty/`, and both stand on `signoff/pending` with the
medians below until a corner issue decides them. We stay on the continuous models of
`libs.tech/combined`, which the sign-off simulates.

`--models discrete` loads the kit's discrete (binned) models of `libs.tech/ngspice` instead, for
comparison only. The decks include the FET files that the corner's section of that library names
(the binned and mismatch files of `nfet_01v8` and `pfet_01v8_hvt`, and `all.spice`), and the test
`lean_discrete_models_equal_the_whole_section` holds them to the whole section. The outputs go under
`build/discrete/`, in the same layout as `build/`, so they never reach `build/lib` or `liberty/`. The
results files and the Liberty header name the model set, `summary.md` states it, and `model`, `report`
and `verify` refuse results of the other set. `verify --checks committed_tau` is refused with it,
because the committed report holds the continuous models, so a comparison is made with `measure` and
`report`. `measure --benches clock-to-q` runs the clock-to-Q tables alone. `report` then compares
them and says that nothing else was measured, and `model` and `verify` refuse such results.

Median error of the dfxtp_2 clock-to-Q tables against the shipped tables of the same corner, over the
49 points of each table:

| corner | models | cell_rise | cell_fall | rise_transition | fall_transition | median of absolute errors |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | continuous | +0.2% | +4.3% | +6.3% | +0.8% | 4.0% |
| tt_025C_1v80 | discrete | -6.0% | -2.2% | -6.6% | -10.7% | 5.9% |
| ss_100C_1v60 | continuous | -18.1% | -11.2% | -8.4% | -17.3% | 13.9% |
| ss_100C_1v60 | discrete | -4.5% | -0.4% | -1.6% | -10.0% | 3.8% |
| ff_n40C_1v95 | continuous | +14.2% | +16.2% | +25.9% | +7.9% | 17.1% |
| ff_n40C_1v95 | discrete | -7.1% | -4.9% | -9.0% | -11.2% | 8.4% |

The runs, all on 2026-12-22 with `--cells dfxtp_2 --workers 2`, each followed by `imsettle report`
with the same options:

| corner | models | command | measure stage |
|---|---|---|---|
| tt_025C_1v80 | continuous | `imsettle measure --corner tt_025C_1v80 --benches clock-to-q` | 85 transients, 67.4 CPU s, 41.0 s wall |
| tt_025C_1v80 | discrete | `imsettle measure --corner tt_025C_1v80 --models discrete` | 5011 transients, 1581.8 CPU s, 833.9 s wall |
| ss_100C_1v60 | continuous | `imsettle measure --corner ss_100C_1v60 --benches clock-to-q` | from the cache of whole measures that stopped (see below) |
| ss_100C_1v60 | discrete | `imsettle measure --corner ss_100C_1v60 --models discrete --benches clock-to-q` | from the cache of whole measures that stopped (see below) |
| ff_n40C_1v95 | continuous | `imsettle measure --corner ff_n40C_1v95` | 4481 transients, 1281.7 CPU s, 794.5 s wall |
| ff_n40C_1v95 | discrete | `imsettle measure --corner ff_n40C_1v95 --models discrete` | 4699 transients, 1557.5 CPU s, 860.6 s wall |

We read these runs as follows:

- The shipped ss and ff tables appear to follow the discrete models. Against them the discrete set
  misses by 3.8% to 8.4% at all three corners, and the continuous set by 4.0% at tt but 13.9% at ss and
  17.1% at ff. The ratio of the ss cell_rise to the tt cell_rise at the smallest slew and load
  (0.01 ns, 0.0005 pF) is 2.09 in the shipped tables, 2.12 with the discrete models and 1.67 with the
  continuous ones.
- The ff measure used to stop in the leakage bench, where the operating point of state !CLK&D&Q lost
  its stored level (3 of the 8 states flipped at ff, none at tt or ss). The Newton iteration from the
  voltages of the state transient needed more than ngspice's 100 iterations, and each fallback of
  ngspice starts again from zero volts. `doc/method.rst` (Leakage) gives the cause and the fix, and
  every state of dfxtp_2 and dlxtp_1 now holds at all three corners.
- At ss the whole measure (`imsettle measure --corner ss_100C_1v60`, with either model set) stops on
  a Q that is still between the rails when the bench reads it, 1.5 ns after the clock edge. With the
  continuous models this happens in the bisection towards the metastable point of the rising D
  (1.208 V at an offset of 89.88 ps), and with the discrete models already in the setup search of the
  same edge (0.899 V at 98.44 ps). The ss medians above are therefore from the clock-to-Q tables alone,
  which these runs had simulated before they stopped.
- The shipped ss setup of dfxtp_2 with D falling is 266 ps at the first slews, beyond the first offset
  sweep (-200 ps to +200 ps). The sweep now adds a window of the same span above or below, at most four
  times, where every point so far failed or passed.
