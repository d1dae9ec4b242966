# acvex Characteriser Datasheet

acvex writes NLDM Liberty libraries for sky130_fd_sc_hd cells from its own
ngspice runs, and the operand traces of Section 9. One job characterises one
combinational cell at one temperature across that temperature's supply
corners, or one register at one corner. The job reads the cell's template,
derives its timing arcs from the Liberty function or its ff group, measures
each arc's tables and each input's capacitance, and writes one Liberty cell
group per corner. make merges the groups of a library set into one library per corner,
and `signoff` re-simulates the result.

The figures in Section 8 come from the run `make datapath` on 6 of the 8
cores of this machine, of 2026-12-20, on the sources of commit 177536e with
the ten cells of the datapath set (the "datasheet run"), and from `signoff run
signoff/datapath.toml`, `make offgrid`, `make map` and the flow checks on its
output the same day.

## 1. Simulation

Every run uses the sky130A device models from libs.tech/combined, in the
section that the corner's process names (tt, ss, ff, sf or fs), and a
copy of the cell's subckt cut from the kit's SPICE netlist by make
(build/netlist/CELL.spice). The same file is given to `signoff` through the
`netlist` key, so both simulate the same circuit. The netlists carry no
parasitics.

A job runs two libngspice instances, one after the other, each in its own
process with one thread (`set num_threads=1`). The first loads the inverter
chain deck (decks/chain.sp) and measures the stage delay of inv_1 at nominal
and at every corner of the job. The second loads the cell deck
(decks/cell.sp), or for a register the register deck (decks/register.sp),
once and runs every cell transient of the job. A combinational job covers
one temperature, and a register job one corner, so that the register's
searches at the two CI corners run side by side. `acvex char --chain-only`
runs the first instance alone and records k per corner. The supply is
changed with `alter` and the temperature with `option temp`. Each transient
saves only the vectors that it measures, and its plot is destroyed once they
are copied.

Any ngspice line that reports an error, a failed analysis, non-convergence or
a time step too small fails the point, and so does a transient that stops
before its stop time, unless its own stop condition ended it. A transient whose stop time over its step bound
exceeds 2,000,000 is refused before it starts, which holds its vectors near
250 MB. A failed point is retried at most twice, with `reltol`
divided by 10 and the maximum step halved on each retry. A point that still
fails fails its cell at that corner. The cell is then left out of that
corner's library, a .fail record holds the failing point, and the merge stops
unless signoff/pending lists the cell as left out.

The simulator settings are given in the table below.

| Setting            | Value                                                    |
|--------------------|----------------------------------------------------------|
| Integration        | gear, `reltol=1e-4`; the register deck trapezoidal (Section 5) |
| Maximum step       | 1/20 of the smaller of the output slew and the delay, the delay floored at half the chain stage delay |
| Settling           | output within 1 % of its starting rail in the operating point and of the other rail at the end |
| Stop condition     | a combinational edge ends once the input ramp is over and the output lies within 0.5 % of its new rail |
| Window doublings   | at most 6                                                |
| Retries            | at most 2                                                |

The step is bound by the output edge and the delay, not by the input ramp.
A pulse source's corners are breakpoints, so ngspice lands on both ends of
the ramp and the input crossing is exact on the straight ramp. The delay
counts by its magnitude and is floored at half the chain stage delay,
because a delay near zero, where a slow ramp's crossing meets the output's,
would otherwise shrink the step without limit while the crossings depend on
the output edge alone. The floor never raises the step over a twentieth of
the output slew. Both figures scale with k, so a transient holds about the
same number of time points at every supply.

The input ramp and the switching that it starts inside the cell are held by
breakpoints instead. Six guard sources of the cell deck, whose nodes drive
nothing, put 19 breakpoints evenly inside the input ramp and 100 more evenly
over half a chain stage delay after its end. Without them the step that the
output allows left both under-resolved at 0.9 V: the delay of inv_1 at 5 ps
and 0.5 fF came out 0.42 ps (0.9 %) short, and that of xor2_1 B to X when
!A 69 ps (4 %) short, because its inner node falls in about 115 ps while X
rises over 2 ns. With 50 breakpoints after the ramp, which lay 118 ps apart
at tt_025C_0v70, the delay of xor2_1 B to X when !A at 5 ps and 0.5 fF
moved by 0.83 % (25.45 ns to 25.24 ns) when the step was halved; with 100 it
moved by 0.23 % (25.25 ns to 25.19 ns), in single-corner runs of that cell
with `--step-check` on 2026-12-20. The pin charge transient takes 9 and 50
breakpoints at each of its two ramps.

A combinational edge runs only until its output has settled. Before each
transient the job sets ngspice's `stop when time > T when v(OUT) < L` (or
`> L` for a rising output), with T the end of the input ramp and L half the
settle share from the new rail, and deletes it once the run is over. The
window, from the neighbour below or else the input ramp and 20 stage
delays, is then only the limit at which the output counts as unsettled and
the window doubles. The time points before the stop are those of a whole
run, so the tables move only where the slew's interpolation meets the stop
(Section 8.7 gives the change and the cost). A register trial has no stop
condition, because its pass rule asks that Q stays at its value to the end
of the run.

The expected delay and output slew are taken from the nearest point already
measured in the same table, at the same slew and the next lower load, or else
at the same load and the next lower slew. Before any point is measured, the
corner's chain stage delay stands in for both. A point whose own edges bound
the step more than 5 % below the step it ran with is run again with their
bound, at most twice, and fails if the bound still moves.

`acvex char --step-check` runs the first and the last slew row of every
final grid again at half the step that each point took, with twice the
guard's breakpoints. The report Time Step and Slew Grid at Falling Supply
gives its results for inv_1 and xor2_1 down to 0.6 V. A delay or slew that
moves by more than 0.5 % and more than 0.1 ps fails the job, and the largest
move of each arc is recorded in its summary.

## 2. Thresholds and stimulus

The thresholds, slew derate and units are read from the header of the kit
Liberty tt_025C_1v80 by `acvex libhead` and are written unchanged into every
library. On this kit they are as follows.

| Item                 | Value            |
|----------------------|------------------|
| Delay thresholds     | 50 % rise and fall, input and output |
| Slew thresholds      | 20 % and 80 %    |
| Slew derate          | 1.0              |
| Units                | ns, pF, V, mA, kohm, nW |

Inputs are ideal linear ramps whose 0 % to 100 % time is the index slew times
the derate divided by the slew threshold span (0.6). The output is loaded by
an ideal capacitor. Each input edge of a table point has a transient of its
own, which starts from the DC operating point of the input state before the
edge, because a Liberty table describes a cell that starts settled. In a
transient that held both edges, xor2_1's second edge (B to X when A,
cell_rise) came out 76.34 ps against 79.04 ps from the operating point,
because the node between its stacked PMOS devices keeps the charge that the
first edge left. Delays run from the input's crossing of its threshold to the
output's, and slews between the slew thresholds divided by the derate. Every
crossing is found in C++ by linear interpolation between the simulator's
time points. A point fails when a crossing is missing, a slew is not a
positive number or a delay is not finite.

Pin charge is still measured with both ramps in one transient, each followed
by 40 chain stage delays to settle, with a step bound of a twentieth of the
chain stage delay. The charge flows while the input ramps, whose corners are
breakpoints.

## 3. Corners and index grids

A corner is named in the kit's style, process, temperature and supply
(tt_025C_1v80, tt_n40C_1v20). All corners of one job share the process and
the temperature, because a job loads the models once. The corner names that
`acvex` accepts are limited as the table below gives.

| Item        | Range            | Reason                                                  |
|-------------|------------------|---------------------------------------------------------|
| Process     | tt, ss, ff, sf, fs | the corner sections of the combined sky130 models     |
| Temperature | -40 C to 125 C   | the temperatures of the Vdd ladders; outside them a curve is extrapolated, never simulated |
| Supply      | 0.30 V to 2.20 V | one ladder step under the lowest expected Vmin (near 0.4 V at 125 C), and up to the highest supply of the temperature crossover runs |

