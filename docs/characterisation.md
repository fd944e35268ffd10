# Characterisation

escarp characterises each cell from its transistor netlist in ngspice and writes one NLDM Liberty
file for each cell and corner. Every figure in the file comes from the project's own ngspice runs.
Only the library header (thresholds, `slew_derate_from_library` and units) is taken from the kit's
shipped Liberty, and it is written back unchanged.

The work is split into independent jobs. A job is one ngspice process in its own run folder,
running one deck that the build renders from a template. The jobs run over a process pool, and each
one is cached under a key of everything that reaches ngspice, so a second build with the same inputs
runs nothing again. Python reads each job's written waveforms and measures them by the header's
thresholds, and the writer turns the measures into Liberty groups.

| Liberty content | how it is measured |
|---|---|
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` of each arc | transients over a grid of input transitions and loads, refined where interpolation between points misses |
| `setup_rising`, `hold_rising` (`rise_constraint`, `fall_constraint`) | a search over the data edge's offset in each grid point, run inside one ngspice process |
| `min_pulse_width` | the same search over the width of a clock pulse |
| `capacitance`, `rise_capacitance`, `fall_capacitance` | the charge each input pin draws over its swing |
| `cell_leakage_power`, `leakage_power` by state | an operating point in each state the cell can hold |
| `internal_power` of inputs and of the output | the supply energy of each edge less leakage, and for the output less the load's energy |

The current-source model of the CLK-to-Q arc is built in the same run and has its own guide,
[The current-source model](csm.md).

## Inputs

### Cell files

`cells/<cell>.toml` describes one cell. The loader refuses a key it does not know and names the
keys it accepts.

| key or table | holds |
|---|---|
| `name`, `kit` | the cell and its kit (`sky130_fd_sc_hd`) |
| `netlist` | `plain` (the kit's subcircuit) or `extracted` (Magic, C only, from the kit's layout) |
| `[grid]` | the NLDM axes (`slew_min_ps`, `slews`, `load_min_ff`, `load_max_ff`, `loads`) |
| `[ff]`, `[latch]`, `[statetable]` | the cell's Liberty group, also used to work out the states it can hold |
| `[[pin]]`, `[[pg_pin]]` | pins with their Liberty attributes, and an input's optional `side_state` |
| `[[arc]]` | `related_pin`, `pin`, `timing_type`, `timing_sense`, `when`, and for each output edge its `related_edge` and the side `state` that sets it |
| `[constraints]`, `[[constraint]]` | the constraint runs' `output`, `load_ff` and `slews`, and each constraint with its criterion per edge |
| `[[min_pulse_width]]` | the clock pin, the data pin, and a criterion for each data level of the high and low pulse |
| `clock_gating_integrated_cell` | written to the cell group as given (dlclkp_2: `latch_posedge`) |
| `x`, `csm`, `csm_clock`, `csm_tau`, `csm_held`, `csm_stages` | the current-source model |

### Change sets

`changes/<name>.toml` sets one corner and the simulator's options. The reference set is
`changes/reference.toml`.

| key | reference | meaning |
|---|---|---|
| `name` | `reference` | named in the report and in every Liberty file |
| `process` | `tt` | the section of the kit's `libs.tech/combined` models (`tt`, `ss` or `ff`) |
| `temp` | 27 | °C |
| `vdd` | 1.80 | V |
| `reltol` | 1e-3 | ngspice's `reltol` |
| `method` | `trap` | ngspice's integration method (`trap` or `gear`) |
| `maxstep_ps` | 10 | the maximum time step of every transient |

The corner is named as the kit names it, for example `tt_027C_1v80` or `ss_n40C_1v60`.

### The kit and its header

The kit is reached only through `$PDK_ROOT`. The build reads the shipped Liberty of the same process
and supply (to 1 mV) at the nearest temperature, taking the lower one on a tie, with liberty-parser.
From it come every threshold, `slew_derate_from_library`, the units and `default_max_transition`.
Nothing is typed in, so a header that lacks one of them is an error, never a default. The same
file gives each cell's `violation_delay_degrade_pct` for the constraint searches, and the kit's LEF
gives the cell's `area` (width × height of its MACRO).

## Netlists

The netlist step writes `build/netlists/<cell>.spice`, the very netlist that every deck includes.

| `netlist` | how it is made |
|---|---|
| `plain` | the kit's `.subckt` copied alone |
| `extracted` | Magic with the sky130A tech extracts the cell's layout, C only (`ext2spice lvs`, `cthresh 0`, `format ngspice`) |

The ports are put in the kit's order. Zero-value capacitors are dropped and the rest are sorted by
node pair and renumbered, because Magic writes the same capacitors in a different order and under
different names from run to run. Paths inside the file are written relative to `$PDK_ROOT`, never as
this machine's absolute paths. The same kit and Magic therefore give the same bytes, and the file is
part of every cache key. The step also checks that the CSM node x is a net of the cell.
`escarp netlists` runs this step alone.

## Measurements

Every threshold is a level v_low + pct/100 × (v_high - v_low) between the rails. The definitions
follow *Lecture 2: Transient response of the CMOS inverter, P/N ratio optimisation and driver
chains for large loads*, §1.1, with the header's thresholds in place of its fixed 50 % and 10–90 %.

| figure | measured as |
|---|---|
| delay | from the input at `input_threshold_pct_<input edge>` to the output at `output_threshold_pct_<output edge>` |
| transition | the time between the edge's `slew_lower_threshold_pct` and `slew_upper_threshold_pct` crossings, times `slew_derate_from_library` |

The time of a non-monotonic edge is its last crossing in the window. Every input of the NLDM runs
is a straight ramp, Liberty's default driver. A ramp of Liberty transition T takes
T / derate / (upper - lower share of the swing) from 0 to 100 %.

## CLK-to-Q tables

The slew axis runs log-spaced from `slew_min_ps` to the header's `default_max_transition`, and the
load axis log-spaced from `load_min_ff` to `load_max_ff`, with `slews` and `loads` points. One job
covers one input transition and a list of loads (a row of the grid), and one transient for each
load gives both output edges.

The stimulus first makes a related edge that sets the output to the level the first measured edge
starts from, with the side pins at the fall edge's state. The measured rise and the measured fall
follow, with an opposite related edge put in wherever the related pin must return first. Side pins
change half-way between related edges, in 20 ps ramps. Each edge's window is 2.5 ramp times plus
1 ns plus 25 ns per pF of the job's heaviest load. The window is generous on purpose, because a
window that is too short fails the measurement (no crossing) and never yields a number.

### Between-point refinement

Every grid cell's centre (the arithmetic mid transition and mid load) is also simulated and compared
with the bilinear interpolation of the table there. Where the error misses half the specification's
bound, max(2.5 %, 1 ps), the grid gains the mid transition row or the mid load column. The axis is
the one whose own one-dimensional interpolation is worse, judged from the second differences around
the cell. Up to three rounds are run.

The specification's bound is max(5 %, 2 ps) of the simulated figure, read from the locked limits
file `signoff/escarp.limits.toml`. A cell with a centre past that bound is left out of the written
library, and the build prints a `left out:` line for each such centre. The report's section
"Between-point error" gives the worst share of each table. In the CI run of 59886f7
(reports/tt_027C_1v80.md as committed in eafc50a), the worst share is 0.46 (dlclkp_2's `cell_fall`), and dlclkp_2's grid grew to
8 × 9 in one round while dfxtp_1's stayed 7 × 7.

### ngspice's breakpoint abort

ngspice 45 aborts with "Timestep too small" when it reaches a breakpoint that lies a dyadic number of
maximum steps (a whole or half number of steps, say) after the previous breakpoint of any source,
because the steps in between add up to a time a few ulps short of it. Wherever a gap is such a
number, the build puts a collinear point into the source that owns the later breakpoint, a third of
a step before it, and moves `tstop` a third of a step later. No waveform changes.

### Output internal power

The same transients give the output's `internal_power`. `rise_power` and `fall_power` are the energy
drawn from VPWR and VPB over each window, less the cell's leakage over the window. The rise also
leaves out the energy that the supply delivered to the load within the window, VDD × C × (the
output's swing over the window), read from the output's voltage at the window's start and end. At
the heaviest loads the window closes before the output reaches VDD, and the rest of the load's
charge is drawn after it.

The fall takes nothing out for the load. The falling load empties into VGND, so none of its charge
passes the supplies, and taking out VDD × C × (the fall's swing) would add a C × VDD² that no
supply delivered. Where the fall window follows the rise window directly (dlclkp_2), it can still
draw the last of the rise's load charge.

In a build of 5c0dbaa outside CI, dfxtp_1's Q ended the rise window of the 5 ps row 9.44 mV short
of VDD at 160 fF, and `rise_power` there is 38.59 fJ. The second simulation of
`tests/test_second_simulation.py`, run on the same build, integrates that edge over 12 ns, until Q
has settled, and gives 38.65 fJ (-0.14 %). dlclkp_2's GCLK started its fall window at most 0.018 mV short of VDD
(at 300 fF), which leaves at most 0.01 fJ of the rise's load energy in `fall_power`.

## Constraints

`setup_rising` and `hold_rising` are searched over the offset x between the related and the
constrained pin, at every point of a grid of related × constrained transitions. The grid starts
with `[constraints] slews` points on each axis, log-spaced over the NLDM slew range, and gains
points where a table misses between them (see below). The output drives `[constraints] load_ff`.

| constraint | offset x |
|---|---|
| setup | the related pin's 50 % time less the constrained pin's |
| hold | the constrained pin's 50 % time less the related pin's |

A larger x is always the easier case. Each constraint names its criterion for each edge in the cell
file.

| criterion | a step passes when |
|---|---|
| `push-out` | the output reaches the captured level, its 50 % crossing no later than (1 + p/100) times the reference delay after the related edge, and stands past the far slew threshold at the end of the window |
| `glitch` | an output that must not switch stays within the `slew_lower` threshold of its rail after the start of the window (the sample at its start is not judged, as in ngspice's `meas ... from=`) |
| `pulse` | the output pulse that the related edge starts is not cut before the related pin returns (it stays past 50 % from the push-out limit to the end of the window) |
| `swing` | the output rises past the upper slew threshold in the window |

p is the `violation_delay_degrade_pct` of the cell's own constraint groups in the shipped Liberty,
and every such group must give the same value. The reference delay comes from a run at the largest
offset the window allows, one for each related transition.

One job covers one constrained pin, timing type and edge over its first grid, in one ngspice
process. The search runs in the deck's `.control` script. It proves a passing offset, then a failing
one, widening the bracket by a factor of four at each step, and then halves the bracket. The first point
starts from the cell's `guess_ps`, the rest of the first row and column from a neighbour, and every
other point from its left neighbour shifted by the step the row above took between the same two
columns. The count of steps is fixed (ten for the first row and column, eight elsewhere).

Every step writes its waveforms. Python measures each step again by the header's levels and refuses
a step whose verdict differs from ngspice's, except within 5 mV of the limit, where ngspice's
6-digit printed times can tip it. There ngspice's verdict stands, because it steered the bracket.
The constraint is the smallest passing offset with every tested offset below it failing, and its
resolution is the gap to the largest failing one. A failing offset above a passing one fails the
job, because the criterion is then not monotonic.

### Between-point refinement of the constraints

The search is run again at the geometric centre of every grid cell, that is at the geometric mean
of the two related transitions and of the two constrained transitions around it (a pulse width has
one axis, so its centres are those of the intervals). The table's bilinear value there is compared
with the search. Because the true constraint lies above the highest failing offset and at or below
the value, the error is the larger of the table's distances from the two ends of that bracket, and
it is judged against the specification's bound max(5 %, 2 ps) of the searched value.

Where a centre misses 0.9 of the bound, the table gains points for the next round. A pulse width's
axis takes the centre's transition. A setup or hold table first splits its centre errors into a
term for each related interval and a term for each constrained interval, as the bilinear error of a
sum f(related) + g(constrained) would split (least squares, with the constant that both sides share
placed at the median of the terms, nearest zero). A failing centre adds its related transition as
a new row where the related term is the larger, or exceeds half of 0.9 of the bound, and its
constrained transition as a new column on the same terms. Where the two terms leave more than that
half of the error unexplained, both are added. The new points and the centres of the new cells are
then searched, for up to five rounds. The margin of 0.9 leaves room for signoff's run of the same
centres, whose model header is a different file. Each table grows its own axes, so the
`rise_constraint` and `fall_constraint` of one group can have different index values.

A centre's search starts from the table's value there, shifted by the error of the centre searched
just before it in the same row, with a bracket of ±5 ps and seven steps (the first centre of a row
starts ±50 ps from the table's value, with ten steps). A new grid point starts from the table's value
shifted by the mean error of the centres beside it along its new row or column, with a bracket of
±3 ps and six steps. One job covers one row of related transition.

Every bracket is narrowed to 0.5 ps, because a coarse value reads as a bend between points. A
point of the first grid, an added point or a centre whose bracket ends wider is searched again from
its own bracket, which the new search proves again before it halves it.

signoff runs the same search at every centre of the written tables, with its own header and netlist
(`[[bench]] constraints_<cell>` in `signoff/escarp.toml`, spec row `constraint_between_<cell>`, at
most 1). Its searches start from the build's own bracket at each centre, which `summary.json`
records, widened by 0.1 ps on each side, with four steps, and fall back to the chained seeds above
where the build left none. Its brackets are narrowed in the same way.

A cell with a constraint or pulse-width centre past the bound after the last round is left out of
the written library, and the build prints a `left out:` line for each such centre.

In a build of 5c0dbaa outside CI, and again in the CI run of 97dc9bc (reports/tt_027C_1v80.md),
the setup and hold grids grew from 3 × 3 to between 7 × 8 and 12 × 13, and the worst centre ended at
0.89 of the bound (dlclkp_2's `setup_rising` rise). signoff's run of the same centres gave 0.83
(dfxtp_1) and 0.86 (dlclkp_2). The constraint and pulse-width tables took 9,127 of dfxtp_1's 9,216
transients and 5,872 of dlclkp_2's 6,020.

### Minimum pulse width

`min_pulse_width` of the clock is searched the same way over the pulse's 50 % width. A high pulse
gives `rise_constraint` and a low pulse `fall_constraint`. Each pulse is searched at every data
level the cell file lists for it, each with its own criterion, and the largest width is written. The
axis is the clock's transition alone.

The pulse of 50 % width x rises at the slope of the clock transition for x, holds the level that it
reached until one full ramp time has passed, and falls at the same slope for x. A pulse wider than
one ramp time is a plain trapezoid with full ramps. Below half a ramp time such a pulse no longer
crosses 50 %, so where that narrowest pulse passes and no step failed, it is the value, with a
resolution of 0. Each step is judged from the start of the clock's rising ramp in the pulse, half a
ramp time before its 50 % crossing: the pulse's first crossing for a high pulse and its second for a
low pulse. Under a glitch criterion the output must therefore already lie within the `slew_lower`
threshold of its rail from then on. At slow clock transitions the value is thus the narrowest pulse
of this shape that works, not the narrowest pulse that the cell can take.

The pulse-width axes gain points between their points as the constraint tables do. In the build of
5c0dbaa above, dfxtp_1's high and low pulses grew to 5 points (5, 86.6, 176.7, 360.4 and 1500 ps),
dlclkp_2's high pulse to 4 and its low pulse kept 3, and the worst centre was 0.71 of the bound
(dfxtp_1's high pulse at 123.7 ps).

## Pin capacitance

One transient holds one instance of the cell for each input pin. The instance first reaches its
state, then the pin makes one conditioning 0 → 1 → 0 cycle and one measured cycle, as straight
ramps. The charge of an edge is the integral of the pin's own source current from 50 ps before its
ramp to 1 ns after it, and C = |Q| / VDD. `capacitance` is the mean of `rise_capacitance` and
`fall_capacitance`. A window whose last quarter of the settle time still carries more than 0.5 % of
the charge fails.

| setting | value |
|---|---|
| transition | the middle point of the CLK-to-Q slew axis |
| side state | the pin's `side_state` where given, else the first arc's rise state with the arc's related pin at its level before its edge and every other input low |
| output load | the grid's lightest load |

With charge-conserving device models the charge between two rest states does not depend on the
ramp's length. The middle transition keeps the ramp well resolved by the maximum step and the window
short, and `tests/test_pins.py` holds it against the slowest transition of the axis.

The stored bit is chosen so that the cycle repeats itself and, where possible, leaves the outputs
still. dlclkp_2's CLK with GATE = 1 moves GCLK, and its charge includes that.

## Leakage

The states a cell can hold, and the input sequences that reach them, come from its `[ff]`, `[latch]`
or `[statetable]` group. One job puts one instance for each state into one circuit, each with its
own VPWR and VPB sources (VGND and VNB are shared), so that one transient serves every state.

1. A transient walks each instance's inputs to its state, one pin at a time, and holds.
2. Every internal node and output of each instance gets a `.nodeset` at the transient's last
   value, and the input sources take their state's level.
3. `op` gives the static solution, and P = VDD × -(I(VPWR) + I(VPB)).

The operating point counts as the same state as the transient's end only if no node that sat more
than 10 % of VDD away from mid-rail at the end lies on the other side of mid-rail at the op, and
every output sits within 5 % of VDD of its rail in both. `cell_leakage_power` is the mean over the
states, and each state is written as a `leakage_power` group with its `when`.

The leakage deck sets `gmin` to 10^-15 S and `abstol` to 10^-15 A. ngspice's default gmin of 10^-12 S
sits across every junction of every device (1.8 pA for a junction reverse-biased at 1.8 V), which
adds more than a state's own leakage. `tests/test_power.py` holds that, and holds that 10^-16 S moves
the state by under 1 %. The capacitance, energy and timing decks keep the change set's options.

A second method, for one state, holds the same transient for a long time and averages the supply
current over the hold's second half. It is reported beside the operating point, never in its place.
Nets between two off devices in series drift for microseconds after the last edge, so a short hold
reads far too high. `tests/test_power.py` holds a 1 ms hold (gear) to the operating point within 1 %.

## Input internal power

One instance for each input pin has its side pins held at a state in which the pin's 0 → 1 → 0
cycle leaves every output still, and the run checks that every output stays within the `slew_lower`
threshold of its rail. After the state is reached and one conditioning cycle, the pin rises and
falls once at each transition of the NLDM slew axis. For each window the energy is VDD × -∫(I(VPWR) +
I(VPB)) dt, less the leakage of the state before the edge over the stretch before the ramp and that of
the state after over the rest. A window opens 50 ps before its ramp and stays open 1.5 ns after it,
and its last two quarters must draw alike (within 1 % of its energy plus 10^-17 J). The result is a
one-dimensional `rise_power` and `fall_power` table over the input transition, and the Liberty
file's opening comment names the side state.

## The Liberty file

`build/out/<corner>/<cell>.lib` holds one library, `<cell>__<corner>`, with one cell.

| part | content |
|---|---|
| opening comment | the cell, corner and change set, the generator with escarp's and ngspice's versions, the netlist, the header's source file, the leakage gmin and the input power's side states |
| library | `technology`, `delay_model` `table_lookup`, the shipped header's lines unchanged, `nom_process`, `nom_temperature`, `nom_voltage`, a `voltage_map` for each pg pin, `operating_conditions` of the corner |
| templates | `lu_table_template` `escarp_delay_*` (`input_net_transition`, `total_output_net_capacitance`), `escarp_constraint_*` (`related_pin_transition`, `constrained_pin_transition`), `escarp_pulse_*` (`related_pin_transition`), and `power_lut_template` `escarp_power_*`, one for each table shape |
| cell | `area`, `clock_gating_integrated_cell` where given, `cell_leakage_power`, `leakage_power` groups, `pg_pin` groups, the `ff`, `latch` or `statetable` group |
| pins | `direction`, the cell file's pin attributes, `related_power_pin`, `related_ground_pin`, capacitances, `internal_power`, and `timing` groups for `min_pulse_width`, the constraints and the arcs |

Values are written in the header's units. Energy is in `voltage_unit`² × `capacitive_load_unit`.
A cell that misses the bound between points is not written, and its old file is deleted.

## Table lookup

A table's bilinear lookup goes on linearly outside the grid, with the edge interval's bilinear form
extended as OpenSTA does for NLDM tables. A lookup outside the grid in both axes at once is then one
formula, not a clamp. The between-point check uses this lookup, and the CSM interpolates its tables
by the same formula.

## Jobs, the cache and ngspice

### One job

Each job runs `ngspice` in `build/runs/<job>/`, with its deck `deck.sp`, its log `ngspice.log` and a
`.spiceinit` that sets `ngbehavior=hsa`, `ng_nomodcheck` and `num_threads=1`. The ngspice 45 build
runs two threads whatever `OMP_NUM_THREADS` says, so the thread count is set in the run folder.
`NGSPICE` picks the binary (a path or a name on `PATH`, default `ngspice`). A job that runs longer
than 30 minutes is stopped and fails.

Every analysis in a deck's `.control` script writes `wrdata <id>.dat`, then prints
`ESCARP_END <id> <rows>`, then runs `destroy all`. ngspice 45 goes on past an aborted analysis and
exits 0 when a later one succeeds, so the exit status alone proves nothing. A job passes only when
all of these hold:

- ngspice exits 0,
- every expected analysis printed its sentinel exactly once, and no other id printed one,
- the rows match the expected count where one is given (N × M for a nested `dc` sweep) and match
  the data lines of `<id>.dat`,
- the log holds none of `aborted`, `failed!`, `Timestep too small`, `singular`, `Error` and `error:`.

"Warning: Dynamic gmin stepping failed" is not taken as a failure, because a healthy operating point
may print it before source stepping converges.

### The cache

An entry is `build/cache/<key>/measures.json` with its `meta.json`. The key is a sha256 over the
expanded deck (every `.lib` section, `.include` and `file=` file it reaches, recursively, and the run
folder's `.spiceinit`), the ngspice binary's bytes and the version of the measuring code (the
shared measurement modules and the module of the job's own measure). Absolute paths are not hashed,
only the deck's own text and the bytes it reaches, so a cache copied to another checkout still hits.

A failed run, a failed measurement, or an input file that changed during the run writes no entry. An
entry that does not parse is a miss, and the build prints which entry it replaced. A hit reports the
cached run's own CPU time, so the report's cost figures cover every job whether it ran now or
earlier.

### The pool

`-j` defaults to the smaller of the core count and the available memory divided by the peak RSS last
recorded for a job (`build/cache/peak_rss.json`, 200 MB until a job has run). On SIGINT or SIGTERM the
build ends every worker and every ngspice it started before it exits.

## Unseen waveforms

The CSM bench plays its models back on waveforms that they were never fitted on. Each is a committed
recipe `tests/cases/wave_*.toml`, in shares of the swing and in ps, fF and Ω. `escarp cases` (or
`make cases`) renders every recipe for the change set's corner into `tests/cases/<corner>/<case>.pwl`
with `<case>.sha256` beside it. The rendered files are not committed.

| kind | fields (besides `kind`, `edge`, `load`) | waveform, in shares s of the swing from the start rail |
|---|---|---|
| `ramp` | `ramp_ps` | linear, 0 to 100 % in `ramp_ps` |
| `rc` | `tau_ps` | a step through R into C, s = 1 - exp(-t/tau) |
| `clkbuf` | `in_ramp_ps`, `c1_ff`, `r_ohm`, `c2_ff` | the far end of sky130_fd_sc_hd__clkbuf_4 driving C1, R and C2, the buffer's input a linear ramp of `in_ramp_ps` |
| `plateau` | `ramp_ps`, `level`, `dip`, `hold_ps` | at the slope of `ramp_ps` a swing up to `level`, back by `dip` and up to `level` again over `hold_ps`, then on to the rail |

`edge` is `rise` (0 to VDD) or `fall` (VDD to 0), and every edge starts 50 ps after time 0. `load` is
the load on the cell's output, `{kind = "c", c_ff}` or `{kind = "pi", c1_ff, r_ohm, c2_ff}`. Ramps,
RC edges and plateaus are closed forms, and the RC edge's points lie within 0.1 % of VDD of its
closed form. The clkbuf edge comes from a transistor run at that very corner, with its own fixed
options (reltol 10^-4, gear, a 1 ps maximum step), so that every change set of the corner is judged
on the same file.

A `.pwl` file holds two columns, time (s) and volts, and nothing else. Its sha256 therefore names
the waveform alone, not the case or the corner, and a training ramp rendered by the same code under
any name has the same hash, which lets the bench refuse it.

## The report

`escarp report` writes `reports/<corner>.md` from a build's `summary.json`, signoff's output under
`build/signoff/escarp/` and, optionally, a CI log. Regenerate the report rather than edit it.

```
.venv/bin/python -m escarp.cli report --run "<the run>" [--ci-log <log> --ci-run "<that run>"]
```

| option | default | meaning |
|---|---|---|
| `--run` | (required) | the run that made the figures, named in the report |
| `--build` | `build` | the build folder |
| `--corner` | `tt_027C_1v80` | the corner |
| `--ci-log` | none | the output of `.ci/run` on a clean clone |
| `--ci-run` | none | that CI run, named in the report |
| `--out` | `reports/<corner>.md` | the file written |

| section | content |
|---|---|
| Cost per cell and corner | every job of the cell (run in this build, or its cached run's own figure), against the target of 300 transients and 5 CPU minutes |
| Cost by part | CLK-to-Q tables, constraints and pulse widths, pins and power |
| Constraint searches | each search's criterion, push-out share, cost, values and worst resolution |
| Pin capacitance and leakage | rise and fall capacitance of each pin, `cell_leakage_power` with the gmin, and a table of leakage by cell and `when` |
| Between-point error | the worst share of each table, and what each refinement round added |
| Kit median | each cell's median error against the kit's tables |
| CLK-to-Q CSM | the CSM's tables, fits, held-net shift and playback (see [The current-source model](csm.md)) |
| CI | the exit status, wall time and cores of the CI run |
| Left out | every centre past the bound, and every CSM model left out |

The kit median of a cell is the median over that cell's entries of |own - kit| / kit, from the CSV that
`signoff run` leaves (`build/signoff/escarp/models/reference.<corner>.csv`, columns `own_ps` and
`kit_ps`). signoff itself judges the median over all cells. `escarp medians` prints the per-cell
figures, as `make test` does after signoff.
