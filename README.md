# kerf-timing

kerf-timing characterises flip-flops and latches of the sky130 kit with ngspice and
writes Liberty that OpenSTA and Yosys read. Setup and hold are taken where the
clock-to-Q delay has risen 10% over its minimum, and the point where the cell stops
latching is reported beside them, so the margin between the two stays visible.

## 1 Use

In a fresh clone, `make setup` makes the virtual environment `.venv` and installs the
package into it with its test tools. The command line is then `.venv/bin/kerf` (for
example `.venv/bin/kerf characterise kerf__dfntg_1 --corner tt_025C_1v80`), and the
make targets below run it for you. Every make target runs `make setup` first when
`.venv` is missing.

```
make setup
make test
make -j8 library
```

`make test` runs the tests. `make -j8 library` builds the library: every built cell at
both corners, then Liberty, the reports and the off-grid surveys. The cell and corner
targets run side by side and share make's job slots, one for each ngspice process, so
`-j` should be the core count. KERF_WORKERS sets the number of ngspice workers of each
target (default: the CPUs the process may run on), and `--jobs` does the same for one
command. On a fresh clone of commit 862b704 with an empty HOME, `make setup` took 41 s,
`make test` 202 s and `make -j8 library` 2464 s of wall time, while other builds ran
up to 16 more ngspice processes on the same 8 cores. On a fresh clone the committed
results are newer than the sources, so `make library` simulates no characterisation:
it writes Liberty and the reports, and the 2464 s are the six off-grid surveys, which
run one after another with 8 workers each. It left every committed file unchanged
but the survey of kerf__dlxtg_1 at ss, which had been written before that latch's
setup rise_constraint was left out and now names it as not checked. Characterising a
cell again costs the CPU time given for each cell and corner in doc/method.rst,
section 5.

`make library` runs one resumable target a cell and corner, `results/CORNER/CELL.json`,
so an interrupted build goes on where it stopped. `make liberty` writes every Liberty
file again from the committed results, with no simulation. `make sample` builds the CI
sample below under `build/sample/`. `make bench` runs kerf's constraint search on
kerf__dfntg_1 at tt, with the warm start and again as the full search of every point
on its own, each from an empty cache, beside a plain bisection that starts ngspice
afresh for each step, and writes the figures that the report quotes. `make steps` runs the search of every flop's and the latch's
reference points three times (at the 10 ps sweep step alone, at 1 ps alone, and with
the decisive runs at 1 ps) and writes results/bench/steps.json. `make offgrid`, the
last step of `make library`, runs the off-grid bench at one point in every pair of
constraint index intervals, where the table's bend predicts the largest error, at both
corners for each flop and latch, and writes reports/offgrid_CELL_CORNER.txt. Before a
flop's or latch's target, `make library` runs `kerf histories CELL --corner C`, which
compares its figures under the preset start and after a clock cycle
(results/CORNER/CELL.histories.json) and decides whether its constraints are the
greatest over the starting histories (doc/method.rst, section 3).
`kerf liberty parse FILE` reads any Liberty file with the project's lark grammar and
checks every table against its index, `kerf liberty subset FILE CELL... --output OUT`
writes a library of some of its cells, and `kerf liberty merge --corner C` builds the
corner's library from the per-cell files of every cell in cells/cells.toml, refusing
a missing cell, a file that does not parse, unequal headers and a duplicate cell.
Every Liberty file under lib/ is written by the same writer, and the tests parse the
kit's tt Liberty, write it and parse it again with no difference.

As a benchmark, not a timed test, reading the kit's tt Liberty (12.8 MB, 428 cells)
with `kerf.liberty.parser.read` took 8.94, 3.90 and 3.83 s in three runs on this
8-core machine, with the parser that commit 0cce63a holds, and writing it back took
under 0.2 s.

`make report` writes reports/CELL.rst for each flop and latch and reports/flops.rst,
which sets the two flops side by side. Plots go to build/plots and are never
committed.