The corner factor k is the inv_1 chain's stage delay at the corner divided by
its stage delay at nominal (1.80 V, 25 C) in the same process, both measured
by each job. The stage delay is the mean of both edges over four stages of a
seven-stage chain driven by a 50 ps ramp. The chain's first window is 1 ns
times an estimate of k and is doubled at most six times. The estimate comes
from `--k-estimates FILE` (lines of `corner,k` under that header, the
previous ladder step's k for example), or else from the corner before it in
the job, starting at 1 after nominal. A file that lacks a corner of the job,
or a garbled line, stops the job before any run.

Each timing table starts on the grids below. The slew index holds 5 ps,
50 ps (the datapath's operand and clock slew) and 1.5 ns times k as points,
and cuts each span between them into the fewest equal ratios of at most
2.26, the neighbour ratio of eight geometric points from 5 ps to 1.5 ns. The
span from 5 ps to 50 ps always takes three ratios of 2.154.

| Axis                          | Points | Range                    | Spacing   |
|-------------------------------|--------|--------------------------|-----------|
| input_net_transition          | 9 at k = 1, 13 at k = 26, 16 at k = 449, 18 at k = 2000 | 5 ps to 1.5 ns times k | geometric through 50 ps, ratio at most 2.26 |
| total_output_net_capacitance  | 8      | 0.5 fF to 80 fF          | geometric |

Each table is then compared with direct simulation at the points in the
table below, 183 on a grid of 9 by 8, and judged cell by cell. A cell misses
when the bilinear value anywhere in it differs from ngspice, as its error
surface gives, by more than 5 % and more than 2 ps, or when a value is not a
finite number. The intervals that its misses name are split at their
centres, the new points are measured and the checks repeat. A table that
would need more than 8 points added to an axis fails its cell at that
corner. The four tables of one arc share one grid, because the two edge
transients of a point give all four.

| Point  | Slew                          | Load                          |
|--------|-------------------------------|-------------------------------|
| column | centre of every slew interval | every load index              |
| row    | every slew index              | centre of every load interval |
| cell   | centre of every slew interval | centre of every load interval |

A cell's error surface is zero at its nodes and passes through the errors
(bilinear less direct) at its centre and at the midpoints of its four
edges. With u and v the fractions of the cell's slew and load intervals, it
is the sum of the terms below, where the twist makes the centre exact.

| Term  | Value                                                               |
|-------|---------------------------------------------------------------------|
| slew  | ((1 - v) lower column + v upper column) 4u(1 - u)                   |
| load  | ((1 - u) lower row + u upper row) 4v(1 - v)                         |
| twist | (centre - mean of the columns - mean of the rows) 16u(1 - u)v(1 - v) |

The share of the bound is taken at every step of 1/20 in u and v, with the
direct value there taken as the table's lookup less the surface. Where the
largest share exceeds 1, the slew interval is split when the slew term is
the larger there, and the load interval when the load and twist terms
together are, both on a tie or on a value that is not finite. A cell is not
judged at its centre alone, because the bound is 5 % of the delay, which
can fall several times across one cell while the error does not. In
a21oi_1's cell_fall from B1 when A1&!A2 at tt_025C_1v80, on a grid without
its load point at 3.267 fF, the delay falls from 88.2 ps to 14.8 ps across
the cell between 1129.9 ps and 1500 ps and 2.132 fF and 4.401 fF, and the
share of the bound peaks near 0.8 of the slew interval and 0.35 of the
load interval. The delay can also fall with slew on any load column and
bend between two columns that pass, so every edge midpoint is run.

Each input pin carries `max_transition` at the last slew index and each
output `max_capacitance` at the last load index.

### 3.1 Vmin probe

`acvex probe` decides how far each temperature's ladder reaches. One job a
register and temperature (`make probe`, 18 jobs) measures k at every step
of the ladder with the inverter chain, walking down from nominal so that
each step's first chain window comes from the k of the step above it. It
then clocks the register at nominal (1.80 V, 25 C) to find its
clock-to-output delay, and walks the ladder from 1.80 V down in 0.10 V
steps to 0.30 V, the least supply that a corner name may hold, until a step
fails. `acvex vmin` joins the rows into build/probe/vmin.csv and writes each
ladder down to its Vmin into build/corners.mk. The register list, with the
pins of each register and the inputs held at a rail, is cells/registers.csv.
The Liberty of these registers is not needed.

| Item              | Value                                                        |
|-------------------|--------------------------------------------------------------|
| Period            | 2,000 nominal clock-to-output delays times k, doubled after a failing run at most four times |
| Clock             | high for a quarter period after each of three edges          |
| Data              | moves half a period ahead of each edge: edge 1 stores 1, edge 2 captures 0 from it, edge 3 captures 1 from the stored 0, and D falls again half a period after edge 3 |
| Ramps             | 50 ps (0 % to 100 %) times k, clock and data                  |
| Load              | 5 fF on the output                                           |
| Pass              | after each edge the output enters the band of 10 % of the supply around its value and stays in it at every time point to the next edge (to the clock's fall for the clock gate dlclkp_1, whose output follows the clock) |
| Time step         | at most a 500th of the period                                |
| Not decided       | a run that does not converge, ends early, gives a garbled vector or holds no time point inside a clock ramp fails its step at once; a step whose k the chain did not measure fails |

The ramps grow with k because ngspice merges breakpoints closer than a
fraction of the step bound: with 50 ps ramps and a 145 us step bound (dfrtp_2
at tt_n40C_0v60), the run stepped over the clock ramp and Q fell within that
one step, 13 us before it fell in a run of the same deck with the ramp
resolved. A run that holds no time point inside a clock ramp is therefore
undecided. Because the third edge follows the second, each measured capture
starts from a stored opposite value that the edge before it wrote and the
pass rule checked, whatever the operating point held (design review R13).

`make probe` on 2026-12-21, on the sources of the commit that brought the
probe (6 jobs at a time on 8 cores), gave the ladders below. Every register
passed every step it ran at its first period, without a doubling. The whole
run took 294 transients (74 s in transients) besides the chains.

| Temperature | Vmin    | First failing step | Why it failed                                   | k at Vmin  | Corners |
|-------------|---------|--------------------|-------------------------------------------------|------------|---------|
| -40 C       | 0.50 V  | 0.40 V             | the chain did not settle within six doublings of its window (228 ms), so k and the step are not decided | 3.56e6 | 14 |
| 25 C        | 0.30 V  | none               | every register captured at every step           | 2.58e6     | 16 |
| 125 C       | 0.30 V  | none               | every register captured at every step           | 1.01e4     | 16 |

The nominal clock-to-output delays were 211.8 ps (dfxtp_1), 250.0 ps
(dfrtp_2), 211.7 ps (sdfxtp_1), 269.7 ps (edfxtp_1), 227.5 ps (dlxtp_1, GATE to
Q with D set half a period before) and 105.9 ps (dlclkp_1, CLK to
GCLK). dfxtp_1's 211.8 ps lies 0.1 % from its characterised CLK-to-Q table
at the same clock transition (30 ps) and load, 211.6 ps
(ProbeFlow.NominalClockToOutputAgainstLibrary). The ladders end lower than
the plan's expectation (near 0.7 V at -40 C, 0.5 V at 25 C and 0.4 V at
125 C): with the period scaled by k, every register still captures at 0.30 V
at 25 C and 125 C, where a 25 C period is 1.1 s to 1.4 s. The -40 C ladder
ends where k can no longer be measured, not where a register was seen to
fail, which stands in signoff/pending. CI runs the probe for dfxtp_1 at
tt_025C_0v60 alone (`make probe-ci`, within `make test`), where the ladder
run passed it. The datapath set on the 25 C ladder is reported in Datapath
Set on the 25 C Ladder (doc/results): it is written at the 15 steps down to
tt_025C_0v40, and at the 25 C Vmin, tt_025C_0v30, most cells' outputs do
not start at their rails, so no library is written there.

### 3.2 Delay points

`make offgrid` runs each point of tests/cases/delay_points.txt against the
written library of its corner, one target per combinational cell and corner
among the corners built. A point names the cell, the corner, the output, the
related pin, the `when` condition and the table, with the input transition
and the load. It is run in the characteriser's deck under the stimulus of
Section 2, once with the step that a grid point would take and again at
half that step with twice the guard points. The finer run is the direct
value. Its table value is the bilinear interpolation of the written table,
and a point outside the table's grid fails. The bound is that of the
interval check, 5 % or 2 ps, whichever is larger. A miss, a failed run or a
missing arc, table or template fails the check and `make check`. The points
are the centres of grid cells that missed on the libraries of commit
9157a79, before the interval check placed a point at every cell centre,
and two points of one a21oi_1 cell that missed on those of commit 3072379,
whose check judged each cell at its centre alone.

## 4. Cells and arcs

A cell template in cells/ is a Liberty cell group that holds only the pg_pin
groups with their pg_type, the pins with their direction, and each output's
function. For every input and every assignment of the other inputs under
which the function depends on that input, one timing group is written with
that assignment as `when` and `sdf_cond` and the timing_sense that the
function gives there. The arcs of this release are listed in the table below.

A register template also holds one ff group, and its clock input is marked
`clock : "true"`. The output functions may then name the ff state variables
(Q of dfxtp_1 has function `IQ`), next_state may name inputs and the ff
state (edfxtp_1 keeps its state while DE is low), an optional clear names
inputs other than the clock and the data (`!RESET_B` of dfrtp_2), and
clocked_on must name an input marked as a clock. Every input must be named
by clocked_on, next_state or clear, so a clear pin that the ff group does
not name fails the template.

The templates of dfrtp_2, sdfxtp_1 and edfxtp_1 are written, and their
setup and hold conditions are derived from next_state like the
combinational arcs, with every side variable that the dependence does not
need dropped: sdfxtp_1 gives D when `!SCE`, SCD when `SCE`, and SCE when
`!D&SCD` and `D&!SCD`; edfxtp_1 gives D when `DE`, and DE when `!D&IQ` and
`D&!IQ`. Their arcs are not characterised yet, and a job refuses any
register other than a D flip-flop with one clock and one data pin; they
stand in signoff/pending. sdfxtp_1's test_cell group is not in its template
yet.

| Cell     | Output function      | Timing groups (related pin, when, sense)                      |
|----------|----------------------|---------------------------------------------------------------|
| inv_1    | `(!A)`               | A, none, negative_unate                                       |
| buf_1    | `(A)`                | A, none, positive_unate                                       |
| nand2_1  | `(!(A&B))`           | A, B, negative_unate; B, A, negative_unate                    |
| nor2_1   | `(!A&!B)`            | A, !B, negative_unate; B, !A, negative_unate                  |
| xor2_1   | `(A&!B) \| (!A&B)`   | A, !B, positive; A, B, negative; B, !A, positive; B, A, negative |
| xnor2_1  | `(!A&!B) \| (A&B)`   | A, !B, negative; A, B, positive; B, !A, negative; B, A, positive |
| maj3_1   | X: `(A&B) \| (A&C) \| (B&C)` | A, !B&C and B&!C; B, !A&C and A&!C; C, !A&B and A&!B; all positive_unate |
| a21oi_1  | `(!A1&!B1) \| (!A2&!B1)` | A1, A2&!B1; A2, A1&!B1; B1, !A1&!A2, !A1&A2 and A1&!A2; all negative_unate |
| o21ai_0  | `(!A1&!A2) \| (!B1)` | A1, !A2&B1; A2, !A1&B1; B1, !A1&A2, A1&!A2 and A1&A2; all negative_unate |
| dfxtp_1  | Q: `IQ`; ff next_state `D`, clocked_on `CLK` | Q: CLK rising_edge, non_unate; D: CLK setup_rising and hold_rising; CLK: min_pulse_width |

The area is read from the SIZE of the cell's macro in the kit LEF. The
cell_footprint is the cell's name less its drive suffix
(sky130_fd_sc_hd__inv for sky130_fd_sc_hd__inv_1), as in the kit's own
library, so that a resizer can swap drive strengths. Every cell carries the
pg_pin groups VGND (primary_ground), VNB (pwell), VPB (nwell) and VPWR
(primary_power).

## 5. Registers

A register is measured by trials. Each trial is one transient that first
stores the opposite of the value under test on a preconditioning clock
edge, because the DC operating point of dfxtp_1 holds no defined state. D
then takes the new value while the preconditioning clock is still high, so
the master latch is closed, and the measured clock edge follows two phases
after the first. The preconditioning edge and the clock fall after it take
the ramp of the first clock transition of the constraint index (20 ps),
whatever the measured clock transition, so a slow measured clock does not
stretch the preconditioning cycle; in a low pulse trial the fall is part of
the measured pulse and takes the measured ramp. Q must lie within 1 % of
the stored rail when the measured clock ramp starts. A trial whose Q has
not settled there doubles the phase at that load and runs again, at most
six times over all its trials and retries at that load, and a register that
never settles fails its corner. Offsets are taken between input threshold
crossings, and every waveform is piecewise linear.

A register whose storage column in cells/registers.csv names a node of its
kit netlist is instead preset: a state source (a switch of 10 ohm from that
node to a level source, decks/register.sp) sets the stored value during the
operating point, with the clock low and D at the old value, and opens 10 ps
after the start, before the first input edge, and the measured edge comes
one phase after the start. A low pulse trial keeps its preconditioning
edge, because its clock is high before the pulse. dfxtp_1's column is
empty. Preset on its slave node a_891_413#, its setup_rising
fall_constraint at tt_025C_1v80 came out 1.1 ps to 1.5 ps under the
preconditioned trials' over the whole table (83.5 ps against 84.9 ps at
the 50 ps data and clock points), and the plain deck with a whole
preconditioning cycle failed 1 ps over the preset value
(HandCheck.RegisterSetupAgainstPlainDeck). A cell that starts from its DC
operating point keeps none of the charge that an earlier edge leaves on its
internal nodes, which the preconditioned trial and the plain deck both
hold. The preset saved 7 % of a trial's time points (Section 8.7.3).

The trial timing is given below. The estimate is twelve chain stage delays,
so it scales with k (315 ps at tt_025C_1v80).

| Item                | Value                                                              |
|---------------------|--------------------------------------------------------------------|
| Preconditioning edge | 10 ps after the start                                             |
| Phase               | setup: half of the offset, the data ramp, the preconditioning ramp and 1.25 estimates; hold: half of the preconditioning ramp, a quarter estimate, the data ramp and the larger of two estimates and one estimate less the offset plus the data ramp; each at least half of the preconditioning ramp and three estimates. Other trials: the preconditioning ramp (the measured clock ramp in a low pulse trial), three estimates and half the data ramp |
| First D ramp        | a quarter estimate after the preconditioning clock ramp            |
| Preset trial        | the state source opens 10 ps after the start over 1 ps, D ramps a quarter estimate later, and one phase runs to the measured edge: setup a quarter estimate, the offset, the data ramp and a quarter estimate, at least half an estimate; hold a quarter estimate, the data ramp and the larger of 1.25 estimates and the data ramp less the offset and a quarter estimate; relaxed and high pulse a quarter estimate, the data ramp and two estimates |
| Run after the edge  | two relaxed clock-to-output delays and two relaxed output slews past the last edge |
| Early end           | once Q lies within 1 % of the new rail, from three tenths of an estimate past the last input ramp's end and the end of Q's window on |
| Output load         | fourth load index (4.40 fF) in constraint trials                   |
| Outer step          | the corner's settled step (Section 5.2): a forty-eighth of the nominal estimate (6.57 ps at tt_025C_1v80) times the square root of k, halved while the noise floor asks, never under k times the nominal step over 8; halved again on each retry |
| Step near edges     | clock-to-output trials: a guard of 5 ps between breakpoints up to k = 3 and 5 ps times k/3 above it, scaled with the outer step and left off where not finer than it; constraint trials: none |
| Integration         | trapezoidal, `reltol=1e-4`                                         |

A trial ends early through ngspice's `stop when` once every input ramp has
ended and Q has settled at the new value, because nothing after that can
change its outcome; a trial whose Q has not settled runs to its end. A Q
that flips later than two relaxed delays after the last edge counts as not
flipped, where it has long failed the pass rule. The phases of setup and
hold trials follow the offset, so that D's ramps fit each offset with
little idle time before them.

The outer step sets the noise floor. The error of a step h goes roughly as
h squared over k, so an outer step that grew as k (a fortieth of the
estimate until commit 1f86677) made the floor grow as k, from 0.90 ps at
nominal to 10.7 ps at tt_025C_1v00, and left every constraint arc below
nominal out of the 25 C ladder. The outer step now grows as the square root
of k. Under gear integration, a sixtieth of the nominal estimate left the
floor at 0.52 ps to 0.75 ps at most steps from tt_025C_1v70 to tt_025C_1v00
(the 25 C ladder run of commit fe65359), which halved the step there, and
a seventy-second (4.38 ps at tt_025C_1v80) held it at 0.38 ps to 0.47 ps
down to tt_025C_1v10 (the ladder run of commit a345c54). A trial's time
points are limited to 8 times those of the same trial at nominal, whose
window is k times shorter, so the outer step is never under k/8 times the
nominal one, and past k = 64 it is the step that this count allows.

The register deck integrates with the trapezoidal rule. A trial's time
points are set by the outer step, not by the truncation error: at the
seventy-second step dfxtp_1 at tt_025C_1v80 took 2,531,814 time points
under trapezoidal integration and 2,542,560 under gear, in about the same
trials, while its noise floor was 0.090 ps against 0.413 ps (scratch jobs
of 2026-12-21 on the sources of this section). The rule is therefore a
forty-eighth of the nominal estimate. In the 25 C ladder run of commit
8668476 the floor at the rule's step was 0.12 ps to 0.29 ps at every step
from tt_025C_1v80 to tt_025C_1v00, with no halving (report Datapath Set on
the 25 C Ladder). A thirty-sixth left it at 0.43 ps at tt_025C_1v80 and
over 0.5 ps at tt_025C_1v10 and tt_025C_1v00, which then halved their
step, in scratch floor runs of the same day.

Only the clock-to-output (relaxed) trials keep a step guard: breakpoints
every 5 ps up to k = 3 and 5 ps times k/3 above it, on isolated
piecewise-linear sources of the register deck, over the windows below,
scaled with the outer step and left off where not finer than it. ngspice
places a time point on every source corner and cuts the next step to a
tenth of the spacing, so the guard costs about four time points per
spacing. Its Q window is what the delay and slew tables need: the fall
transition of dfxtp_1 at tt_025C_1v80, 0.5 fF and a 5 ps clock came out
11.65 ps at a 6.57 ps trapezoidal step with no guard, 11.41 ps at a
4.38 ps gear step, and 10.76 ps at a 0.1 ps step under either method
(scratch decks of 2026-12-21), and the guarded trials of a scratch job gave
10.79 ps to 10.87 ps over the clock index. A constraint trial's outcome
turns on the offset alone, and there the guard cost more than it gave: at
the forty-eighth step a scratch job with the guard on every trial took
2,629,861 time points against 1,717,307 with none, for a noise floor of
0.151 ps against 0.224 ps. Where the widest trial's windows hold more
corners than the deck's 40 guard sources of 40 corners each, the spacing
is widened until they fit, and the job summary counts such trials
(guard_widened_trials).

| Window              | From                                      | To                                   |
|---------------------|-------------------------------------------|--------------------------------------|
| The measured clock edge | a tenth of the estimate ahead of its crossing, and as much again of its ramp at most | three tenths of the estimate past it |
| Q                   | the measured clock crossing               | 1.5 estimates and a quarter of the clock ramp past it |

ngspice cuts or garbles an `alter` vector of more than about 1,200 characters
without an error (a PWL of 50 long pairs ran at 4.5 V), so each of the deck's
40 guard sources takes at most 40 corners.

### 5.1 Clock to output

In the relaxed trial, D settles while the preconditioning clock is high, more
than a phase ahead of the measured edge. Its clock-to-output delay and output slew fill the rising_edge
timing group of Q (timing_sense non_unate), cell_rise and rise_transition
from a stored 1, cell_fall and fall_transition from a stored 0, over the
clock transition and the load. These tables start on the grids of Section 3
and are refined like a combinational arc.

### 5.2 Setup, hold and pulse width

Each constraint value is found by a bracketing search on the offset, with
the other constraint relaxed. A trial passes when Q reaches the intended
value, stays there to the end of the run, and its clock-to-output delay is
at most 1.10 times the relaxed delay at the same clock transition. Once the
boundary is bracketed, each step interpolates 1/(clock-to-output less the
relaxed delay) linearly to its value at the pass limit between the
bracket's ends. That score is close to linear in the offset near the
boundary and zero where Q does not flip, where a plain secant step on the
clock-to-output stalls on its convex curve. Each step is held half a
resolution inside the bracket, so an accurate estimate closes the bracket
on the next trial, and a step that fails to halve the bracket is followed
by a bisection step. The search limits are given below.

| Limit                | Value                                                      |
|----------------------|------------------------------------------------------------|
| Resolution           | 0.25 ps; the least passing offset is written               |
| Trials               | 40 per search, bracket included                            |
| First bracket, table point | straight between the two neighbours of the same clock row, else straight on from the two nearest points of the row, else the nearest one, else straight between the clock rows above and below at the same data transition, else the nearest such row, else 0.3 estimates for setup and 0 for hold, one estimate wide |
| First bracket width  | the prediction plus and less 1.5 times the root mean square of the errors of that kind of prediction measured so far at the corner, at least 0.25 ps, once three are measured; before that 12 ps between neighbours, half the step from the nearest point straight on (at least 12 ps), a twentieth estimate from one point, half the difference of two clock rows (at least 12 ps), or 32 ps from one row |
| Known trials         | every trial already run at the point, such as an interval centre's two, bounds the first bracket where it lies nearer |
| Interval centre      | two trials, at the interpolated value plus and less 3 ps; a centre where the first passes and the second fails is within 3 ps, and any other is searched from the interpolated value, 12 ps wide |
| First bracket, pulse width | the last width of its kind, a tenth estimate wide, else half an estimate, a quarter estimate wide |
| Pulse width's other stored value | the stored value that set the nearest entry of the table is searched first (storing 1 at the first); the other takes one trial at the width found, and is searched only where it fails there |
| Bracket moves        | outward by a step that doubles each time                   |
| Least offset         | hold: D returns after its first ramp ends; pulse: 1 ps over a pulse that just reaches both thresholds; a search that passes there fails its point |

The trials behind each table are listed below. A rising D in hold_rising is
the D edge that follows the clock, which leaves a stored 0.

| Group           | Table           | Trial                                                        |
|-----------------|-----------------|--------------------------------------------------------------|
| setup_rising    | rise_constraint | D rises to 1 the offset ahead of the clock                    |
| setup_rising    | fall_constraint | D falls to 0 the offset ahead of the clock                    |
| hold_rising     | rise_constraint | D held at 0 through the edge rises again the offset after it  |
| hold_rising     | fall_constraint | D held at 1 through the edge falls again the offset after it  |
| min_pulse_width | rise_constraint | clock high for the offset, the longer of storing 1 and 0      |
| min_pulse_width | fall_constraint | clock low for the offset before the edge, the longer of both  |

A pulse shorter than its two ramps turns before it reaches the rail, with its
width kept between the two threshold crossings.

The setup and hold tables are indexed by the data (constrained pin)
transition and the clock (related pin) transition. The clock index starts at
20, 50 and 150 ps and the last clock transition of the CLK-to-Q table, which
is CLK's max_transition (1.5 ns times k), so the datapath's 50 ps clock lies
on it and no clock that the library allows is read past its last point. The
writer refuses a cell whose related pin claims a max_transition beyond the
last related_pin_transition point of a table against it. The data index
starts as the delay tables' slew index. Both axes are refined alike. The
value at the centre of each data interval is searched directly on every
clock row, and the value at the centre of each clock interval on every data
column, and an interval whose interpolated value misses by more than 3 ps
is split, up to a cap of 16 points on each axis at nominal, growing as 16
times the square root of k. A centre is decided by two
trials, because the pass rule is monotonic in the offset: a trial that
passes 3 ps above the interpolated value and one that fails 3 ps below it
put the boundary within 3 ps, with no search. A pulse width centre takes
both stored values at the upper offset and one that fails at the lower,
the value that set the nearest entry first. A
centre that is not decided so, or whose offsets the waveform cannot take,
is searched, and its error is measured. The job summary gives, for every
table, the centres decided within 3 ps (tables_decided_within) and the
largest error of the centres searched; the errors between grid points are
measured by the off-grid check (Section 5.4). A search on a new clock row
takes its first bracket from the rows above and below it at the same data
transition. The pulse width tables have a clock index alone, which starts at
20, 35, 50, 100 and 150 ps and the same last clock transition, and is refined
the same way at the centre of each clock interval. It starts denser because
each entry is the longer of two stored values, and the curve bends where the
two change places: on tt_025C_1v80 the low pulse at 84.4 ps missed the
interpolation between 50 ps and 150 ps by 3.94 ps while the centre at 100 ps
missed by 2.46 ps. A table that misses 3 ps within the cap is reported with
its point named by the template's own variables (constrained_pin_transition,
related_pin_transition).

