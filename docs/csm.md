# The current-source model

The current-source model (CSM) replaces a cell's transistors on its CLK-to-Q arc with a small
circuit around one internal node, x, the input of the output driver. Two nonlinear current sources
carry the cell's behaviour. F1 drives x from the clock and from x itself, and F2 drives the output
from x and from the output itself. A capacitance network between CLK, x and the output carries
the charge. Where the clock reaches x through several stages, F1 reads the clock through a
transport delay, tau.

Every part of the model comes from the cell's own ngspice runs on its transistor netlist. The
currents are forced DC sweeps, the capacitances are charge runs and small-signal AC at held node
voltages, and tau alone is fitted on waveforms. Each current table is fitted by a smooth closed form
that ngspice reads as B-sources, so the model is a plain SPICE subcircuit that you can instantiate
in any deck. The model is then played back against the transistor netlist on waveforms it was
never fitted on, and a model that misses the bound on any of them is not written.

`make run` builds the CSM beside the NLDM tables, which [Characterisation](characterisation.md)
describes.

## What the build makes

A cell's file, `cells/<cell>.toml`, asks for the CSM and names the nets it needs.

| key | value | example (dfxtp_1) |
|---|---|---|
| `csm` | `none` (default), `tables` (tables and fits) or `model` (also the model file, the playback subcircuit and the bench) | `tables` |
| `csm_clock` | the clock pin of the CSM arc, which must be the related pin of exactly one arc | `CLK` |
| `x` | the input net of the output driver, checked to exist in the netlist | `a_1059_315#` |
| `csm_held` | the data-side net held during the F1 sweeps (see "The held data-side net") | `a_634_159#` |
| `csm_tau` | whether the model folds the clock path into tau (default `true`) | `true` |
| `csm_stages` | the clock buffer outputs between CLK and the stage that drives x, in signal order | `["a_27_47#", "a_193_47#"]` |

The two cells built today use these settings.

