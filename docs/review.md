# Review table

Each finding of the design review of the architecture (one round, 2026-12-19) and of the second review
of the plan, with the test or run that covers it and its status. "not yet" names the part that
will cover it; that part stands on signoff/pending until built.

## Design review, DR1–DR11

| id | finding, in short | covered by | status |
|---|---|---|---|
| DR1 | cache key must hash the expanded deck | `escarp/cache.py` `expand`/`key`; tests/test_cache.py: one byte changed in a file reached through `.lib` → `.include` is a miss, a change in `.spiceinit`, in a `file=` file or in the code version is a miss, a missing include fails; the code version is the bytes of the shared measurement modules plus the module of the job's own measure function (`escarp.jobs.job_code_version`; tested: one byte in a measurement module changes it, one in cli.py does not); decks name the netlist by a path relative to their run folder, so that a copied project hashes alike | done for NLDM, constraint, pin and power jobs; playback runs (not cached) come with the CSM (issue 4) |
| DR2 | ngspice 45 goes on past an aborted analysis and exits 0 | `escarp/ngspice.py` `check_run`: every sentinel `ESCARP_END <id> <rows>` once, rows equal to the `.dat` and to N×M where given, none of `aborted`, `failed!`, `Timestep too small`, `singular`, `Error`; tests/test_ngspice.py (an aborting tran and an aborting nested dc that exit 0 fail their job), tests/test_jobrun.py (a failed job writes no cache entry) | done |
| DR3 | one process a cell cannot meet the budget | NLDM jobs are one input slew each (one grid row, ≤ 9 transients) or one column of added points; each constraint search (one pin, timing type and edge over its 3x3 grid, ≤ 85 transients) and each pulse-width search is its own job; pin and power figures are three jobs a cell; counts in reports/tt_027C_1v80.md | done; the per-cell total is still over the target (pending row `brief:constraints:cost`) |
| DR4 | the dfrtp_4 fault re-characterised from scratch | not yet: dfrtp_4 and the drift-only job (issue 5, next release) | not yet |
| DR5 | option matrix repeated the full characterisation | not yet: option sets rerun only what drift compares (issue 5) | not yet |
| DR6 | memory taken from one transient | decks `save` only the related pin and the output and `destroy all` after each transient; each job records its peak RSS (`os.wait4`), `-j` = min(cores, available memory ÷ recorded peak) in `escarp/jobs.py` | done; fault builds with -j 1 come with the first [[fault]] (issue 4) |
| DR7 | rendered waveforms committed; a tt edge is wrong at ss/ff | recipes `tests/cases/wave_*.toml` (ramps, RC edges, clkbuf_4 far-end edges through a pi load, plateaus) rendered per corner by `escarp cases` into the git-ignored `tests/cases/<corner>/`, the clkbuf_4 edge from a transistor run at that corner; tests/test_waveforms.py `test_same_recipe_differs_at_ss` (every case hashes differently at ss_n40C_1v60; clkbuf 20–80% times 1.4–1.8x those at tt) | recipes and rendering done; the bench that uses them comes with the CSM (issue 4) |
| DR8 | dlclkp_2's GATE constraints need other criteria; the push-out share is in the cells' groups | each `[[constraint]]` and `[[min_pulse_width]]` in cells/*.toml names its criterion per edge (push-out, glitch, pulse, swing); `escarp.kit.violation_delay_degrade_pct` reads the push-out share from the cell's setup/hold groups of the shipped Liberty (10% for both cells) and fails if they disagree or lack it; searches in `escarp/nldm/constraints.py`, each step re-measured in Python against ngspice's verdict; tests/test_constraints.py | done, except that the pulse criterion is a stricter stand-in (GCLK must stand until CLK falls) until the output's min pulse width is measured: pending row `brief:constraints:pulse-criterion-min-width` |
| DR9 | invariants at 1 nA fail on a correct model; three equilibria | `escarp.csm.fit`: quadratic-spline tensor surface, monotone in the driving voltage between the rails by Bezier-ordinate inequalities, equilibria and Vds = 0 rail points as exact equalities (null space, then a non-negative least-squares dual); `escarp.csm.dc` finds dfxtp_1's three CLK-low zeros of Ix at the transistor level and confirms the two stable ones by `.nodeset` ops; `escarp.csm.invariants` checks monotonicity above the solve floor, the zero contour within 1 mV and the current at each equilibrium; tests/test_csm_fit.py, tests/test_csm_invariants.py, tests/test_csm_dc.py | built and tested on analytic tables and on the cells' DC tables; not yet run on the cells' fits in the build (pending `brief:csm:invariants`) |
| DR10 | an output-driver change moves every arc ending at Q | not yet: drift report ranked by size and the dfrtp_4 fault (issue 5) | not yet |
| DR11 | the Miller pass mark was circular | Cm2 comes from the held-node charge runs (`escarp.csm.charge`); the forced complementary-ramp case on the playback gives Q_M = ±7.2000 fC against 2·Cm2·VDD = 7.2 fC on linear capacitors (tests/test_csm_playback.py) | the transistor side and the per-cell pass marks not yet (pending `brief:csm:miller-mark`) |

## Second review of the plan (cases read from the plan; simulated where a part exists)

| case | held for the plan? | what the project does | status |
|---|---|---|---|
| 1. own accuracy rows may be widened to twice their bound (architecture §6, last paragraph) | yes: §6 lets a measured reason widen a class's bound, so a model 8% off could ship with nothing listed | no bound is ever widened: signoff/escarp.toml has no `[models] wider`, and tests/test_config.py fails on a `wider` key in any signoff configuration; `escarp build` reads the arc bound from the locked escarp.limits.toml and leaves a cell whose between-point error misses it out of the written library, printing `left out:` with the measured error (tests/test_build.py) | fixed |
| 2. constraint drift tested only at ±1 ps, so a move's size is never measured (§7, §10) | yes: the ±1 ps re-check shows that a constraint moved, not by how much | the rule is in the pending row `brief:drift:constraint-moves`: where a re-check shows a move, the full search reruns from the reference value under the changed set and the measured difference is reported | not built yet |