Each job measures its noise floor first, before any constraint table, as
the larger change of two searches when the step guard's spacing and the
outer step are both halved, the relaxed clock-to-output included: the setup
search of a stored 1 at the middle data index and the middle clock index,
and the hold search of a stored 1 at the last data index and the last clock
index, where both ramps are slowest and the outer step matters most. The
floor's searches resolve to 0.05 ps, the off-grid check's resolution, so
that a floor near 0.5 ps decides the halving by its own size and not by
where two 0.25 ps searches landed, and a table entry at the same point and
step takes the finer value in place of a search of its own. While
the floor is over 0.5 ps and the point count allows, the outer step is
halved and the halved searches become the first ones of the next step. The
halved search may take twice a trial's count of time points, because a
halved search held to the trial's count would take the trial's step and
read a floor of 0, and one that would need more leaves the floor not
measured. A corner whose settled floor is over 1 ps, or not measured, runs
no constraint search, and its setup, hold and pulse width arcs are left out
with the floor as their error. Shifting the whole stimulus by a fraction of
the step, as an earlier floor did, moves the guard with the edges and
leaves the result unchanged.

Each register and corner may run as many constraint searches as 1,000
searches at nominal cost: 1,000 over the trial's point factor (its time
points over those at nominal, the square root of k times two to the
halvings, at most 8). The tables are built in the order min_pulse_width,
setup_rising, hold_rising, and each may take what the ones before it left
of the count. The pulse width table has one axis and took 42 to 48
searches at tt_025C_1v80 to tt_025C_1v60 (run of commit 145c498), so it is
written wherever the floor allows. Setup comes before hold because the
datapath's failures at a lowered supply are setup failures. Where setup
takes the rest of the count, hold starts no search and is left out with no
measured error. An arc that misses 3 ps within the point cap, that is
still refining when the count is reached (with its largest miss), or whose
searches do not resolve (with the last bracket) is left out of the
corner's cell group. The job lists it in CELL.omitted with its error, and
the merge stops unless signoff/pending holds the row
acvex:omitted:CELL/CORNER/ARC.

### 5.3 Pin capacitance

CLK and D are ramped in turn with the other input low, and the capacitance is
taken as in Section 6.

### 5.4 Off-grid check

`make offgrid` runs `acvex offgrid` for each register at each corner of the
datapath set, against the library as it stands in build/lib/datapath, beside
the delay points of Section 3.2. The
targets remake nothing, so a changed netlist is checked against unchanged
tables. Each direct search runs at half the outer step that the corner's
characterisation settled, read from the summary of its run folder, and to a
resolution of 0.05 ps, so that the direct value carries little of the step
error that the table's own searches may hold (at a floor of 0.99 ps the
step alone can leave about 1.6 ps). Each setup and hold table is searched directly at four points that
no table holds, from a fixed seed: in the last interval of both axes, in the
last data interval, in the last clock interval, and in inner intervals of
both. Each point lies between 15 % and 40 % of its interval from one of its
ends, away from the grid and from the centres that refinement searched. Each
pulse width table is searched at one point in its last interval and one
inside. The axes of each table are taken from the variable_1 and variable_2
of its template, so a table written clock first is searched the right way
round, and a template with other variables fails the check. The points that
a review drew are listed in tests/cases/review_points.txt and are searched
again on every run beside the seeded ones. Every point is printed with the
table value, the direct value and the error, and one over 3 ps, a failed
search or a missing table fails the check and `make check`.

## 6. Pin capacitance

The capacitance of an input is the charge drawn from its source over each
ramp divided by the swing, with the output loaded by the fourth load index
(4.40 fF) and the input ramped at 50 ps, a point of every slew index. It is measured under
every side state that sensitises the pin, and rise_capacitance and
fall_capacitance are each the largest over those states. `capacitance` is the
larger of the two. Note that on a combinational input the rise and fall
charges are equal within a side state, because the input returns to its
starting state.

## 7. Libraries