| cell | `csm` | x | held net | tau | clock stages |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | `tables` | `a_1059_315#` (gates of X0 and X4) | `a_634_159#`, the master's output at the slave gate | folded (inverters, transmission gate, latch and inverter lie between CLK and x) | clkn `a_27_47#`, clkp `a_193_47#` |
| sky130_fd_sc_hd__dlclkp_2 | `model` | `a_957_369#` (the NAND's output) | `a_643_307#`, the latch output M0 at the NAND | 0 (one stage, the NAND, lies between CLK and x) | none |

For each cell whose `csm` is not `none`, `make run` does the following, in this order.

1. It copies the cell's subcircuit as `<cell>_csm` with x and the held net added as its last ports
   (`build/netlists/<cell>.csm.spice`).
2. It runs the tables job, which holds the charge transient, F1 for each side state, F2, the
   zeros at the hold level and the nodeset operating points.
3. It runs a second job that adds F1 rows along the clock axis where the first table's rows jump.
4. It fits F1 and F2 of each output edge.
5. With `csm_stages`, it makes and fits the clock stages' tables.
6. With `csm_tau` and `csm_held`, it measures the delay shift of the held cell against the free
   cell on the training ramps.

With `csm = "model"` it goes on as follows.

7. It measures the capacitance matrix.
8. With `csm_tau`, it fits tau on the training ramps.
9. It writes `<cell>.csm.json` and the playback subcircuit `<cell>.csm.sp` under
   `build/out/<corner>/`.
10. It plays the subcircuit back against the transistor netlist on every case of `tests/cases/`.

Every ngspice run is a cached job (see "Jobs, the cache and ngspice" in
[Characterisation](characterisation.md)). The fits run in Python and are not cached. With `csm =
"tables"` a fit that fails is recorded with its cause and the build goes on. With `csm = "model"` a
fit that fails, or a model that misses the bound, leaves the model out (see "Playback in the build").
A failed ngspice run fails the build in both cases.

The table sizes, the DC and fit CPU, the residuals, the held-net shift and the playback figures
go to `build/out/<corner>/summary.json` and to the report's section "CLK-to-Q CSM: tables and fits".
`make csm` runs the CSM step alone for every cell that asks for it.

## The internal node x

x is the input of an inverting output stage, so its edge is always opposite to the output's. For
an output rise on a CLK rise, CLK goes from 0 to VDD, x from VDD to 0 and the output from 0 to VDD.

The build checks whether x feeds back into the cell, that is, whether x drives the gate of a
transistor whose drain and source touch no output pin. Such a cell has a latch on x (dfxtp_1's
slave), and at the clock level before the edge x must have three equilibria along Vx. A cell
without feedback on x (dlclkp_2) must have one.

## The DC current tables

Every table is the current that the cell drives into one forced node, positive where it charges
the node, read as the current of the node's forcing source. Every axis runs from -0.2 V to VDD + 0.2 V.

| table | current | index_1 (outer sweep) | index_2 (inner sweep) | step | points at 1.80 V |
|---|---|---|---|---|---|
| F1 | Ix into x, one table a side state | VCLK | Vx | 25 mV, with added rows | 89 x 89 before added rows |
| F2 | Iout into the output, one table for both edges | Vx | Vout | 25 mV | 89 x 89 |
| F0 of each clock stage | the current into the stage's net | the stage's input (CLK, else the stage before) | the stage's net | 50 mV | 45 x 45 |

Each table is one nested `dc` sweep, and the job checks that it wrote exactly the expected number
of rows. The sources of x and of the output sit behind 1 mΩ, so a node can sit a fraction of a
microvolt off its grid point. The measure refuses a node more than 1 µV off, and zeros are located
along the node voltages as written, not along the grid.

During F1 the side inputs sit at the edge's state, the held net at its level and the output is
forced at its level after the edge. The output is forced rather than free because the same instance
serves F2 and the charge runs. At DC nothing leads from the output back to x, because the output
meets only the drains of the output stage, whose gates are x. F2 is swept once, because only the
output stage reaches the output. dfxtp_1 needs two F1 sweeps (D = 1 serves the Q rise, D = 0 the Q
fall). dlclkp_2 needs one, because GATE = 1 serves both edges.

F1 runs at 25 mV because dfxtp_1's F1 holds two features that a coarse uniform step does not
resolve. One is the latch's metastable slope along Vx, the other a step along VCLK with the gain of
four stages. F2 runs at 25 mV as well, because at 50 mV the fitted zero contour of dlclkp_2's output
stage strayed 2.17 mV (input-referred) from the netlist's DC transfer between table points, against
the invariant's 1 mV (the design review, finding C14).

### The held data-side net

ngspice starts every row of a nested sweep afresh, from a new junction initialisation. dfxtp_1's
master latch holds its state at CLK high, and with x alone forced it holds whatever that fresh
solve happens to pick, so the rows of F1 at CLK high switch between two states from row to row.
Forcing x breaks the slave latch's loop, but not the master's.

The cell file therefore names in `csm_held` the net that feeds x's stage from the data side. The
CSM netlist brings it out as a port after x. During the F1 sweeps a source behind 1 mΩ holds the
net at the level it had at the end of the job's transient, which leaves each instance in the state
that its edge leads to (the transient ends with the edge repeated). In every other analysis the
source sits behind 10^15 Ω and the net is free. The level must lie within 10 % of VDD of a rail,
else the job fails. With the net held, no loop is left in F1.

The report gives the levels. In the CI run of 59886f7 (reports/tt_027C_1v80.md as committed in eafc50a), dfxtp_1's
held net sits at 1.800 V after the Q rise and 0.000 V after the Q fall, and dlclkp_2's at 1.800 V
after both edges.

### Nodesets

Every internal net, x and the held net also get a `.nodeset` from the end of the transient, which
ngspice applies while it starts each row. Without a held net these decide F1's state. They stay in
place during F1 even where a held net is named, because ngspice has no command that drops a
`.nodeset`, and a deck with `.if` keeps the kit's unused models, whose undefined parameters stop
the run. signoff/pending carries this as an open item. The job that adds rows (below) runs F1
without nodesets where a held net is named.

The analyses at the hold level start from the transient's state just before the edge instead.
dlclkp_2's latch holds GATE at CLK high, and a start from the state after its fall edge (CLK low)
let the fresh solve lose it.

### Added rows

Where two neighbouring rows of a first F1 differ anywhere by more than 5 % of the table's largest
current, the interval between them is halved, and its halves in turn, down to a step of 1 mV or less
(31 added rows in a 25 mV interval). Vx is swept at every added VCLK. The rows of one run cannot
depend on each other, so an interval that is split is split all the way down.

The added rows run as a second job, rendered from the first job's measures (its tables, and the held
net's levels or the nets' states as literal `.nodeset` lines), so both jobs stay cached. Each split
interval is one nested `dc` whose outer sweep runs over its added rows. Their zeros are found as for
the uniform rows, and the rows are merged into F1's VCLK axis.

In the CI run of 59886f7 (reports/tt_027C_1v80.md as committed in eafc50a), dfxtp_1's F1 gained 124 rows (Q rise) and
155 rows (Q fall), and dlclkp_2's none.

### Equilibria

The tables job finds the cell's DC equilibria. These become the zeros that the fit must hold exactly.

