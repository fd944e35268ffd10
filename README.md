# escarp-bench

A regression bench for current-source models (CSM) of sky130_fd_sc_hd sequential cells. It
characterises each cell from its transistor netlist in ngspice and writes, per cell and corner, an
NLDM Liberty: CLK-to-Q `cell_rise`/`cell_fall`/`rise_transition`/`fall_transition`,
`setup_rising`/`hold_rising`, `min_pulse_width`, pin `capacitance`, `leakage_power` by state and
`internal_power`. Every number comes from the project's own ngspice runs. `signoff/pending` lists
what is not built or not met yet.

## The current-source model

For each cell whose file sets `csm = "tables"` or `csm = "model"`, the build also makes the DC
current tables of the CLK-to-Q arc in ngspice and fits them. F1 is the current into the internal node
x with the clock and x forced, F2 the current into the output with x and the output forced. During
F1 the data-side net named by `csm_held` is held at the level it settles to after the edge, so the
sweep has one solution a point. Rows are added along the clock axis, down to 1 mV, wherever two
neighbouring rows differ by more than 5 % of the largest current.

Each table is fitted by a constrained least-squares surface of quadratic splines, solved as a sparse
quadratic programme by Clarabel. The transistor-level equilibria are held exactly, and the surface is
monotone in the driving voltage between the rails except in a band where the cell's own table
reverses, which the CSM file records. A fit must finish with the solver's status `Solved` within
60 s of CPU, and its steps against the sense must stay below the DC solve floor.

A cell file can name its clock buffers' output nets in `csm_stages` (dfxtp_1: clkn = `a_27_47#` and
clkp = `a_193_47#`). The build then makes each stage's table, the current into its net with its input
and the net forced, and fits it as it fits F2. Where the cell folds a clock path into tau
(`csm_tau = true`) and holds a data-side net, the build also runs CLK-to-Q transients with that net
driven from the data pin against the free cell, on the training ramps into two loads. The held cell
is faster by a shift that one tau must absorb, so the report gives its spread against tau's bound of
max(5 %, 2 ps) of the shortest delay.

With `csm = "model"` the build also measures the capacitance matrix of CLK, x and the output by
small-signal AC at held-node points, on two grids an edge: (VCLK, Vx) with the output at its level after
the edge, and (Vx, Vout) with CLK at its level after the edge. The playback draws C(V) dV/dt from each
node, so the output stage's transcapacitances, which are not reciprocal, reach x and the output with
their own values. The build then writes `<cell>.csm.json` and the playback subcircuit `<cell>.csm.sp`,
and plays the subcircuit back against the transistor netlist on every case of `tests/cases/` (both
output edges, each case into its own load). A model whose delay or transition misses max(5 %, 2 ps)
on any case is left out: the build prints `left out:` with the worst case and deletes both files.
`build/out/<corner>/summary.json` and the report hold the table sizes, DC and fit CPU, residuals and
the playback figures.

The playback runs cap ngspice's step at 5 ps. The model's waveform is smooth, and at the change set's
10 ps the samples across a 28 ps output edge are too sparse for the crossing times read between them.
Each case is a cached job, so a second bench on the same model reruns nothing. A playback run stops after 20 time points a maxstep of its window, and a run that stops counts as a missed edge, so a broken model fails with a figure instead of stalling the bench.

signoff runs the bench as `[[bench]] csm_dlclkp_2` and holds it to the spec rows `csm_playback` (every
case) and `csm_fast_edges` (inputs faster than 50 ps between the slew thresholds). Run alone, as
`.venv/bin/python -m escarp.csm.bench --cell <cell>`, the bench plays the fast cases first and stops
after the first batch with a case past the bound, and its last comment line says how many cases ran.
After you change the playback writer, `make playback` writes every `.csm.sp` again from its `.csm.json`.

## Two commands

```
make run     # the main job on the embedded default: every cells/*.toml at changes/reference.toml
make test    # unit tests, the main job, `signoff run signoff/escarp.toml` whole, signoff/pending,
             # then the Yosys mapping (`make synth`) and the tests that read the build
```

Both create the venv `.venv` (Python 3.11; clarabel, numpy, scipy, liberty-parser, tqdm; pytest for tests) on
first use. `.ci/run` runs `make test`.

## What the machine must have

| tool | used for |
|---|---|
| ngspice 45 | every simulation (one process a job, `OMP_NUM_THREADS=1`) |
| Magic with the sky130A tech | C-only extraction of the cells from the kit's layout |
| the sky130A kit under `$PDK_ROOT` | netlists, layouts, `libs.tech/combined` device models, the shipped Liberty header |
| OpenSTA (`sta`), Yosys | read the written Liberty in signoff; Yosys also maps `synth/` in `make test` |
| `signoff` | the project's sign-off: only a last line of `SIGNOFF PASS` is signed off |

`signoff run signoff/escarp.toml` judges what `make run` wrote: Liberty read by OpenSTA and Yosys,
logic, delay and slew on and between grid points against fresh ngspice runs, the kit median, the
locked limits. `signoff/escarp.limits.toml` is the specification's locked copy; never edit it.

## Layout

| path | what |
|---|---|
| `cells/<cell>.toml` | pins, ff / statetable groups, arcs with their side states, node x, netlist source |
| `changes/<name>.toml` | process section, temperature, supply, reltol, method, maxstep |
| `escarp/` | the package: `kit` (shipped header), `netlist` (Magic), `decks/` (SPICE templates), `ngspice`, `cache`, `jobrun`, `jobs`, `measure`, `table`, `nldm/` |
| `build/` | netlists, run folders, cache, `out/<corner>/<cell>.lib` (not committed) |
| `signoff/` | `escarp.toml` (CI sample), the locked limits, `pending` |
| `synth/` | a gated shift register that Yosys maps with the written cells, and its check |
| `lib/<corner>/` | committed Liberty samples (`make samples`), held to a fresh build by signoff [[rebuilt]] |
| `tests/cases/` | test inputs the project writes, among them the CSM bench's waveform recipes (`make cases`) |
| `doc/design_review.rst` | the review table: each finding, its severity, the fix and the test or run that covers it |
| `reports/` | short reports, each figure naming the run that made it |

## Options

`escarp build --change changes/reference.toml --cells sky130_fd_sc_hd__dfxtp_1 -j 4 --build build`.
`-j` defaults to min(cores, available memory / the peak RSS recorded for a job).

`NGSPICE` picks the simulator: a path or a name on `PATH` (default `ngspice`). The cache key holds
the binary's bytes, so a build with another ngspice reruns every job. Give such a build its own
`--build` folder to keep both sets of results. A path that does not run, or does not print
an ngspice version, fails the build.

Every input file (change set, cell file, case recipe, CSM file) refuses a key it does not know, and
the message names the file, the key and the keys it accepts.

## Running builds at once, and stopping one

A build folder holds one build at a time. `escarp build`, `netlists`, `cases` and `csm` lock the
folder for their whole run, and a second command on the same folder fails at once with
`build folder build in use by pid N`, touching nothing. You can run any number of builds side by side
in different folders (`--build`), for example one per change set. Each folder keeps its own cache, so
give each build its own `-j` to share the cores.

To stop a build, press Ctrl-C or send SIGTERM to the `escarp` process. It ends every worker and every
ngspice of the build before it exits, and says so. Every job that finished before the stop is in the
cache, so running the same command again goes on from there. Liberty, CSM, netlist, case and summary
files are written to a temporary name and renamed, so a stop leaves either the previous file or the
new one, never part of one. A cache record that does not parse is taken as a miss: the job reruns, and
the build prints which entry it replaced.