`acvex libhead` writes each library's opening: the kit's units, thresholds and
derate, nom_voltage and nom_temperature of the corner, one
operating_conditions group named after the corner, and voltage_map entries
for VPWR, VGND, VPB and VNB. The library is named acvex_CORNER.

A job writes, beside each cell group (build/lib/CORNER/CELL.lib), the table
templates that its tables refer to (CELL.templates), one per distinct grid of
the cell. The grids are known only after refinement. `acvex merge` then
builds the library of a set at one corner from the opening and the set's
cell groups in the order of its cell list. It gives every distinct grid of
the set one lu_table_template that carries its index lines, named after its
kind and size, points every table at it,
and reads the library back to check that each table's index lines equal its
template's. ABC's Liberty reader takes the table sizes from the template and
crashes on a template without index lines. The merge also writes
default_max_transition, the least last input_net_transition index of the
set's grids, which every delay table of the corner covers. A cell that failed at the corner is left
out only where signoff/pending lists it as
SET:liberty:CELL/CORNER/present, and the merge stops otherwise.

The template kinds are given below. A pulse table has one axis, so its
template holds variable_1 and index_1 only.

| Kind       | Timing types                 | variable_1                 | variable_2                   | Merged name                 |
|------------|------------------------------|----------------------------|------------------------------|-----------------------------|
| delay      | combinational, rising_edge   | input_net_transition       | total_output_net_capacitance | delay_template_9x8_1        |
| constraint | setup_rising, hold_rising    | constrained_pin_transition | related_pin_transition       | constraint_template_3x3_1   |
| pulse      | min_pulse_width              | related_pin_transition     | none                         | pulse_template_3_1          |

The library sets of this release are given below.

| Set      | Cells                         | Corners                      | signoff configuration |
|----------|-------------------------------|------------------------------|-----------------------|
| datapath | inv_1, buf_1, nand2_1, nor2_1, xor2_1, xnor2_1, maj3_1, a21oi_1, o21ai_0, dfxtp_1 | tt_025C_1v80, tt_025C_1v40 | signoff/datapath.toml |

Every library written is read by OpenSTA in `signoff`, and by ABC's
`read_lib` and mapped by Yosys in `make map`, which fails on any warning
(Section 8.6).

The libraries hold no power or leakage groups yet. The characteriser
measures no supply current, and a figure that no run of its own made is
never written. Both stand in signoff/pending.

doc/liberty/datapath/tt_025C_1v80.lib is a copy of the built library, made by
`make samples`. Every `signoff run` holds it equal to the fresh build.

## 8. Measured results

### 8.1 Corners

The chain stage delays of the datasheet run are given below.

| Corner       | Stage delay | k      | Slew points | Last slew index |
|--------------|-------------|--------|-------------|-----------------|
| tt_025C_1v80 | 26.28 ps    | 1.0000 | 9           | 1.500 ns        |
| tt_025C_1v40 | 47.01 ps    | 1.7887 | 9           | 2.683 ns        |

### 8.2 Grids and interval checks

The table below gives each arc's final grid (slew by load points), the
largest error of its direct check points and the largest share of the bound
over its cells' error surfaces (Section 3), each over its four tables. It
comes from `make` on the 8 cores of this machine, of 2026-12-22, on the
sources of the commit that brought the cell surfaces, not from the
datasheet run. The two largest errors may come from different points.

| Cell    | Arc             | tt_025C_1v80 grid | Largest point error | Share | tt_025C_1v40 grid | Largest point error | Share |
|---------|-----------------|-------------------|---------------------|-------|-------------------|---------------------|-------|
| inv_1   | A               | 11 by 9           | 15.39 ps, 134.56 %  | 0.91  | 10 by 8           | 23.59 ps, 4.40 %    | 0.77  |
| buf_1   | A               | 9 by 8            | 4.22 ps, 3.78 %     | 0.76  | 9 by 8            | 14.83 ps, 3.15 %    | 0.55  |
| nand2_1 | A when B        | 10 by 8           | 15.81 ps, 58.62 %   | 0.88  | 9 by 8            | 36.91 ps, 4.16 %    | 0.84  |
| nand2_1 | B when A        | 10 by 8           | 14.51 ps, 16.26 %   | 0.85  | 9 by 8            | 33.96 ps, 3.72 %    | 0.75  |
| nor2_1  | A when !B       | 10 by 8           | 12.80 ps, 3.84 %    | 0.76  | 9 by 8            | 35.58 ps, 4.15 %    | 0.67  |
| nor2_1  | B when !A       | 11 by 9           | 15.64 ps, 112.09 %  | 0.89  | 9 by 8            | 36.06 ps, 4.48 %    | 0.91  |
| xor2_1  | A when !B       | 9 by 8            | 4.89 ps, 2.90 %     | 0.58  | 9 by 8            | 15.49 ps, 3.04 %    | 0.44  |
| xor2_1  | A when B        | 9 by 8            | 14.29 ps, 4.16 %    | 0.85  | 9 by 8            | 25.03 ps, 2.81 %    | 0.57  |
| xor2_1  | B when !A       | 9 by 8            | 5.05 ps, 3.22 %     | 0.65  | 9 by 8            | 16.67 ps, 4.80 %    | 0.65  |
| xor2_1  | B when A        | 9 by 8            | 22.15 ps, 4.68 %    | 0.96  | 9 by 8            | 35.66 ps, 3.52 %    | 0.64  |
| xnor2_1 | A when !B       | 9 by 8            | 14.29 ps, 4.23 %    | 0.86  | 9 by 8            | 24.94 ps, 2.80 %    | 0.57  |
| xnor2_1 | A when B        | 9 by 8            | 4.83 ps, 2.87 %     | 0.58  | 9 by 8            | 15.07 ps, 2.35 %    | 0.48  |
| xnor2_1 | B when !A       | 10 by 8           | 14.98 ps, 10.10 %   | 0.84  | 9 by 8            | 33.38 ps, 3.26 %    | 0.66  |
| xnor2_1 | B when A        | 9 by 8            | 4.14 ps, 2.95 %     | 0.59  | 9 by 8            | 14.58 ps, 2.55 %    | 0.52  |
| maj3_1  | A when !B&C     | 9 by 8            | 7.71 ps, 2.44 %     | 0.49  | 9 by 8            | 17.69 ps, 3.08 %    | 0.62  |
| maj3_1  | A when B&!C     | 9 by 8            | 7.22 ps, 2.53 %     | 0.51  | 9 by 8            | 16.36 ps, 2.00 %    | 0.41  |
| maj3_1  | B when !A&C     | 9 by 8            | 9.82 ps, 2.61 %     | 0.52  | 9 by 8            | 23.94 ps, 4.21 %    | 0.84  |
| maj3_1  | B when A&!C     | 9 by 8            | 9.87 ps, 4.30 %     | 0.60  | 10 by 8           | 24.58 ps, 2.12 %    | 0.43  |
| maj3_1  | C when !A&B     | 9 by 8            | 9.74 ps, 2.66 %     | 0.53  | 9 by 8            | 21.96 ps, 2.05 %    | 0.41  |
| maj3_1  | C when A&!B     | 9 by 8            | 7.51 ps, 2.42 %     | 0.49  | 9 by 8            | 19.32 ps, 2.89 %    | 0.58  |
| a21oi_1 | A1 when A2&!B1  | 9 by 8            | 22.15 ps, 4.68 %    | 0.96  | 9 by 8            | 35.66 ps, 3.61 %    | 0.64  |
| a21oi_1 | A2 when A1&!B1  | 9 by 8            | 14.29 ps, 4.16 %    | 0.85  | 9 by 8            | 25.03 ps, 2.81 %    | 0.57  |
| a21oi_1 | B1 when !A1&!A2 | 11 by 9           | 14.58 ps, 461.77 %  | 0.87  | 9 by 8            | 36.05 ps, 4.49 %    | 0.91  |
| a21oi_1 | B1 when !A1&A2  | 11 by 9           | 15.63 ps, 113.44 %  | 0.89  | 9 by 8            | 36.06 ps, 4.48 %    | 0.91  |
| a21oi_1 | B1 when A1&!A2  | 11 by 9           | 15.03 ps, 37.16 %   | 0.85  | 9 by 8            | 36.05 ps, 4.58 %    | 0.89  |
| o21ai_0 | A1 when !A2&B1  | 9 by 8            | 13.98 ps, 3.56 %    | 0.72  | 9 by 8            | 24.79 ps, 2.71 %    | 0.55  |
| o21ai_0 | A2 when !A1&B1  | 10 by 8           | 13.62 ps, 3.63 %    | 0.73  | 9 by 8            | 32.21 ps, 3.23 %    | 0.66  |
| o21ai_0 | B1 when !A1&A2  | 10 by 8           | 18.01 ps, 4.28 %    | 0.80  | 9 by 8            | 38.06 ps, 3.86 %    | 0.78  |
| o21ai_0 | B1 when A1&!A2  | 9 by 8            | 20.89 ps, 3.61 %    | 0.73  | 9 by 8            | 37.14 ps, 4.07 %    | 0.74  |
| o21ai_0 | B1 when A1&A2   | 10 by 8           | 17.89 ps, 40.19 %   | 0.91  | 9 by 8            | 36.21 ps, 3.88 %    | 0.78  |
| dfxtp_1 | CLK to Q        | 9 by 8            | 4.10 ps, 1.52 %     | 0.30  | 9 by 8            | 12.05 ps, 1.58 %    | 0.32  |

The grid of dfxtp_1 is the clock transition by the load. Every cell of a
final grid passed, so a largest percentage above 5 % comes from a point
within 2 ps. At tt_025C_1v80 every slew point added lies at 1129.9 ps or
572.3 ps and every load point at 3.267 fF. The cell surfaces added the load
point to a21oi_1 B1 when A1&!A2, whose cell between 1129.9 ps and 1500 ps
and 2.132 fF and 4.401 fF had passed at its centre. At tt_025C_1v40 inv_1 A
gained a point at 1946.4 ps and maj3_1 B when A&!C one at 877.6 ps. Each
arc had 183 checks on a grid of 9 by 8, and 388 or 668 where the grid took
two or three rounds.

The delay points of Section 3.2 all passed on these libraries (`make
offgrid`). The largest error was that of o21ai_0 B1 when !A1&A2 at 1129.9 ps
and 1.582 fF, 1.71 ps against a bound of 4.08 ps, and the largest share of
the bound that of a21oi_1 B1 when A1&!A2 at 1314.9 ps and 2.926 fF, 1.10 ps
against 2.39 ps.

A probe of 2026-12-22 ran `acvex offgrid --points` on generated points
files against these libraries, in every grid cell of every combinational
table and all four tables at each point. At tt_025C_1v80 it took 25 points
at fractions 0.2 to 0.8 of both intervals in steps of 0.15 and 4 points just
inside the edge midpoints (53,620 points), and at tt_025C_1v40 9 points at
fractions 0.2, 0.5 and 0.8 and the same 4 (22,018 points). None missed. The
largest share of the bound was 0.957, a21oi_1 A1 when A2&!B1 cell_fall at
1129.9 ps and 0.606 fF (3.01 ps against 3.15 ps). The error surface of
Section 3, taken through the probe's own five points of each cell, gave a
worst share within 0.032 of the largest measured one in each of the 144
cells where it reached 0.7, and fell short by up to 0.153 in cells whose
largest share was at most 0.72. Five points could not be measured, because
ngspice paused their runs at the first point (acvex:spice:stop_in_the_past
in signoff/pending).

### 8.3 Pin capacitance

The capacitances of the datasheet run are given below, rise and fall.