Each results target depends on the package, the decks, cells/cells.toml and the cell
netlists, so editing any of them (cells.toml included) runs every cell again. The
cache under build/cache keeps every unchanged run free, and `make clean` empties it
with the rest of build/. `kerf characterise CELL --corner C` writes
results/C/CELL.json in place, over the committed file, unless `--results` names
another folder.

## 2 Tools

The project needs the tools below on the machine. `.ci/run` installs the Python
packages and the Debian packages it uses, and stops when one of these is missing.

| Tool | Use |
|---|---|
| Python 3.11 | the package, with numpy, scipy, lark and matplotlib; pytest and spicelib for the tests |
| ngspice 45 | every simulation, in batch mode |
| the sky130A kit under `$PDK_ROOT` | device models (`libs.tech/combined`), the tt Liberty header and the named index tables |
| `signoff` | the project's sign-off, kind `models`: `signoff run signoff/kerf.toml` |
| Yosys and OpenSTA (`yosys`, `sta`) | the mapping test, which maps a counter onto the merged tt library and times it |

Only a run of `signoff run signoff/kerf.toml` whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`,
which lists every figure not met yet and every cell, fault and study not built yet.

## 3 Cells and corners

The cells built so far are given below. The other cells of the specification stand on
`signoff/pending`.

| Cell | Function | Active edge | Pins |
|---|---|---|---|
| kerf__inv_1 | Y = !A | none | A, Y |
| kerf__nand2_1 | Y = !(A&B) | none | A, B, Y |
| kerf__nor2_1 | Y = !(A\|B) | none | A, B, Y |
| kerf__buf_1 | Y = A, two inverter stages | none | A, Y |
| kerf__dfntg_1 | transmission-gate master-slave D flop | CLK_N falling | CLK_N, D, Q |
| kerf__dfnnand_1 | the same flop from kerf__nand2_1 and kerf__inv_1 instances | CLK_N falling | CLK_N, D, Q |
| kerf__dfrtntg_1 | kerf__dfntg_1 with an asynchronous active-low reset | CLK_N falling | CLK_N, D, RESET_B, Q |
| kerf__dlxtg_1 | transmission-gate D latch, transparent while GATE is high | GATE falling closes | D, GATE, Q |

kerf__nor2_1 is not a cell of the specification. It is there because Yosys's ABC
refuses a library with fewer than three gate classes. kerf__buf_1 is there because
Yosys's default `abc -liberty` script stops with "ABC failed with status B" on a
library with no buffer. The latch is characterised on
the D-to-Q path, with setup where t_dq has risen 10% and hold where a late data change
moves the held Q by 10% of the swing (doc/method.rst, section 4). The reset flop adds
recovery_falling on RESET_B, taken as setup is with RESET_B released before the clock
edge and D at 1, and the clear arc RESET_B to Q, the slowest of the four levels of
CLK_N and D (doc/method.rst, section 9). Removal and minimum pulse width come in the
next release.

Each is characterised at tt_025C_1v80 (tt models, 25 C, 1.80 V) and ss_125C_1v60
(ss models, 125 C, 1.60 V). Delay and transition tables use the kit's dfrtn_1 CLK_N-to-Q
index with the midpoint of every interval added (13 by 13). Constraint tables use the
kit's setup_falling index (0.01, 0.5 and 1.5 ns) with 0.05, 0.1, 0.175, 0.25, 0.375,
0.75 and 1.0 ns added on both axes (10 by 10), where coarser indexes missed the
off-grid bound (doc/method.rst). The reset flop's recovery table adds 1.25 and 1.375 ns
on its RESET_B axis (10 by 12), where its survey missed in the last interval
(doc/method.rst, section 10); an arc's own points are given by added_index in
cells/cells.toml, and every library header declares a template for each index.

## 4 CI

`.ci/run` makes the virtual environment, runs `make test`, builds the CI sample from an
empty cache, writes every Liberty file again from the committed results and fails if
`lib/` then differs from what is committed, runs `signoff run signoff/kerf.toml` whole,
and prints `signoff/pending`. It fails when signoff fails and when the pending list holds
a row of an accuracy check (arcs, reference, the offgrid, definition and paths benches,
and the kit median goals).

The CI sample is kerf__dlxtg_1 at tt_025C_1v80 with every arc: D-to-Q and GATE-to-Q
cell_rise, cell_fall, rise_transition and fall_transition on the 13 by 13 index;
setup_falling and hold_falling rise_constraint and fall_constraint on the 10 by 10 index;
the four reference points; and the rise and fall capacitance of D and GATE. signoff
compares its Liberty with the committed one. signoff also runs the off-grid and
definition benches of kerf__dfntg_1, kerf__dfnnand_1, kerf__dfrtntg_1 and
kerf__dlxtg_1 at both corners, the function bench of kerf__dfnnand_1 (doc/method.rst,
section 8) on 16 mismatch samples at each corner, and plants the faults of
tests/faults.

The sample was narrowed by a measured budget. With 2 workers held to two cores
(KERF_WORKERS=2 under taskset) on a clean clone at commit cec725e, 328 constraint
points a cell, `kerf characterise` at tt_025C_1v80 took 569 s of wall time for
kerf__dlxtg_1 and 1046 s for kerf__dfntg_1, so the sample is kerf__dlxtg_1 alone,
which keeps the latch mode rebuilt on every landing. The flop search still runs in CI
in the fault that searches one kerf__dfntg_1 grid point again, and the flops' tables
are checked by the benches above.

The decisive runs at a 1 ps step (doc/method.rst, section 4) doubled the cost of a
constraint point, and the sample no longer fitted the 12 minutes that the 2-core budget
gives it. The warm start of the same section brought it back: at commit f600815 the
sample took 715 s, 5 s inside its 12 minutes, held to two cores with 2 workers while
`kerf bench` ran on the other six cores.

The 10 by 10 constraint index added 76 points to the sample's 328. The step times
below were printed by `.ci/run` on a clean clone of commit 4a57502 with an empty HOME,
held to two cores with 2 workers (KERF_WORKERS=2 under taskset -c 0,1, the other six
cores idle). The sample took 750 s, 30 s over its 12 minutes, and that overrun stands
on `signoff/pending`. The whole run must stay under 45 minutes.

| Step | 2 cores |
|---|---|
| install | 25 s |
| pytest | 123 s |
| sample | 750 s |
| liberty and its comparison with lib/ | 0 s |
| signoff | 154 s |
| pending filter | 0 s |
| total | 1052 s |

## 5 Layout

| Path | Contents |
|---|---|
| kerf/ | the package: kit.py, cells.py, expression.py (the function and when expressions of cells.toml), files.py (atomic writes), spice/ (session.py: sessions, run folders and the cache; jobs.py: job slots; raw.py: raw reader), measure/ (edges.py, search.py: the full search of a point, warm.py: the warm start from solved neighbours, solver.py: the rounds of a cell's points, constraint.py, tables.py), characterise.py, histories.py (the comparison of starting histories), results.py, library.py (results to Liberty groups), function.py (the function bench), liberty/ (parser.py, model.py, writer.py, compare.py, toolkit.py, lookup.py), liberty_files.py, verify.py, report.py, bench.py, steps.py (the step study), pending.py, cli.py |
| cells/ | cells.toml, one SPICE netlist a cell, and left_out.toml, the constraint tables left out of the written library until they pass |
| decks/ | ngspice deck templates |
| results/ | numbers of every search, a file a cell and corner, and for each flop and latch its comparison of starting histories (CELL.histories.json); bench/ holds the figures of `kerf bench` |
| lib/ | Liberty a cell and corner, and the merged library of each corner |
| reports/ | the reference-point report of each flop and latch and flops.rst, written by `kerf report`, and the off-grid surveys of `make offgrid` |
| signoff/ | kerf.toml, the locked kerf.limits.toml and pending |
| doc/ | method.rst (definitions, stimulus, search and its cost), design_review.rst |
| tests/ | unit tests; cases/ holds inputs the project writes (a raw-file deck, the counter that the Yosys mapping test maps); faults/ holds the patches that signoff plants |
