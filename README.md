# escarp-bench

escarp-bench characterises sky130_fd_sc_hd sequential cells from their transistor netlists in
ngspice. For each cell and corner it writes an NLDM Liberty file with the CLK-to-Q `cell_rise`,
`cell_fall`, `rise_transition` and `fall_transition` tables, `setup_rising` and `hold_rising`,
`min_pulse_width`, pin `capacitance`, `leakage_power` by state and `internal_power`. Where a cell's
file asks for it, the build also makes the cell's CLK-to-Q current-source model (CSM) as an ngspice
subcircuit and plays it back against the transistors on unseen waveforms. Every number comes from
the project's own ngspice runs. The cells built are sky130_fd_sc_hd__dfxtp_1 and
sky130_fd_sc_hd__dlclkp_2 at tt_027C_1v80, and `signoff/pending` lists what is not built or not met
yet. [Characterisation](docs/characterisation.md) and [The current-source model](docs/csm.md)
describe the work in detail.

## Two commands

| command | what it does |
|---|---|
| `make run` | the main job on the embedded default, every `cells/*.toml` at `changes/reference.toml`: netlists, NLDM tables, constraints, pin and power figures, one Liberty file a cell, and the CSM of every cell whose file asks for one |
| `make test` | the unit tests, the main job, `signoff run signoff/escarp.toml` whole, the kit median per cell, `signoff/pending`, then the Yosys mapping (`make synth`) and the tests that read the build |

`make test` prints `signoff/pending` even when signoff fails, ends with the status of each part, and
fails if any part failed or an accuracy gate stands on the pending list. CI runs it through `.ci/run`,
which first checks that every tool is on `PATH` and `PDK_ROOT` is set, and runs with an empty `HOME`.
Both commands create the virtual environment `.venv` on first use (Python 3.11 or later, with
clarabel, numpy, scipy, liberty-parser, tqdm and pytest). `make run JOBS=4` passes `-j 4` to the build.

## What the machine must have

| tool | used for |
|---|---|
| ngspice 45 | every simulation, one process a job, `OMP_NUM_THREADS=1` |
| Magic with the sky130A tech | C-only extraction of the cells from the kit's layout |
| the sky130A kit under `$PDK_ROOT` | netlists, layouts, `libs.tech/combined` device models, the shipped Liberty header |
| OpenSTA (`sta`), Yosys | read the written Liberty in signoff, and Yosys also maps `synth/` in `make test` |
| `signoff` | the project's sign-off, required by `make test` and CI |

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `signoff run signoff/escarp.toml`
judges what `make run` wrote. It reads the Liberty files with OpenSTA and Yosys, checks logic, delay
and slew on and between grid points against fresh ngspice runs, compares with the kit's own tables
(the kit median), holds the committed samples in `lib/` to the fresh build, runs the CSM playback
and invariant benches and the search at every centre of the constraint and pulse-width tables, and
checks that its faults are caught. `signoff/escarp.limits.toml` is the specification's locked copy of
the limits, which `signoff/escarp.toml` includes. Never edit it.

## Other targets

| target | what it does |
|---|---|
| `make unit` | the unit tests that do not read a build |
| `make signoff` | the main job, then `signoff run signoff/escarp.toml` |
| `make pending` | prints `signoff/pending`, and fails if an accuracy gate stands on it |
| `make synth` | maps `synth/gated_shift.v` with Yosys onto the written Liberty files and checks the result (it needs a finished build) |
| `make csm` | the CSM step alone, for every cell whose file asks for it |
| `make cases` | renders the CSM bench's waveforms for the reference corner under `tests/cases/<corner>/` |
| `make playback` | writes every `.csm.sp` again from its `.csm.json`, after you change the playback writer |
| `make samples` | the main job, then copies its Liberty files into `lib/tt_027C_1v80/` for you to commit |
| `make clean` | removes `build/` |

## The escarp command

The targets call `escarp`, which you can also run yourself from the virtual environment.

```
.venv/bin/escarp build --change changes/reference.toml --cells sky130_fd_sc_hd__dfxtp_1 -j 4 --build build
```

| option | default | meaning |
|---|---|---|
| `--change` | `changes/reference.toml` | the change set (corner and ngspice options) |
| `--cells` | every `cells/*.toml` | the cells to build |
| `-j` | the smaller of the core count and the available memory over the peak RSS recorded for a job | parallel ngspice jobs |
| `--build` | `build` | the build folder |
| `--root` | `.` | the project root |

`build`, `netlists` and `csm` take these options, and `cases` takes `--change`, `--build` and
`--root`. `escarp playback <cell>.csm.json` rewrites one playback subcircuit, `escarp medians` prints
the kit median per cell, and `escarp report` writes `reports/<corner>.md`.

The build prints a line for each cell (transients, CPU, jobs, cache hits, grid, written or not) and
the worst between-point error of each table, the constraint and pulse-width tables included. A cell
whose CLK-to-Q, constraint or pulse-width tables miss the specification's bound of max(5 %, 2 ps)
between their points, or a CSM model that misses it, is not written, and the build prints a
`left out:` line with its error.

`NGSPICE` picks the simulator, a path or a name on `PATH` (default `ngspice`). A path that does not
run, or does not print an ngspice version, fails the build. The cache key holds the binary's bytes,
so a build with another ngspice reruns every job, and you can give it its own `--build` folder to
keep both sets of results.

Every input file (change set, cell file, case recipe, CSM file) refuses a key it does not know, and
the message names the file, the key and the keys it accepts.

## Running builds at once, and stopping one

A build folder holds one build at a time. `escarp build`, `netlists`, `cases` and `csm` lock it for
their whole run, and a second command on the same folder fails at once with `build folder build in
use by pid N`, touching nothing. Builds in different folders (`--build`) can run side by side, for
example one per change set. Each folder keeps its own cache, so give each build its own `-j`.

To stop a build, press Ctrl-C or send SIGTERM to the `escarp` process. It ends every worker and every
ngspice of the build before it exits, and says so. Every finished job is in the cache, so the same
command goes on from there. Liberty, CSM, netlist, case and summary files are written to a temporary
name and renamed, so a stop leaves the previous file or the new one, never part of one. A cache entry
that does not parse is taken as a miss, and the build prints which entry it replaced.

## Layout

| path | what |
|---|---|
| `cells/<cell>.toml` | pins, ff, latch or statetable groups, arcs with their side states, constraints, the CSM's node x and nets, the netlist source |
| `changes/<name>.toml` | process section, temperature, supply, reltol, method, maxstep |
| `escarp/` | the package: the build, the kit, netlists, decks, ngspice jobs, the cache, measurements, `nldm/` and `csm/` |
| `build/` | not committed: `netlists/`, `runs/<job>/`, `cache/`, `out/<corner>/` (Liberty, `summary.json`, CSM files), signoff's output |
| `signoff/` | `escarp.toml` (the CI sample), the locked limits, `pending` |
| `synth/` | a gated shift register that Yosys maps with the written cells, and its check |
| `lib/<corner>/` | committed Liberty samples (`make samples`), held to a fresh build by signoff's `[[rebuilt]]` |
| `tests/cases/` | test inputs the project writes, among them the CSM bench's waveform recipes (`make cases`) |
| `docs/` | the guides to characterisation and to the current-source model |
| `doc/design_review.rst` | the design review: each finding, its severity, the fix and the test or run that covers it |
| `reports/` | short reports, each figure naming the run that made it |