| Cell    | Pin | tt_025C_1v80         | tt_025C_1v40         |
|---------|-----|----------------------|----------------------|
| inv_1   | A   | 2.057 fF, 2.056 fF   | 1.914 fF, 1.914 fF   |
| buf_1   | A   | 1.641 fF, 1.641 fF   | 1.529 fF, 1.529 fF   |
| nand2_1 | A   | 2.057 fF, 2.056 fF   | 1.915 fF, 1.914 fF   |
| nand2_1 | B   | 2.022 fF, 1.998 fF   | 1.874 fF, 1.845 fF   |
| nor2_1  | A   | 2.025 fF, 2.024 fF   | 1.877 fF, 1.876 fF   |
| nor2_1  | B   | 2.057 fF, 2.056 fF   | 1.914 fF, 1.914 fF   |
| xor2_1  | A   | 3.847 fF, 3.816 fF   | 3.556 fF, 3.518 fF   |
| xor2_1  | B   | 3.314 fF, 3.360 fF   | 3.138 fF, 3.138 fF   |
| xnor2_1 | A   | 3.817 fF, 3.793 fF   | 3.522 fF, 3.492 fF   |
| xnor2_1 | B   | 3.437 fF, 3.461 fF   | 3.213 fF, 3.223 fF   |
| maj3_1  | A   | 1.996 fF, 1.963 fF   | 1.850 fF, 1.809 fF   |
| maj3_1  | B   | 2.168 fF, 2.145 fF   | 2.028 fF, 2.000 fF   |
| maj3_1  | C   | 2.114 fF, 2.077 fF   | 1.969 fF, 1.925 fF   |
| a21oi_1 | A1  | 2.024 fF, 2.024 fF   | 1.876 fF, 1.875 fF   |
| a21oi_1 | A2  | 1.989 fF, 1.965 fF   | 1.836 fF, 1.806 fF   |
| a21oi_1 | B1  | 2.057 fF, 2.056 fF   | 1.914 fF, 1.914 fF   |
| o21ai_0 | A1  | 1.286 fF, 1.271 fF   | 1.189 fF, 1.171 fF   |
| o21ai_0 | A2  | 1.306 fF, 1.291 fF   | 1.213 fF, 1.195 fF   |
| o21ai_0 | B1  | 1.332 fF, 1.331 fF   | 1.243 fF, 1.242 fF   |
| dfxtp_1 | CLK | 1.321 fF, 1.330 fF   | 1.240 fF, 1.235 fF   |
| dfxtp_1 | D   | 1.100 fF, 1.091 fF   | 1.015 fF, 1.019 fF   |

### 8.4 Comparison with signoff and a plain deck

`signoff run signoff/datapath.toml` on the datasheet run's libraries ended in
SIGNOFF PASS. Its arcs check compared 496 delay and slew table values with its
own ngspice runs and every pin capacitance with its charge over swing. It also ran
dfxtp_1 at one point of each setup, hold and pulse width table, where the
cell worked at 1.05 times the table value and was disturbed 30 % short of
it in every case. The largest delay and slew differences per corner and kind
are given below.

| Corner       | Kind  | On a grid point | Between grid points |
|--------------|-------|-----------------|---------------------|
| tt_025C_1v80 | delay | 0.26 %          | 3.76 %              |
| tt_025C_1v80 | slew  | 0.66 %          | 2.84 %              |
| tt_025C_1v40 | delay | 0.43 %          | 3.12 %              |
| tt_025C_1v40 | slew  | 0.80 %          | 3.30 %              |

The largest difference between grid points, 3.76 %, is xnor2_1 B to Y when
!A, cell_fall at 572.3 ps and 1.58 fF (69.78 ps against 72.50 ps). At
tt_025C_1v40 it is a21oi_1 B1 to Y when A1&!A2, cell_fall at 877.6 ps and
3.27 fF (239.4 ps against 247.1 ps, 3.12 %). In the previous release, with
eight slew points and the step bound by the index slew, the largest was
4.87 % (nand2_1 B to Y when A at tt_025C_1v80).

The median distance of the delay and slew tables from the kit's own
tt_025C_1v80 tables was 12.78 % (kit_median_error_tt_025C_1v80_plain_pct,
over 7,740 entries), against a limit of 25 % for plain netlists. It was
11.49 % with the five cells of the release before the datapath list, and
`signoff` names dfxtp_1 as the furthest cell, at 27.7 %. The constraint tables were 22.40 %
from the kit's at the median, which `signoff` prints and does not judge,
because the definitions of setup and hold vary between characterisers. The kit ships no tt library at
1.40 V, so tt_025C_1v40 was not compared.

The flow checks in tests/flow/test_hand.cc run plain decks outside the
characteriser, which measure with `.meas` on tt_025C_1v80. The inv_1 deck
(tests/cases/inv_1_hand.sp) is run at the grid point where the
characteriser takes pin charge, with a bound of 2 %. The xor2_1 deck
(tests/cases/xor2_1_hand.sp) simulates one edge from the operating point. It
is run at the grid point nearest the one where the two-edge transient had
been 3.4 % fast (11.29 ps then, 10.77 ps on this grid; bound 0.5 %), and at the off-grid point of change D6 of the acvex Design
Review, Section 2 (bound 5 % or 2 ps against the bilinear value). The
results of the datasheet run are given below.

| Figure                                   | Point              | Liberty   | Plain deck |
|------------------------------------------|--------------------|-----------|------------|
| inv_1 cell_rise                          | 50.00 ps, 4.40 fF  | 65.29 ps  | 65.29 ps   |
| inv_1 cell_fall                          | 50.00 ps, 4.40 fF  | 38.23 ps  | 38.24 ps   |
| inv_1 rise_capacitance                   | 50.00 ps, 4.40 fF  | 2.0566 fF | 2.0568 fF  |
| inv_1 fall_capacitance                   | 50.00 ps, 4.40 fF  | 2.0561 fF | 2.0563 fF  |
| xor2_1 B to X when A, cell_rise          | 10.77 ps, 2.13 fF  | 78.84 ps  | 78.85 ps   |
| xor2_1 A to X when B, cell_fall          | 997.4 ps, 0.97 fF  | 85.42 ps  | 88.53 ps   |

The last row is 3.11 ps (3.52 %) under the direct run. The point lies in the
last slew interval, 759.7 ps to 1.5 ns, which passed its checks unsplit; in
the previous release that interval had been split at 1.082 ns and the row was
1.15 % under. It is within the 5 % bound.

### 8.5 Register constraints

The constraint tables of dfxtp_1 from the datasheet run are given below,
with the largest interval-centre error of the final grid and the noise floor
of the job. Each setup and hold table is the data transition by the clock
transition, and each pulse width table has the clock transition alone.

| Corner       | Table           | Grid    | Refinements | Centre searches | Largest centre error | Noise floor |
|--------------|-----------------|---------|-------------|-----------------|----------------------|-------------|
| tt_025C_1v80 | setup_rising    | 11 by 3 | 1           | 36              | 2.25 ps              | 0.00 ps     |
| tt_025C_1v80 | hold_rising     | 11 by 3 | 1           | 36              | 2.63 ps              |             |
| tt_025C_1v80 | min_pulse_width | 5       | 0           | 4               | 2.96 ps              |             |
| tt_025C_1v40 | setup_rising    | 13 by 3 | 2           | 48              | 2.81 ps              | 0.00 ps     |
| tt_025C_1v40 | hold_rising     | 14 by 3 | 2           | 54              | 3.00 ps              |             |
| tt_025C_1v40 | min_pulse_width | 5       | 0           | 4               | 2.75 ps              |             |

Each centre search gives both tables of its group (rise_constraint and
fall_constraint), and the largest error is over both. The noise floors are
zero because the shifted search found the same boundary at the 0.25 ps
resolution. The 3.00 ps of hold_rising at tt_025C_1v40 is a centre that
missed its interpolation by exactly the bound, twelve steps of 0.25 ps, which
passes because only an error over 3 ps misses.

`make offgrid` on the datasheet run's libraries passed at both corners. The
worst point of each table is given below.

| Corner       | Table                           | Point (data, clock)  | Table      | Direct     | Error   |
|--------------|---------------------------------|----------------------|------------|------------|---------|
| tt_025C_1v80 | setup_rising rise_constraint    | 1432.09 ps, 123.72 ps | 110.30 ps | 108.61 ps  | 1.69 ps |
| tt_025C_1v80 | setup_rising fall_constraint    | 1269.00 ps, 84.60 ps | 472.05 ps  | 471.11 ps  | 0.94 ps |
| tt_025C_1v80 | hold_rising rise_constraint     | 12.99 ps, 79.20 ps   | -11.54 ps  | -10.60 ps  | 0.94 ps |
| tt_025C_1v80 | hold_rising fall_constraint     | 1010.70 ps, 31.33 ps | -354.90 ps | -356.40 ps | 1.50 ps |
| tt_025C_1v80 | min_pulse_width rise_constraint | clock 134.09 ps      | 118.91 ps  | 118.91 ps  | 0.00 ps |
| tt_025C_1v80 | min_pulse_width fall_constraint | clock 82.41 ps       | 148.32 ps  | 145.89 ps  | 2.44 ps |
| tt_025C_1v40 | setup_rising rise_constraint    | 2615.49 ps, 123.72 ps | 602.61 ps | 601.30 ps  | 1.31 ps |
| tt_025C_1v40 | setup_rising fall_constraint    | 2604.53 ps, 44.75 ps | 1389.55 ps | 1389.92 ps | 0.38 ps |
| tt_025C_1v40 | hold_rising rise_constraint     | 12.99 ps, 79.20 ps   | -9.05 ps   | -7.92 ps   | 1.12 ps |
| tt_025C_1v40 | hold_rising fall_constraint     | 1460.70 ps, 123.21 ps | -701.15 ps | -703.78 ps | 2.62 ps |
| tt_025C_1v40 | min_pulse_width rise_constraint | clock 134.09 ps      | 209.59 ps  | 208.47 ps  | 1.12 ps |
| tt_025C_1v40 | min_pulse_width fall_constraint | clock 117.20 ps      | 286.68 ps  | 284.25 ps  | 2.44 ps |

Before the pulse width index gained its 35 ps and 100 ps points, the same
check failed at tt_025C_1v80 on the low pulse at 84.40 ps (151.02 ps against
147.08 ps, 3.94 ps).

The flow checks in tests/flow/test_hand.cc run three plain decks of dfxtp_1
outside the characteriser on tt_025C_1v80. The setup deck
(tests/cases/dfxtp_1_setup_hand.sp) is run at the data transition of 50 ps
and the 50 ps clock, 1 ps over and 1 ps under the written setup of each D
edge (37.34 ps rising and 85.01 ps falling), and must pass over and fail
under by the pass rule of Section 5.2. The pulse deck
(tests/cases/dfxtp_1_pulse_hand.sp) does the same for the high and low
pulse widths at the 20 ps clock (99.33 ps and 127.35 ps), storing both
values. The charge deck (tests/cases/dfxtp_1_charge_hand.sp) holds the
rise and fall capacitances of CLK and D to 2 %. All three passed. The
trials of the setup and pulse checks run in one ngspice process a check,
each trial setting its parameters with `alterparam` and `reset` and its
clock with `alter`, because loading the models takes about 10 s and a trial
well under one. HandCheck.BatchCaseMatchesSingleRun holds a trial run second
in a batch, after one at another clock, equal to the same trial run alone.

The planted fault of tests/faults/master_latch.patch doubles the length of
X7, the NMOS of the master latch's forward inverter, in the run-time netlist
only. Against the unchanged libraries, `make offgrid` failed with every
setup and hold point of tt_025C_1v80 off by 3.94 ps to 36.00 ps and the low
pulse width by up to 11.81 ps, and `signoff`'s own arcs check failed too, on
setup_rising rise_constraint at the 50 ps clock and 572.3 ps data
transition, where the cell still failed at 113.5 ps against a table value of
108.1 ps. Both are `[[fault]]` entries of signoff/datapath.toml, and both
were caught in the datasheet run's `signoff run`.

### 8.5.1 Constraint tables over the whole clock range

The tables above stop at a 150 ps clock. The run `make datapath
DATAPATH_CORNERS="tt_025C_1v80 tt_025C_1v40"` of 2026-12-20 on the sources
of commit 51b9373, on 8 cores (the "clock-axis run"), wrote the tables of
Section 5.2, whose clock index reaches the last clock transition of the
CLK-to-Q table. Its tables at tt_025C_1v80 are given below. The figures at
tt_025C_1v40 are in the report Datapath Set at tt_025C_1v40.

| Table           | Grid    | Clock index, ps                                        | Refinements | Centre searches | Largest centre error |
|-----------------|---------|--------------------------------------------------------|-------------|-----------------|----------------------|
| setup_rising    | 11 by 7 | 20, 50, 150, 318.75, 487.5, 825, 1500                  | 3           | 175             | 2.90 ps              |
| hold_rising     | 11 by 7 | 20, 50, 150, 318.75, 487.5, 825, 1500                  | 3           | 175             | 2.67 ps              |
| min_pulse_width | 10      | 20, 35, 50, 100, 150, 318.75, 487.5, 825, 1162.5, 1500 | 3           | 13              | 2.92 ps              |