| equilibria | how they are found | what must hold |
|---|---|---|
| zeros of each F1 row | every sign change of Ix along Vx, by linear interpolation between table points, marked stable where dIx/dVx < 0 and metastable where dIx/dVx > 0 | (they are the DC transfer of x from CLK) |
| zeros of each F2 row | the same along Vout | |
| x at the hold level | at the CLK level before each edge, a forced sweep of x in 5 mV steps, then each zero refined at the transistor level by `op` with x forced (ngspice's `meas` gives the start, then a point 1 µV on and three secant steps) | three zeros for a latch, else one, with the table row and the fine sweep agreeing on the count and, within a step, on the place, and \|Ix\| at each refined zero within the DC solve floor |
| confirmation | `op` with x free and a `.nodeset` of x at each rail (every other net set from an `op` with x forced at that rail) | lands on a zero within 1 mV |
| Vds = 0 rail points of F2 | Iout at (Vx = 0, Vout = VDD) and (Vx = VDD, Vout = 0), where the conducting output device has no drain-source voltage and the other is off, and the zero of each of these two rows | |

The DC solve floor is abstol + reltol × |I|, with I the instance's supply current at the zero,
measured with the output free. That current is an upper bound of the current through x's driver,
whose convergence test the floor stands for. The output is left free in these analyses, so that the
supply current holds no output stage working against a forced output.

### The clock stages

With `csm_stages`, the build copies the cell as `<cell>_stages` with the stage nets as its last
ports (`build/netlists/<cell>.stages.spice`) and makes one table F0 for each stage. Stage k's table
is the current into its net with its input (CLK for the first stage, else the stage before) and the
net forced, with the rise edge's side state on the other inputs. The stages run in one job, one
nested `dc` each, and each table is fitted as F2 is, its zeros held. A stage whose table holds no
equilibrium, or whose fit fails, is recorded as failed with its cause.

The report shows the stage tables and their fits. No model uses them yet. dfxtp_1's F1 behind clkp
holds clkn on the cell's DC path, and how the table reads clkn is an open decision (the design
review, finding C11 in "Building the changed CSM fit and the first model").

## The charges

The capacitances of the simple model come from a transient in the tables job. For each output edge
one instance has CLK, x and the output each forced by an ideal source (x and the output behind
1 mΩ). The three sources ramp in turn while the other two are held, in these slots.