The 930 searches of the job took 7.8 trials on average (7,254 trials) with
the interpolating search. A run of the same job the same day, on the same
sources with bisection alone in the search, took 8.7 (8,068 trials). The noise floor was 0.006 ps (40.152 ps at the job's
step against 40.158 ps at half of it). At a 500 ps clock, a 50 ps D and
1.8 V, the setup table now gives 21.38 ps for a rising D and 32.66 ps for a
falling D, where a plain deck fails at 21.5 ps and passes at 22.0 ps, and
fails at 32 ps and passes at 33 ps. HandCheck.RegisterSetupAtSlowClock
holds both to 5 ps.

`make offgrid` on the run's library passed at tt_025C_1v80 with a worst
error of 2.37 ps. The worst point of each table in the new clock intervals
(over 150 ps) is given below.

| Table                           | Point (data, clock)     | Table      | Direct     | Error   |
|---------------------------------|-------------------------|------------|------------|---------|
| setup_rising rise_constraint    | 1432.09 ps, 1322.61 ps  | 107.35 ps  | 106.42 ps  | 0.93 ps |
| setup_rising fall_constraint    | 443.58 ps, 1263.19 ps   | 184.28 ps  | 182.67 ps  | 1.61 ps |
| hold_rising rise_constraint     | 12.99 ps, 1022.12 ps    | -22.62 ps  | -21.40 ps  | 1.22 ps |
| hold_rising fall_constraint     | 512.53 ps, 1319.15 ps   | -164.32 ps | -163.03 ps | 1.29 ps |
| min_pulse_width rise_constraint | clock 1392.59 ps        | 210.27 ps  | 211.15 ps  | 0.88 ps |
| min_pulse_width fall_constraint | clock 706.27 ps         | 419.54 ps  | 421.92 ps  | 2.37 ps |

The review point of o21ai_0 (B1 to Y when A1&A2, cell_fall at 1238.9 ps and
1.09 fF), which missed by 5.9 % before the last slew interval was checked on
every load column, gives 38.79 ps against 39.55 ps from a plain deck, 1.9 %.

### 8.5.2 Decided centres and the shorter trial

A run of the dfxtp_1 job alone at tt_025C_1v80 on 2026-12-21, on the
sources of the commit that brought the decided centres, the storing ramp,
the early end and the outer step of a fortieth (Sections 5 and 5.2), wrote
the same grids as the clock-axis run. It ran on the 8-core machine beside
builds and unit tests of other work. Its figures are
given below against those of the clock-axis run.

| Figure                                   | Clock-axis run (51b9373) | This run        |
|------------------------------------------|--------------------------|-----------------|
| setup_rising and hold_rising grid        | 11 by 7                  | 11 by 7         |
| min_pulse_width grid                     | 10                       | 10              |
| Searches (setup, hold, pulse)            | 930                      | 352             |
| Centres decided by two trials            | none                     | 272, 272 and 18 tables |
| Transients                               | 7,409                    | 4,503           |
| Time points                              | 5,797,968                | 3,082,767       |
| Time points a constraint trial           | 783                      | 597 (setup), 676 (hold), 820 (pulse) |
| CPU of the job                           | 1,465.5 s                | 1,022.0 s       |
| Noise floor                              | 0.006 ps (setup, middle) | 0.006 ps (setup, middle), 0.898 ps (hold, slowest) |

Every centre of the final grids was decided within 3 ps by its two trials,
so no centre error is measured there, and the misses that split intervals
were searched on the way. The hold search of a stored 1 at the last data and
clock transitions gave -409.92 ps at the job's step and -409.03 ps at half of
it, 0.898 ps, under the 1 ps limit. A time point costs more than it did
(332 us against 248 us on average), because the points removed were those of
the quiet phases, where Newton's iterations are fewest.

At tt_025C_1v40 the same sources gave a noise floor of 2.00 ps, from the
hold search at the 2.68 ns data and clock transitions (-762.86 ps against
-760.86 ps), so the setup, hold and pulse width arcs of dfxtp_1 are left out
there and stand in signoff/pending. The floor at the 150 ps clock alone was
0.006 ps. The report Datapath Set at tt_025C_1v40 gives the run.

### 8.6 Mapping

`make map` on the datasheet run's libraries read each library with
`yosys-abc`, which skipped dfxtp_1 as sequential, and mapped rtl/adder8.v
and rtl/xor8.v onto it through dfflibmap and ABC with no warning from either
tool. Each netlist was then proved equal to its RTL by SAT induction, at
length 2 for both designs. The mapped cells are given below. ABC picked the
same cells from both corners' libraries, so the two corners are one row per
design.

| Design | Cells | dfxtp_1 | maj3_1 | nand2_1 | nor2_1 | o21ai_0 | xnor2_1 | xor2_1 | Area       |
|--------|-------|---------|--------|---------|--------|---------|---------|--------|------------|
| adder8 | 50    | 25      | 6      | 2       | 1      | 1       | 13      | 2      | 708.18 um2 |
| xor8   | 32    | 24      | 0      | 0       | 0      | 0       | 0       | 8      | 550.53 um2 |

Neither design uses inv_1, buf_1 or a21oi_1. The set holds buf_1 because
ABC's mapper needs a buffer cell in the library, and inv_1 because every job
measures its corner's k on an inv_1 chain. The netlists stay in build/map.

### 8.7 Cost

The run counts and times of the datasheet run are given below. Its jobs ran
six at a time on eight cores, beside two other single-thread runs.

| Job                  | Cell transients | Chain transients | CPU      | Model loads | Peak memory |
|----------------------|-----------------|------------------|----------|-------------|-------------|
| inv_1.025C           | 430             | 3                | 45.5 s   | 7.0 s      | 78.6 MB |
| buf_1.025C           | 366             | 3                | 54.0 s   | 6.8 s      | 80.4 MB |
| nand2_1.025C         | 750             | 3                | 77.5 s   | 6.9 s      | 79.4 MB |
| nor2_1.025C          | 830             | 3                | 104.2 s  | 6.3 s      | 82.2 MB |
| xor2_1.025C          | 1472            | 3                | 303.5 s  | 6.3 s      | 81.6 MB |
| xnor2_1.025C         | 1502            | 3                | 354.9 s  | 9.3 s      | 82.2 MB |
| maj3_1.025C          | 2218            | 3                | 832.3 s  | 9.6 s      | 86.7 MB |
| a21oi_1.025C         | 2004            | 3                | 341.5 s  | 9.5 s      | 82.7 MB |
| o21ai_0.025C         | 1884            | 3                | 255.5 s  | 9.6 s      | 83.1 MB |
| dfxtp_1.tt_025C_1v80 | 2734            | 2                | 499.7 s  | 9.4 s      | 138.8 MB |
| dfxtp_1.tt_025C_1v40 | 3350            | 2                | 797.0 s  | 9.2 s      | 187.7 MB |

The transients of the two dfxtp_1 jobs are split by stage below. Every
constraint transient is one trial, and the 640 searches of the two jobs took
8 to 14 trials, 8.8 on average.

| Stage            | tt_025C_1v80 | tt_025C_1v40 |
|------------------|--------------|--------------|
| Pin charge       | 2            | 2            |
| Clock to output  | 203          | 200          |
| Setup            | 1083         | 1308         |
| Hold             | 1061         | 1401         |
| Noise floor      | 16           | 16           |
| Pulse width      | 369          | 423          |

The CI sample was the datapath set, ten cells at tt_025C_1v80 and
tt_025C_1v40 (Section 7), in the runs below. Since the constraint clock
index reaches the last clock transition of the CLK-to-Q table (Section 5.2),
the CI sample became the datapath set at tt_025C_1v80 alone, and the set at
tt_025C_1v40 was built and signed off outside CI by
signoff/datapath_1v40.toml (since removed), with its report Datapath Set at
tt_025C_1v40 in doc/results. The cut stood in signoff/pending as acvex:ci:sample until
the register method of Section 8.7.3 brought tt_025C_1v40 back into the CI
sample, which signoff/datapath.toml signs off at both corners.
`.ci/run` on clean clones limited to 2 cores took 33 min 41 s on commit
51b9373, which brought the wider clock index and the cut, beside other runs
on the machine, and 33 min 36 s on commit 045058e, which adds the stop
condition of Section 1, with no other load. The steps of the second run
took 225 s (build), 1460 s (characterise), 194 s (test) and 130 s
(signoff). The dfxtp_1 job held the characterise step, so the 25 minutes
of the CI budget were not met, and acvex:ci:budget stood in
signoff/pending. On commit c80968a, which brought the decided centres and
the shorter trials of Section 8.5.2, the same run took 29 min 52 s: 303 s
(build), 1042 s (characterise), 239 s (test) and 199 s (signoff), with
SIGNOFF PASS. The dfxtp_1 job fell from about 1,460 s to 1,040 s of the
characterise step, while the build, the test step and the planted fault's
off-grid run in signoff took longer than in the run on 045058e. Commit
4f0bbb5 builds without debug information and runs the trials of each
plain-deck register check in one ngspice process. Its run, with the CI
commands of the README, took 27 min 37 s: 1302 s for the main command
(build, characterise, map and traces), 154 s (test) and 200 s (signoff),
with SIGNOFF PASS. The datapath run of tt_025C_1v40 used the machine's
other 6 cores meanwhile, so the 2 cores of the run were not the only load.
With no other load, commit a064d54 took 26 min 45 s (main 1271 s, test
172 s, signoff 162 s). Commit ba7f8a5 builds the program first and compiles
the tests beside the dfxtp_1 job, on the core that the shorter jobs leave
idle at the end, and took 25 min 4 s (main 1128 s, test 176 s, signoff
200 s), both with SIGNOFF PASS. The signoff step of the same sources took
162 s in one run and 200 s in the other, so the 25 minutes of the budget
were missed by 4 s in the last run and acvex:ci:budget stood in
signoff/pending.

The runs of 2026-12-21 below are on another machine of the same kind, whose
AMD EPYC cores run the same jobs in about half the CPU time (the dfxtp_1 job
of the CI sample took 491.2 s here against about 1,020 s before). `.ci/run`
on a clean clone of commit dd61baa, limited to 2 cores while two
single-thread runs used 2 of the other 6, took 13 min 54 s: 676 s (main
command), 75 s (test) and 83 s (signoff), with SIGNOFF PASS. On commit
0d1bce9, which adds the probe and `make probe-ci` to the test step, with no
other load (the 25 C ladder run of Section 3.1 was stopped for its length),
it took 12 min 7 s: 555 s (main command), 88 s (test) and 85 s (signoff),
with SIGNOFF PASS. CI was inside its 25 minutes on 2 quiet cores on that
machine, and acvex:ci:budget left signoff/pending then. On the earlier
machine the same sample took 25 min 4 s to 25 min 24 s, within the 60
minutes of the slowest runner of the plan. `.ci/run` on clean clones, limited to 2 cores with
taskset on 2026-12-20, took the times below. Commit bb2275f holds the five
cells of the previous release, commit 42b82c4 adds nor2_1, xnor2_1, maj3_1,
a21oi_1 and o21ai_0 and the registered designs, and commit 9d484a9 adds the
step rule, the slew index and the guard of Sections 1 and 3. Its test step
also holds the equivalence proofs of both designs on both libraries.

| Step          | bb2275f wall | 42b82c4 wall | 42b82c4 CPU | 9d484a9 wall | 9d484a9 CPU |
|---------------|--------------|--------------|-------------|--------------|-------------|
| build         | 205 s        | 187.9 s      | 358.2 s     | 204.1 s      | 392.4 s     |
| characterise  | 892 s        | 1825.1 s     | 3628.1 s    | 1917.0 s     | 3830.6 s    |
| map           | 1 s          | 1.4 s        | 2.1 s       | 1.6 s        | 2.1 s       |
| traces        | 0.6 s        | 0.4 s        | 0.5 s       | 0.5 s        | 0.6 s       |
| test          | 175 s        | 206.8 s      | 335.9 s     | 264.7 s      | 419.6 s     |
| signoff       | 174 s        | 218.4 s      | 262.5 s     | 216.1 s      | 258.2 s     |
| whole run     | 24 min 12 s  | 40 min 45 s  |             | 43 min 28 s  |             |

A second `.ci/run` of the same sources (commit ffca728, which changes only
this section) took 49 min 5 s, with 2153.4 s of characterisation and
4259.5 s of its CPU, 11 % more CPU than the first for the same work. The
45 minutes of the CI budget are therefore not held, and the sample is to be
cut by whole cells at a corner, which the paragraph on the CI sample above
describes.

In the runs above a job's memory stayed under 190 MB, well below the 0.8 GB
budgeted for a characterisation job. The dfxtp_1 job of the table below
peaked at 315.8 MB with its longer trials.

### 8.7.1 Cost by kind of run

`acvex runstats` prints the transients, time points and seconds in
transients of every job, corner and kind of run. The kinds are grid points
and interval checks (told apart by the final grid), step reruns, retries,
pin charge, the chain, the step check, and the register's stages. The
clean-clone `.ci/run` of commit 0d1bce9 on 2 quiet cores (2026-12-21, the CI
sample) gave the table below, which CI prints after its main command. Each
entry is transients / time points, and the microseconds a point are the
seconds in transients over the job's time points.

| Job | Corner | Grid | Checks | Step reruns | Pin charge | Chain | Constraint trials | Time points | us a point | CPU | Peak memory |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_1.025C | tt_025C_1v80 | 180 / 187,919 | 58 / 82,152 | 24 / 57,373 | 1 / 2,356 | 2 / 8,480 | 0 | 338,280 | 16 | 14.9 s | 80.3 MB |
| buf_1.025C | tt_025C_1v80 | 144 / 135,421 | 48 / 65,736 | 2 / 1,356 | 1 / 2,356 | 2 / 8,480 | 0 | 213,349 | 26 | 15.1 s | 83.4 MB |
| nand2_1.025C | tt_025C_1v80 | 320 / 290,934 | 108 / 158,618 | 28 / 70,836 | 2 / 4,712 | 2 / 8,480 | 0 | 533,580 | 26 | 23.0 s | 82.6 MB |
| nor2_1.025C | tt_025C_1v80 | 340 / 349,483 | 112 / 162,293 | 34 / 79,096 | 2 / 4,712 | 2 / 8,480 | 0 | 604,064 | 25 | 24.2 s | 83.2 MB |
| xor2_1.025C | tt_025C_1v80 | 576 / 506,537 | 192 / 216,847 | 16 / 16,311 | 4 / 9,424 | 2 / 8,480 | 0 | 757,599 | 54 | 51.3 s | 86.6 MB |
| xnor2_1.025C | tt_025C_1v80 | 592 / 514,435 | 198 / 245,702 | 22 / 38,460 | 4 / 9,424 | 2 / 8,480 | 0 | 816,501 | 54 | 53.1 s | 86.6 MB |
| maj3_1.025C | tt_025C_1v80 | 864 / 744,393 | 288 / 331,322 | 12 / 8,762 | 6 / 14,136 | 2 / 8,480 | 0 | 1,107,093 | 76 | 95.5 s | 89.6 MB |
| a21oi_1.025C | tt_025C_1v80 | 808 / 790,739 | 266 / 346,585 | 74 / 171,767 | 5 / 11,780 | 2 / 8,480 | 0 | 1,329,351 | 36 | 58.0 s | 84.3 MB |
| o21ai_0.025C | tt_025C_1v80 | 752 / 610,524 | 252 / 287,291 | 42 / 73,060 | 5 / 11,780 | 2 / 8,480 | 0 | 991,135 | 33 | 43.0 s | 83.8 MB |
| dfxtp_1.tt_025C_1v80 | tt_025C_1v80 | 0 | 0 | 0 | 2 / 367 | 2 / 8,480 | 4501 / 3,082,400 | 3,091,247 | 155 | 491.2 s | 264.2 MB |

A combinational edge now ends where its output has settled (Section 1).
xor2_1 at tt_025C_1v80 ran 757,599 time points, where the same job of
commit ea66c7c, run alone on one core, ran 1,640,889. On 2026-12-20 three
paired runs of the xor2_1 job alone, each on one core, took 91.8 s of CPU
against 160.3 s for commit ea66c7c, a median ratio of 0.57. On 2026-12-21,
on the machine of the runs above, three paired runs after one unpaired
warm-up each took 69.1 s against 107.2 s (medians), a median ratio of 0.59
(0.53 to 0.68), while builds ran on other cores. Two paired runs of the
dfxtp_1 job alone the same day took 623.0 s against 288.6 s (medians), a
ratio of 1.85 in the first pair and 2.53 in the second, which ran beside the
25 C ladder run, because its constraint tables grew from 11 by 3 and 5
points to 11 by 7 and 10 points (Section 8.5.1): 4,503 transients against
2,734. Both ratios miss a third of the earlier cost and stand in
signoff/pending with these figures.

The dfxtp_1 job of Section 8.5.2 (commit c80968a, 2026-12-21) is split by
its stages below, each entry transients / time points / seconds in
transients. Its chain took 2 / 8,480 / 1.3 s and its CPU was 1,022.0 s,
1.71 times the 596.0 s of commit ea66c7c.

| Pin charge | Clock to output | Setup | Hold | Noise floor | Pulse width |
|---|---|---|---|---|---|
| 2 / 367 / 0.1 s | 215 / 247,870 / 78.1 s | 1,948 / 1,162,215 / 395.7 s | 1,833 / 1,238,383 / 409.5 s | 30 / 44,216 / 14.2 s | 475 / 389,716 / 124.5 s |

### 8.7.2 Cost against k and the full library's budget

The 25 C ladder run of 2026-12-21 (report Datapath Set on the 25 C Ladder,
in doc/results) characterised the datapath set at the 16 steps from
tt_025C_1v80 to tt_025C_0v30. Its CPU by cell and step is given below
against k, measured while more jobs ran than the machine has cores, so
above a quiet run's (dfxtp_1 at tt_025C_1v80: 696 s against 491 s in the
quiet CI run). The nine combinational cells are summed in one column.

| Step         | k          | Combinational cells | dfxtp_1  |
|--------------|------------|---------------------|----------|
| tt_025C_1v80 | 1.00       | 304 s               | 696 s    |
| tt_025C_1v60 | 1.26       | 267 s               | 837 s    |
| tt_025C_1v40 | 1.79       | 268 s               | 1,605 s  |
| tt_025C_1v20 | 3.18       | 305 s               | 2,578 s  |
| tt_025C_1v00 | 9.65       | 382 s               | 1,640 s  |
| tt_025C_0v90 | 26.1       | 468 s               | 2,845 s  |
| tt_025C_0v80 | 99.8       | 531 s               | 1,525 s  |
| tt_025C_0v60 | 2,345      | 525 s               | 2,256 s  |
| tt_025C_0v40 | 196,594    | 636 s               | 254 s    |

A combinational cell stays within 2.6 times its nominal CPU down to
tt_025C_0v40, close to the plan's 2.5 times. dfxtp_1 costs up to 4.1
times its nominal CPU, but below tt_025C_1v80 it writes only its CLK-to-Q
tables, because its noise floor grows with k (Section 5.2 and the
report).

The full library is 15 cells (the nine combinational cells and the six
registers of cells/registers.csv) at the 46 corners of the three ladders
that the probe found (14 at -40 C, 16 at 25 C and 16 at 125 C, Section
3.1). Taking each corner's CPU from the 25 C step of the nearest k (in log
k), the combinational cells take 18,545 s (5.2 h) and dfxtp_1 72,304 s
(20.1 h). The other five registers have not run; counted at dfxtp_1's cost
times their constraint arcs over dfxtp_1's three (dfrtp_2 and edfxtp_1
5/3, sdfxtp_1 7/3, dlxtp_1 and dlclkp_1 1 each, 8.67 in all), the
registers take 174 h, and the full library about 179 h of CPU, 22 h on 8
cores, against the plan's 60 h and 8 h. The registers' constraint searches
set the budget, most of them at corners whose constraint arcs are then left
out.

The square-root step, the floor first and the search count change that
count. The 25 C ladder run of commit e86b349 (report dfxtp_1 on the 25 C
Ladder at the Square-Root Step) spent 17,414 s of CPU on the fourteen steps
that ended, and about 22,400 s with the two stopped steps counted between
their neighbours, on a machine that took 11,692 s for the nine
combinational jobs of the same ladder where the earlier machine took
6,277 s. The steps whose floor is over 1 ps now end after the floor's four
searches (275 s to 815 s), and the steps with tables cost what their
search count allows. Taking the -40 C and 125 C ladders at the 25 C
ladder's cost, dfxtp_1 takes about 67,000 s (18.7 h) for the three
temperatures, the six registers 8.67 times that (162 h), and the full
library about 172 h of CPU on this machine, 21 h on 8 cores, or about 57 h
a temperature. On the earlier machine, 1.9 times faster on the
combinational jobs, that is about 30 h a temperature, the figure that the
search count was set from, so one temperature fits a session on 8 cores
there (3.8 h) and not on this machine (7.2 h).

The ladder run of commit a345c54 (the seventy-second step, report Datapath
Set on the 25 C Ladder) spent 28,239 s of CPU on dfxtp_1's fifteen steps
from tt_025C_1v80 to tt_025C_0v40, beside other jobs on this machine. It
writes every constraint arc down to tt_025C_1v40, where the run of commit
e86b349 wrote them down to tt_025C_1v40 with the preset and that of commit
fe65359 down to tt_025C_1v60, and each step with tables runs until its
search count ends, so the count, not the step, sets its cost. Counted as
above, with the sixteenth step at tt_025C_0v40's 914 s, dfxtp_1 takes about
87,500 s (24.3 h) for the three temperatures, the six registers 8.67 times
that (211 h), and the full library about 220 h of CPU on this machine, or
about 73 h a temperature, 9.2 h on 8 cores. That is over a session, and the
cost repair's halving (signoff/pending, acvex:cost:dfxtp_1) is what would
bring a temperature within one.

The ladder run of commit 8668476 (the trapezoidal register deck at a
forty-eighth step, Section 5, report Datapath Set on the 25 C Ladder)
spent 11,283 s of CPU on dfxtp_1's fifteen steps, 0.40 times the run of
commit a345c54, six jobs at a time on six cores beside two paired cost runs
on the other two. It writes every constraint arc down to tt_025C_1v40, as
before, and min_pulse_width one step lower, down to tt_025C_1v00. Counted
as above, with the sixteenth step at tt_025C_0v40's 537 s, dfxtp_1 takes
about 35,500 s (9.9 h) for the three temperatures and the six registers
8.67 times that (85 h). With the combinational cells at 1.9 times the
18,545 s above (9.8 h), the full library takes about 95 h of CPU on this
machine, about 32 h a temperature, or 4.0 h on 8 cores, within a session.

### 8.7.3 Register method at the square-root step

The runs below characterised dfxtp_1 at tt_025C_1v80 alone, one job each,
while eight to nine other single-thread jobs ran on the machine's eight
cores (2026-12-21, an Intel Xeon at 2.0 GHz, on which the nine
combinational jobs of the 25 C ladder took 11,975 s of CPU against 6,277 s
on the machine of the earlier reports). CPU figures are therefore only
comparable within the table, and time points are the machine-independent
figure. The first row is the square-root step with preconditioned trials,
the second adds the state source, the first brackets from measured
prediction errors and the known trials, the third the trial on the
interpolated offset's other side, and the last the prediction parallel to
the nearest clock row, which is commit e86b349 (its clean-clone CI run's
job). Commit 145c498 keeps all of these but the state source, because the
preset moved the fall setup (Section 5), and its row is the tt_025C_1v80
job of its 25 C ladder run, which gave the committed sample.