| slot | ramps | held | gives |
|---|---|---|---|
| prep | CLK from 0 to its level before the edge (only where CLK starts high) | x and out at their levels after the edge | |
| clk | CLK from before to after | x and out after | Cin (from CLK's source), Cm1 (from x's) |
| x reverse | x from after to before | CLK and out after | the reverse direction |
| x | x from before to after | CLK and out after | Cx (from x's source), Cm2 (from out's) |
| out reverse | out from after to before | CLK and x after | the reverse direction |
| out | out from before to after | CLK and x after | Cout (from out's source) |
| clk reverse | CLK from after to before | x and out after | the reverse direction |
| back | CLK from before to after | x and out after | not measured, it leaves the state after the edge |

The run starts with CLK low, which opens dfxtp_1's master and dlclkp_2's latch, so that the first
operating point has one solution. Each ramp takes 40 ps from 0 to 100 %, and each window opens
20 ps before its ramp and closes 600 ps after it. The transient's maximum step is 2 ps or the change
set's, whichever is smaller. A window whose last quarter of the settle time still carries more than
1 % of its charge plus 2 aC fails the job, because the node has not settled or the static current is
not the table's.

The two nodes that do not ramp are held at their levels after the edge, for this reason. Along
dfxtp_1's CLK ramp with x at 0 (Q rise) or VDD (Q fall) the slave already holds that level, so the
static current into x stays near zero. The
current that the clock path drives through its inner stages arrives late (this is what tau
carries) and could not be taken off with a table of static currents. Where a static current does
flow (dlclkp_2's NAND drives x straight from CLK, and the output stage conducts while x ramps), it
follows the ramp without delay and is taken off along the path.

For each window and node n the measure forms these charges.

| charge | meaning |
|---|---|
| Q_n | the charge that n's source delivers into the node, -∫i(V) dt, read from an integrator node |
| S_n | the static current the cell drives into the node along the same path, integrated over the run's samples, with F1(V(CLK), V(x)) for x, F2(V(x), V(out)) for the output and 0 for CLK, the tables interpolated bilinearly |
| Qc_n = Q_n + S_n | the charge that went into the node's capacitances, since i(V) = F - C dV/dt |

The model's capacitances are Cin (CLK to ground), Cm1 (CLK to x), Cx (x to ground), Cm2 (x to out)
and Cout (out to ground). With the ramped node's swing dV they follow from

```
clk ramp:  Qc_clk = (Cin + Cm1) dV      Qc_x   = -Cm1 dV    Qc_out = -Cco dV  (CLK to out, reported only)
x ramp:    Qc_x   = (Cx + Cm1 + Cm2) dV Qc_out = -Cm2 dV    Qc_clk = -Cm1 dV  (second estimate)
out ramp:  Qc_out = (Cout + Cm2) dV     Qc_x   = -Cm2 dV                      (second estimate)
```

Cin, Cx and Cout take Cm1 from the CLK ramp and Cm2 from the x ramp. The model uses the
capacitances of the ramps in the edge's own directions, and the reverse ramps are measured beside
them. Rise and fall are compared capacitance by capacitance and marked as different where they
differ by more than 10 % of their mean magnitude. Cm1 is kept where its magnitude reaches 0.1 fF
and is set to 0 below that, because the charge runs resolve no coupling so small. The model file's
provenance records which way each edge went. A negative capacitance fails the model.

## The capacitance matrix

With `csm = "model"` the build measures the full capacitance matrix of CLK, x and the output by
small-signal AC, and the playback uses it in place of the five capacitors. The output stage's
transcapacitances are not reciprocal (dQ_out/dVx differs from dQ_x/dVout), which a linear
capacitor between x and the output cannot carry.

Each entry is C_mn = dQ_m/dV_n = -Im(i(V_m)) / ω, with the AC source on node n and ω = 2π × 1 MHz.
The device models are charge-based and quasi-static, so the ratio is the capacitance at any
frequency, and 1 MHz keeps it far above the conductance's rounding. Every point gives all nine
entries. There are two grids for each output edge, both at 50 mV over the table span.

| grid | rows | columns | third node | gives |
|---|---|---|---|---|
| `cx` | VCLK | Vx | the output at its level after the edge | the input stage's terms |
| `xo` | Vx | Vout | CLK at its level after the edge | the output stage's terms |

The held net sits at the level the tables job found (so the matrix needs `csm_held`), and the side
pins sit at the edge's state. Each edge and grid is one cached job. In the CI run of 59886f7
(reports/tt_027C_1v80.md as committed in eafc50a), dlclkp_2's grids hold 2025 points each and the four jobs took 113 s of
CPU.

The playback draws C(V) dV/dt from each node, so the non-reciprocal terms reach x and the output
with their own values.

| node | terms it draws |
|---|---|
| CLK | C_cc and C_cx over (VCLK, Vx), C_co over (Vx, Vout) |
| x | C_xx over (VCLK, Vx), the change of C_xx over (Vx, Vout) from its value at the `cx` grid's output level, C_xc over (VCLK, Vx), C_xo over (Vx, Vout) |
| out | C_oo and C_ox over (Vx, Vout), C_oc over (VCLK, Vx) |

Each term is bilinear over every other point of its grid and the last one (23 × 23 of 45 × 45 at
1.80 V). Both voltages are clamped to the grid, because ngspice's `pwl()` goes on along its end
segments outside its points. Each dV/dt comes from a 1 fF sense capacitor driven by a unit E source,
so ngspice integrates it as it does the load, and the tables are written in fF to match.

## The fit

Each table I(vin, vout) is fitted by a smooth surface with vin the driving voltage (CLK for F1, x
for F2) and vout the driven node (x for F1, the output for F2). The surface is a tensor product of
quadratic splines, continuous in its first derivatives so that Newton sees a continuous Jacobian.

```
I(vin, vout) = sum_j N_j(g(vout)) * (c[0, j] + sum_i c[i, j] * S_i(g(vin)))
```

S_i is the integral of a quadratic B-spline, 0 below its knot and 1 two knot steps above, and
N_j = S_j - S_{j+1} is the quadratic B-spline itself. The surface is written with numbers, `v()`,
`+ - * /`, `abs` and `uramp` only, so ngspice and the project's own evaluator read it alike. A
surface quadratic in each axis is reproduced to rounding.

| part | setting |
|---|---|
| vin knots | one at every table point, so that every row's own zero can be a zero of the fit without bending its neighbours (an axis with added rows is reached through a C1 warp that maps its points to a uniform index) |
| vout knots | two table steps apart, with the rails on knots where that spacing allows (a rail inside a knot interval drags the sense's bounds past it) |
| the extra coefficient of each row | settled by the least third differences along vin half-way between points, with a weight of 10^-6 on the table normalised to 1 |
| clamp g(v) | the identity over the sweep, then a C1 shoulder 20 mV wide (narrower on an axis with added rows) to a constant, so the surface is constant in each input well beyond the sweep |
| restoring slope | a conductance of max\|I\| / (hi - lo) pulls vout back beyond its clamp |

The restoring slope avoids a Newton trap. ngspice's first iteration starts every auxiliary node at
0, so the driven node's row holds only gmin, and the first step can throw the node far outside the
sweep. On a surface that is flat there, nothing pulls it back and the operating point falls to gmin
stepping. With the slope the next step returns it.

### Zeros

The transistor-level equilibria are equalities, I(p) = 0, never weights. The build passes every
row zero of the table, and the fit adds the two Vds = 0 rail points of the table's sense (an
inverting stage holds its output at VDD with vin = 0 and at 0 with vin = VDD). The zeros are
substituted out through a sparse null space of the equality rows.

Two zeros on the same vin within 10 mV in vout are one equilibrium given twice (a rail point beside
the transistor's zero a few nanovolts away, or a grid row's interpolated zero beside its refined one).
The first one given is kept. Held twice, they would force the row's slope to nearly zero there and
take the stage's conductance out of the model at its own equilibrium.

A zero within 10 µV of a rail, on a row whose current at that rail is within the row's solve floor,
is moved onto the rail, because a zero microvolts inside a knot interval can force the row flat
over the whole interval. The fit is then solved a second time with the zeros as given, and the move
is kept only where it costs no residual.

### Sense, monotone rows and bands

The sense of a table is the sign of dI/dvin. A table whose steps against its sense sum to more than
a quarter of its forward steps has no sense and is refused.

The surface is held monotone in vin by construction. dI/dvin is a sum of non-negative B-spline
slopes times each row's quadratic spline in vout, and that spline keeps its sign on a knot interval
when its three Bézier ordinates do. These ordinates are the inequalities of the least-squares
problem, over every knot interval that meets the monotone span of vout. The span runs between the
rails, [0, VDD]. Beyond a rail the output device conducts backwards (with the output below 0 V the
nMOS's source is the output, and more gate drive pushes current into it), so a real table reverses
there, and a fit held monotone beyond the rails would miss it. signoff/pending records this
departure from the architecture, which asks for monotonicity over the whole sweep.

Where the table itself runs against its sense by more than the solve floor inside the span, a band
box is placed around each such step. Monotone rows whose support meets a box are lifted, and the
residual is reported inside and outside the band. The CSM file records the band boxes.

### Solving

The fit is a sparse quadratic programme solved by Clarabel.

| setting | value |
|---|---|
| threads | one, as every ngspice run (spreading the factorisation over the cores cost more CPU for little wall time) |
| feasibility and gap tolerances | 10^-8 |
| iteration limit | 200 |
| status required | `Solved` |
| CPU limit of one table (set-up and every solve) | 60 s |
| steps against the sense after the solve | at most the solve floor, judged on a grid four times finer than the knots, outside the supports of lifted rows |

The solve floor is abstol + reltol × |I|, with abstol 1 pA and reltol 10^-3, the tolerances of
ngspice's DC solve. A fit that misses any of these fails with its cause. Clarabel is an
interior-point solver, so the zeros and the optimum hold to its tolerance, not to rounding.
signoff/pending lists the tests that expect rounding as strict expected failures.

The report gives these figures of each fit.

| column | meaning |
|---|---|
| knots | knot intervals along vin × along vout |
| solver (iterations) | Clarabel's status and iteration count |
| fit CPU s | set-up and solves |
| worst residual A (share) | the largest \|fit - table\| at a table point, and its share of the table's largest current |
| outside / inside band A | the same outside and inside the band boxes |
| band boxes (rows lifted) | boxes placed, and monotone rows lifted by them |
| table reversals (worst A) | table steps against the sense above the solve floor, and the largest |
| zeros (held on rail) | zeros held, and how many were moved onto a rail |

In the CI run of 59886f7 (reports/tt_027C_1v80.md as committed in eafc50a), dlclkp_2's F1 fits (88 × 44 knots) took
2.7 s (rise) and 2.5 s (fall) and leave 3.13e-08 A (0.027 %). dfxtp_1's F1 fits stay within the CPU
limit (51.0 s rise, 16.2 s fall) but leave 76.7 % and 61.6 % of the largest current unexplained.
The worst points sit just above the slave's metastable zero, where the table climbs steeply and
the uniform knots along Vx cannot follow. dfxtp_1's model waits on this and on its clock stages
(the design review, finding C11).

### The closed form

Each surface is written as a chain of B-sources, each node defined before it is read.

| nodes | holds |
|---|---|
| two for each input | the clamp's two shoulders, of vin and of vout |
| one for a warped input | the warp of an axis with added rows |
| one for each smoothstep | S_i(vin) and S_j(vout) |
| one for each vout column | P_j = c[0, j] + sum_i c[i, j] S_i, in 10^6 V/A |
| the current | sum_j (S_j - S_{j+1})(vout) × P_j / 10^6, less the restoring term, from the ground port into the driven node |

ngspice differentiates every B-source's text symbolically and reloads each one at every Newton
iteration, so one expression of the whole sum costs several times more per iteration than the
chain. An auxiliary node must be right for any value of its inputs, because a Newton step moves
them linearly. The columns are scaled so that ngspice's vntol of 1 µV stands for 1 pA, its abstol.
Zero coefficients are left out. `uramp` is used rather than `abs` because y × uramp(y) writes the
square of the positive part with y twice, where `abs` needs it three times.

## tau and the training ramps

The model is fitted on nothing but straight CLK ramps at the training transitions. The tables and
the capacitances come from forced DC sweeps, charge runs and AC, so tau is the only quantity fitted
on waveforms.

| training setting | value |
|---|---|
| Liberty transitions (slew thresholds × derate) | 40 ps and 250 ps, neither on the NLDM slew axis nor near a test case |
| load | 5 fF |
| edges | both output edges |

The playback's CLK-to-Q delay is its delay at tau = 0 plus tau, because tau is a matched delay line
in front of F1. For each output edge, tau is therefore the mean over the training ramps of the
transistor delay less the playback delay at tau = 0. The spread of that difference over the ramps
(largest less smallest) must stay within max(5 % of the shortest transistor delay, 2 ps), else one
transport delay does not fit and the model fails. A negative mean is not a transport delay, and the
model fails with the playback's excess delay named. A cell with `csm_tau = false` keeps tau = 0.

The bench refuses any case whose rendered waveform has the hash of a training ramp. The model file's
provenance holds those hashes, and the bench computes them again at its own supply. The test cases'
ramps are chosen more than 10 % away from the training transitions, which `tests/test_waveforms.py`
holds.

### The held net against the free cell

Where a cell folds its clock path into tau and holds a data-side net, the build also checks that
one tau can absorb what holding the net does to the delay. It wraps the CSM netlist in a subcircuit
with the kit's ports whose held net is driven from the data pin through 1 mΩ
(`build/netlists/<cell>.held.spice`). The held net settles to the data pin's level in the arc, so a
source that follows the data pin is the master as the F1 tables see it, with no kick from the clock
edge. CLK-to-Q transients of this held cell and of the free cell run on the training ramps into
5 fF and 50 fF.

The held cell is faster by a shift. The shift's spread must meet tau's bound, taken over the free
cell's delays. In the CI run of 59886f7 (reports/tt_027C_1v80.md as committed in eafc50a), dfxtp_1's shift is 40.95 ps
(Q rise) and 14.60 ps (Q fall), with spreads of 1.33 ps and 0.41 ps against bounds of 15.96 ps and
16.06 ps.

No model has fitted a tau yet, because dlclkp_2 keeps tau = 0 and dfxtp_1's model is not built.

## The model file

`<cell>.csm.json` holds everything the playback needs. The loader refuses a key it does not know and
names the keys it accepts.

| key | value |
|---|---|
| `kind`, `version` | `escarp.csm`, 1 |
| `cell`, `ports` | the cell and its ports in the kit's order |
| `clock`, `output`, `ground` | the ports that play those parts |
| `vdd` | the supply (V) |
| `edges` | `rise` and/or `fall`, each with `tau_s`, `caps_f` (cin, cm1, cx, cm2, cout in F), the fits `f1` and `f2`, and `cmatrix` where measured |
| `provenance` | corner, change set, ngspice version, the tables jobs, the Cm1 judgement, the training transitions and hashes, and the tau fit |

Each fit holds its axes, sense, coefficients, zeros, monotone span, band boxes, restoring slope and
its report. The loader refuses a fit whose coefficients step against its sense by more than the
solve floor.

## The playback subcircuit

`<cell>.csm.sp` holds one subcircuit for each modelled output edge, named `<cell>__csm_<edge>`. It is
self-contained (no `.include`, no side file), and its ports are the cell's, in the cell's order.

| element | between | what |
|---|---|---|
| `Edly`, `Rdly_s`, `Tdly`, `Rdly_l` | CLK to `dly_o` | CLK delayed by tau (left out where tau = 0, and F1 then reads CLK) |
| B-sources `f1_*` | ground port to x | Ix = F1(V(CLK, t - tau), V(x)) into x |
| B-sources `f2_*` | ground port to out | Iout = F2(V(x), V(out)) into out |
| `Ccin`, `Ccx`, `Ccout` | CLK, x, out to ground | grounded capacitances, in a model without a capacitance matrix |
| `Ccm1`, `Ccm2` | CLK to x, x to out | Miller capacitances, in a model without a capacitance matrix |
| `Ecs_<node>`, `Vcs_<node>`, `Ccs_<node>` | node to ground | the dV/dt senses of CLK, x and out, i(Vcs_<node>) = 1 fF × dV/dt |
| `Bcm_<node>` | node to ground | the sum over k of C_nk(V) dV_k/dt, the capacitance matrix |
| `Rside_<port>` | port to ground | every other port (dlclkp_2: GATE, VNB, VPB, VPWR) through 1 TΩ, with no model current |
| `Rgmin_x`, `Rgmin_out` | x, out to ground | 10^-12 S |

Every node voltage and source is referred to the ground port, never to node 0. The comment lines
at the top give the supply, tau, the five capacitances, the terms and residuals of F1 and F2, and the
side ports.

The delay is a matched lossless line. An E source senses V(CLK) with gain 2, so it loads CLK not at
all, and drives the line through Z0 = 1 kΩ. The far end is closed in Z0, so neither end reflects and
the far end is V(CLK) delayed by exactly tau at any frequency. The loop closes on the ground port
inside the subcircuit, so none of its current leaves through that port.

The side ports are tied through 1 TΩ rather than left open, because an outer net that meets only
such a port would otherwise have no element and no DC path. Each draws 1.95 pA from its net at
1.95 V.

x and the output get 10^-12 S to ground, ngspice's own default gmin. At ngspice's first Newton
iteration every auxiliary node of the closed form is 0, so each product in it has zero derivatives
and the rows of x and the output are empty ("singular matrix: check node x", then gmin stepping).
The conductance gives each row its diagonal, 1.8 pA at 1.8 V.

After you change the playback writer, `make playback` writes every `.csm.sp` under `build/out/`
again from its `.csm.json` (`escarp playback <cell>.csm.json` does one).

## The playback bench

The bench plays the subcircuit back against the transistor netlist on unseen waveforms. The cases
are the recipes `tests/cases/wave_*.toml`, rendered for the corner under `tests/cases/<corner>/`
(see "Unseen waveforms" in [Characterisation](characterisation.md)). The bench renders them itself
where a rendered file is missing. Each case drives the arc's related pin, for each output edge whose
related edge the case has, into the case's own load.

| side | how it runs |
|---|---|
| transistors | one ngspice run holds every instance, as one cached job whose deck names nothing of the model. Each instance first reaches the output's level before the edge by an earlier capture, as the NLDM decks do. The change set's maximum step applies. |
| playback | one run an instance, each a cached job whose deck includes the subcircuit by path, so a changed model is a new job. Each instance starts at its levels before the edge by `.nodeset` of x and the output, and its case begins 100 ps after time 0. No device models are loaded. |

The playback runs cap ngspice's step at 5 ps. The model's waveform is smooth, and at the change
set's 10 ps the samples across a fast output edge are too sparse for crossing times read by linear
interpolation between them. The transistor side steps finely anyway and keeps the change set's
maximum step.

A playback run also stops (`stop after`) after 20 time points for each maximum step of its window,
far more than a healthy case needs. A broken model can step femtoseconds at a time and would run for
hours (the design review, finding C12). A run that stops counts as a missed edge, and so does an
output that makes no edge in the window. The error of a missed edge is the rest of the window after
the input's crossing (read off the stimulus, which a stopped run may not reach), so a broken model
fails with a figure instead of stalling the bench.

Delay (input threshold to output threshold) and transition are measured by the shipped header's
thresholds, taking the last crossing of a non-monotonic edge. Each error is taken as a share of
max(5 %, 2 ps) of the transistor figure, the specification's arc bound from the locked limits file
`signoff/escarp.limits.toml`. A share of 1 lies on the bound. A fast case is one whose input crosses
the header's slew thresholds in under 50 ps.

### Running the bench

```
.venv/bin/python -m escarp.csm.bench --cell sky130_fd_sc_hd__dlclkp_2
```

| option | default | meaning |
|---|---|---|
| `--cell` | (required) | the cell, whose model must be under `build/out/<corner>/` |
| `--root` | `.` | the project root |
| `--build` | `build` | the build folder |
| `--change` | `changes/reference.toml` | the change set |
| `--rows` | none | a JSON file that receives every case's figures |

Run alone, the bench plays the fast cases first, then the rest by window length, in batches of as
many cases as there are cores. It stops after the first batch that holds a case past the bound. It
prints these figures as `name = number`.

| figure | meaning |
|---|---|
| `csm_playback` | the worst share over every case run, delay and transition |
| `csm_fast_edges` | the same over the fast cases |
| `csm_worst_ps`, `csm_worst_pct` | the worst case's error |
| `csm_cpu_transistor_s`, `csm_cpu_playback_s` | the CPU of both sides |

Two comment lines follow. One names the worst case with its transistor and playback figures, and
the last says how many cases ran, and whether the run stopped after a batch past the bound. The
bench exits non-zero when a simulation or a measurement fails, and it refuses a case that is a
training waveform.

Under signoff the bench reads the corner from `SIGNOFF_CORNER`, `SIGNOFF_PROCESS`, `SIGNOFF_VDD` and
`SIGNOFF_TEMP` (all four or none), the device models from `SIGNOFF_HEADER` and the transistor
netlist from `SIGNOFF_NETLIST`.

### Playback in the build

Within `make run` the bench runs every case in one pool and does not stop early. A model whose delay
or transition misses max(5 %, 2 ps) on any case is left out. The build prints `left out:` with the
worst case and its error, and deletes both `<cell>.csm.json` and `<cell>.csm.sp`. The report's
section "Left out" names it too.

In the CI run of 59886f7 (reports/tt_027C_1v80.md as committed in eafc50a), dlclkp_2's model was written. Its worst
share was 0.44 (wave_ramp_110ps_fall_light, fall transition, +0.88 ps or +3.2 %), and the bench took
122 s of transistor CPU and 651 s of playback CPU.

### Signoff

`signoff/escarp.toml` runs the bench as `[[bench]] csm_dlclkp_2` (40 minutes allowed) and holds it
to two rows of the specification.

| spec row | figure | limit |
|---|---|---|
| `csm_playback` | `csm_dlclkp_2.csm_playback` | 1 (share of the bound, every case) |
| `csm_fast_edges` | `csm_dlclkp_2.csm_fast_edges` | 1 (the cases faster than 50 ps between the slew thresholds) |

Three faults of the playback writer check that the bench catches a broken model. Each patches the
writer, rebuilds with `make playback` and must fail its row.

| fault | fails |
|---|---|
| `csm_cm_dropped` | `csm_fast_edges` |
| `csm_axes_transposed` | `csm_playback` |
| `csm_current_sign_flipped` | `csm_playback` |

## The invariants

Four invariants of a fitted surface are judged on its closed form as written. A small evaluator
reads the B-source text back (numbers, `v(node[,node])`, `+ - * /`, `abs`, `uramp` and parentheses)
and refuses anything else. The playback tests hold ngspice's own value at chosen points to it.

| check | figure | limit |
|---|---|---|
| monotonic | the worst step of I against the sense along vin, as a share of the solve floor abstol + reltol × max(\|I_a\|, \|I_b\|) of its pair | 1 |
| zero contour | the worst input-referred offset from a DC transfer point (vin, vout) to the nearest zero of I along vin at that vout | 1 mV |
| equilibrium | the worst \|I\| at an equilibrium, as a share of abstol + reltol × \|I\| | 1 |
| latch equilibria | the zeros of a table row holding three or more (a latch that holds x) that the surface lacks | 0 |

A zero of I along vin is a sign change (refined by bisection on the text) or a grid point where
\|I\| is within abstol + reltol × \|I\| of 0, a current that the DC solve cannot tell from zero.

For a written model, `escarp.csm.transfer` judges each edge's F1 and F2 as they stand in the
`.csm.sp`, between the rails in both axes, on a grid four times finer than the tables. The
monotonic check leaves out the bands that the CSM file records. The equilibria are the
transistor-level zeros that the fit holds. The zero contour is taken against a fresh DC transfer of
the netlist, one `dc` sweep a table and edge at 5 mV: F1 with CLK swept and x free, F2 with x swept
and the output free, the held net at its level and the side inputs at the edge's state. Only the
transfer points where |dVout/dVin| is 1 or more count, because an input-referred offset means
nothing where the output hardly moves with the input. The latch check runs only where a row of the
table holds three zeros, and dlclkp_2 has none.

The build runs these checks after the playback bench and leaves out a model that misses one, and
signoff runs the same command as `[[bench]] csm_invariants_dlclkp_2` on its own netlist and header,
with the spec rows `csm_monotone`, `csm_zero_contour` and `csm_equilibrium`. You can run it yourself:

```
.venv/bin/python -m escarp.csm.transfer --cell sky130_fd_sc_hd__dlclkp_2
```

`python -m escarp.csm.invariants <cell>.csm.json` judges the text alone, with the zero contour taken
against the fit's own zeros.

## Cross-checks of the output stage

The build also reports two figures of the written output stage, which gate nothing. Both follow
*Lecture 2: Transient response of the CMOS inverter, P/N ratio optimisation and driver chains for
large loads*, §1.3.

| figure | how it is taken |
|---|---|
| R_eq | the mean of \|Vout - target\| / \|I\| of F2 over the output's half swing, with x at full drive (x low for a rising output, high for a falling one) |
| 0.75 VDD / I_DSAT | I_DSAT is \|I\| of F2 at the start of the half swing, with x at full drive |
| 0.69 R_eq C_L | the hand delay at the heaviest load of the bench's cases |
| played-back t_p | the 50 %-to-50 % delay of the written subcircuit, x stepped in 1 ps through an exposed port, into the same load |

The played-back t_p includes the output stage's Miller kick and its nonlinear current, so it is
expected to differ from the hand delay by some percent. `escarp.csm.crosscheck` takes these figures,
and the report gives them with the playback's CPU time against the transistors' over every case.

## Limits

| part | state |
|---|---|
| dlclkp_2's model | built, written and held by signoff |
| dfxtp_1's tables, fits, stage tables and held shift | built and reported, no model |
| dfxtp_1's model with its clock stages, a fitted tau, its bench, spec rows and faults | not built (design review, finding C11) |
| the invariant checks on a written model | built: run by the build and by signoff |
| the speed ratio of playback to transistors, R_eq and t_p | given in the report |
| the Miller check of forced complementary ramps, the second simulation of tau | not built |

signoff/pending lists each of these with its measured figures where there are any.