| Sources                        | Trials | Searches | Trials a search (setup, hold, pulse) | Time points | Points a trial | CPU     |
|--------------------------------|--------|----------|--------------------------------------|-------------|----------------|---------|
| 1f86677                        | 4,518  | 350      | 8.22, 7.73, 9.8                       | 3,694,476   | 818            | 1,119 s |
| working tree, state source and margins | 4,316 | 372 | 6.28, 6.46, 10.5                 | 3,269,254   | 757            | 1,011 s |
| working tree, other-side trial | 4,278  | 374      | 6.21, 5.98, 11.2                      | 3,256,887   | 761            | 992 s   |
| e86b349                        | 3,884  | 374      | 4.89, 4.94, 11.2                      | 2,943,142   | 758            | 1,009 s |
| 145c498, preconditioned again  | 3,695  | 352      | 5.10, 4.97, 11.4                      | 3,180,615   | 861            | 1,057 s |
| fe65359, floor at 0.05 ps, pulse width first | 3,712 | 352 | 5.15, 5.02, 11.4             | 3,208,198   | 864            | 1,003 s |
| working tree, no guard on constraint trials | 3,708 | 356 | 5.15, 4.98, 10.9              | 4,327,356   | 1,166          | 1,292 s |
| a345c54, a seventy-second step | 3,667  | 350      | 5.17, 4.98, 11.0                      | 2,696,105   | 735            | 766 s   |
| working tree, shorter pulse width value in one trial | 3,475 | 332 | 5.17, 4.98, 10.5                 | 2,542,560   | 732            | 597 s   |
| working tree, trapezoidal      | 3,471  | 333      | 5.10, 4.97, 10.7                      | 2,531,814   | 729            | 594 s   |
| working tree, trapezoidal at a forty-eighth, no guard | 3,478 | 332 | 5.19, 4.94, 10.8            | 1,717,307   | 494            | 415 s   |
| 8668476, guard on clock-to-output trials | 3,502 | 332    | 5.25, 4.97, 11.2                      | 1,868,072   | 533            | 437 s   |

The quiet CI run of commit 0d1bce9 took 3,091,247 time points in 4,503
trials at the fortieth step, so e86b349 holds 0.95 times its points at a
step that gives each trial about 1.3 times the points, and 0.80 times
those of 1f86677; 145c498 holds 1.03 and 0.86 times. The state source took
less off a trial than expected: a
setup or hold trial at the slow data transitions spends most of its points
on the data and clock ramps themselves, which the preconditioning cycle of
the earlier trials overlapped. Of the 3,884 trials of e86b349, the setup and
hold stages ran 3,076, of which 1,632 were searches and the rest the two
trials that decide an interval centre, the pulse width stage 544, of which
470 were searches, whose first brackets still come from the other stored
value, and the relaxed and floor trials 264.

The last three rows ran beside the 25 C ladder runs of the same day. Taking
the step guard off the constraint trials raised their points by 1.35 times
at the same trials, so the guard stays (Section 5). The seventy-second
step of commit a345c54 is 0.83 times the sixtieth, and its guard spacing
of 5 ps is then not finer than the outer step, so the guard is left off at
tt_025C_1v80. It took 0.84 times the points of commit fe65359 (580, 749 and
902 points a setup, hold and pulse width trial against 709, 841 and 1,029)
and 0.76 times its CPU, with a noise floor of 0.413 ps against 0.439 ps.
Against commit 1f86677, the sources before the cost repair, it holds 0.73
times the time points. The target of the cost repair, half of the sources
before it, is not met, and it stands in signoff/pending as
acvex:cost:dfxtp_1.

The last four rows ran on the sources of this section's change, on a
quieter machine: four to eight jobs at a time, the first three as scratch
jobs of 2026-12-21 and the last as the tt_025C_1v80 job of the 25 C ladder
run of commit 8668476. Searching the shorter stored value of a pulse width
entry only where it fails at the longer one's width took the pulse width
stage from 40 searches to 22 (346 pulse width trials in the scratch
job). Trapezoidal integration
left the time points where they were at the same step, because a trial's
points are set by the outer step, and cut the noise floor from 0.413 ps to
0.090 ps, which lets the step grow to a forty-eighth (Section 5). Keeping
the guard on the clock-to-output trials alone adds 150,765 time points
(9 %) and puts the fall transition of the CLK-to-Q tables at 0.5 fF within
0.11 ps of a 0.1 ps step (Section 5).

Paired runs of the tt_025C_1v80 job, commit 8668476 (A) against commit
1f86677 (B), the sources before the cost repair, each job alone on one
core pinned by taskset, two pairs on each of two cores in turn (A B A B)
while the 25 C ladder run used six other cores, gave the whole-process
figures below (medians, and the ratio A/B pair by pair).

| Core | A CPU (min to max) | B CPU (min to max) | A/B CPU (min to max) |
|------|--------------------|--------------------|----------------------|
| 6    | 475 s (429 to 521 s) | 955 s (933 to 977 s) | 0.499 (0.439 to 0.559) |
| 7    | 478 s (439 to 517 s) | 946 s (930 to 962 s) | 0.506 (0.456 to 0.555) |

A took 3,502 trials in 332 searches (5.25, 4.97 and 11.2 trials a setup,
hold and pulse width search) and 1,868,072 time points, 533 a trial; B took
4,520 trials in 350 searches (8.17, 7.76 and 9.9) and 3,845,774 time
points, 851 a trial. The register method thus costs half of what it did
before the cost repair (0.50 of the CPU, 0.49 of the time points). The
250 s of CPU on one quiet core that the repair set for dfxtp_1 at
tt_025C_1v80 was taken from the 491 s of commit 0d1bce9 on the earlier
machine; on this machine the job takes 437 s to 521 s, and the target
stands in signoff/pending as acvex:cost:dfxtp_1.

`.ci/run` on a clean clone of commit bfce008, limited to 2 cores by
taskset while the other six cores ran ladder jobs, took 33 min 31 s: 1,272 s
for the main command, 305 s for the test step and 434 s for `signoff run`,
which ended in SIGNOFF PASS. The CI budget of 25 minutes was not met on that
machine, and it stood in signoff/pending as acvex:ci:budget.

With the register method of this section, the CI sample holds
tt_025C_1v40 again (Section 7). `.ci/run` on a clean clone of commit
9030046, with tt_025C_1v80 alone, took 24 min 4 s on 2 cores pinned by
taskset with the other six idle (main 926 s, test 229 s, signoff 288 s),
and on a clean clone of commit a9add33, with both corners and the other six
cores idle but for a two-thread build of about a minute, 37 min 39 s:
1,687 s for the main command (3,230 s of CPU), 332 s for the test step and
239 s for `signoff run`, which ended in SIGNOFF PASS. The longest job was
dfxtp_1 at tt_025C_1v40, 1,178 s of wall time. A lowered supply is signed
off on every landing again, and the 25 minutes of the CI budget were not
met on that machine.

On the machine of 2026-12-22, an AMD EPYC, `.ci/run` on a clean clone of
commit 3072379, which checks every grid-cell centre, took 24 min 38 s on 2
cores pinned by taskset, with the other six idle but for a two-thread
build of about a minute: 1,104 s for the main command (2,103 s of CPU),
185 s for the test step and 187 s for `signoff run`, which ended in
SIGNOFF PASS. The longest job was dfxtp_1 at tt_025C_1v40, 703 s of wall
time, and the nine combinational jobs took 893 s of CPU together. CI is
inside its 25 minutes on 2 quiet cores on this machine, and
acvex:ci:budget has left signoff/pending.

The same run on commit 5a9bd5e, whose interval check runs 183 points on a
grid of 9 by 8 and judges each cell on its error surface (Section 3), took
28 min 7 s with the other six cores idle: 1,321 s for the main command
(2,591 s of CPU), 192 s for the test step and 173 s for `signoff run`,
which ended in SIGNOFF PASS. The nine combinational jobs took 1,237 s of
CPU together and dfxtp_1 at tt_025C_1v40 747 s of wall time. The 25
minutes of the CI budget are not met, and acvex:ci:budget stands in
signoff/pending again.

## 9. Operand traces

`acvex trace` writes the operand traces that the calculator and the
transistor-level reference are to replay. A trace is text: a header of
comment lines (`# key: value`) that names the generator, its arguments, the
seed and the counts, then one operation a line with both operands in
hexadecimal. The reader refuses a file without the `# acvex trace` line or
without generator, width, seed or operations in its header, a header field
that it does not know, is given twice or does not parse whole (a width of
`8.5` or `8 bits`, operations of `4abc`, a seed of `banana`), a line that
is not two hexadecimal operands, an operand out of range for the width and
an operation count that differs from the header's, each with the file and
line. The writer puts every argument into the header as it was given, so
`--keep 0.8125` and `--keep 0.812` give different headers.
Every draw comes from std::mt19937_64 with a fixed seed, and bounded draws
use rejection, so the same arguments give the same file byte for byte.

The generators are given below.

| Kind         | Construction                                                                 |
|--------------|------------------------------------------------------------------------------|
| Tiled        | The plane [0, 2^w) by [0, 2^w) is cut into n by n tiles with edges at floor(i 2^w / n), and one uniform point is drawn in each tile, row by row (N = n^2). n above 2^w is refused. |
| Permutation  | A Fisher-Yates shuffle of the tiled trace, with the seed of the tiled trace plus one, two and on. A shuffle whose order equals the tiled trace's or an earlier permutation's is passed over, so every permutation differs from the rest, and each header gives its seed. At most 1,000 seeds are passed over, and a tiled trace with too few orders for the permutations asked (one tile, or 24 permutations of four tiles) is refused. The last permutation's header says `held_out: yes`. |
| Correlated   | Each result bit keeps its previous value with probability c, else flips, so c = 0.5 is uncorrelated. The operands are then drawn: for the adder (w + 1 result bits) a is uniform over the range that gives the result and b is the result less a, and for the XOR unit a is uniform and b = a ^ result. The first result is uniform over the results that some operand pair gives. |

The adder's result 2^(w+1) - 1 (511 for w = 8) has no operand pair. It is
drawn again from the same previous result, at most 1,000 times an operation,
and the header counts the redraws. A keep share of 0 flips every bit, so a
result of 0 always asks for 511, and such a trace fails with a message that
names the keep share and the seed. The rejected result has every bit at 1,
so the redraws lower the share of 1 of every result bit alike, and no one
bit more than another. At c = 0.5 every proposal is uniform over the 512
sums, and the rejection leaves each bit at 1 with probability 255/511
(0.4990). A run of `acvex trace --kind correlated --unit adder --keep 0.5
--operations 3000000 --seed 1` on 2026-12-21 gave every bit of the 9-bit
sum at 1 in 0.4983 to 0.4993 of the operations, within 2.5 standard errors
(0.00029) of 0.4990, and the test CorrelatedTrace.RedrawBiasIsEvenAcrossTheBits
holds each bit of that run within four. Each header gives the range of the
share of 1 over the result bits (`ones_share`).

At narrow widths the redraws also move the kept share, because the rejected
result is a larger share of the sums. At keep 0.5 a run of 200,001
operations of the adder gives a kept share of 0.555 at width 1. The program
measures that shift for the width and keep share asked, from such a run
with seed 1, and refuses a trace whose shift exceeds three binomial
standard errors of its own kept share, 3 sqrt(c (1 - c) / ((N - 1) b)). At
w = 8 and c = 0.5 to 0.9 no trace of the sets below comes near it.

The trace sets are made by make, with the arguments below and w = 8.

| Target        | Tiles    | Permutations | Correlated traces              | Seeds                           |
|---------------|----------|--------------|--------------------------------|---------------------------------|
| `traces-ci`   | 22 by 22 | 5            | adder and XOR at c = 0.8, 484 operations | 101 (tiles), 28 (adder), 38 (XOR) |
| `traces-full` | 45 by 45 | 10           | adder and XOR at c = 0.5 to 0.9, 2,025 operations | 101 (tiles), 25 to 29 (adder), 35 to 39 (XOR) |

The files of `make traces-ci traces-full`, run on 2026-12-20 and again on
2026-12-21 with the repaired generator (the same files, every permutation of
seed 101 already distinct), are measured below. Every tile of both tiled traces
held exactly one point (484 of 484 and 2,025 of 2,025). The kept share is
the share of result bits equal to the bit of the result before.

| Set  | Unit  | c   | Kept share | Redraws |
|------|-------|-----|------------|---------|
| ci   | adder | 0.8 | 0.7941     | 0       |
| ci   | XOR   | 0.8 | 0.7961     | 0       |
| full | adder | 0.5 | 0.5029     | 7       |
| full | adder | 0.6 | 0.6031     | 5       |
| full | adder | 0.7 | 0.6974     | 0       |
| full | adder | 0.8 | 0.8042     | 2       |
| full | adder | 0.9 | 0.8987     | 0       |
| full | XOR   | 0.5 | 0.4969     | 0       |
| full | XOR   | 0.6 | 0.6012     | 0       |
| full | XOR   | 0.7 | 0.7083     | 0       |
| full | XOR   | 0.8 | 0.8011     | 0       |
| full | XOR   | 0.9 | 0.8993     | 0       |

The standard error of a kept share is sqrt(c (1 - c) / ((N - 1) b)) for N
operations of b result bits, 0.0022 to 0.0039 on the full set. Every share
above lies within three standard errors of its c.
