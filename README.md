# acvex

acvex characterises sky130_fd_sc_hd cells with its own ngspice runs and writes
one Liberty library per corner. The libraries are to feed an event-driven
delay calculator that predicts, bit by bit, which outputs of a small
registered datapath latch wrong values when Vdd is lowered under a fixed
clock, after the bit-level history-based error model. This release holds the
characteriser and its first library set, the cells of the datapath list
(inv_1, buf_1, nand2_1, nor2_1, xor2_1, xnor2_1, maj3_1, a21oi_1, o21ai_0
and the register dfxtp_1) at tt_025C_1v80 and, built outside CI, at every
step of the 25 C ladder down to 0.40 V, the Vmin probe that finds the
ladders, the registered adder and XOR unit mapped onto it, and the operand
trace generators. What is not built yet is listed in signoff/pending.

The characteriser is a C++17 program, `acvex`, linked against libngspice
through its shared API. Each job loads the sky130A tt models once, derives the
cell's timing arcs from its Liberty function by the Boolean difference, and
measures delay, slew and input capacitance tables on index grids that it
refines until interpolation agrees with direct simulation. Each input edge
is simulated from the cell's DC operating point. Each table is compared with
direct runs at the centre of every grid cell and at the midpoint of every
interval on each grid line. Each cell is judged on the error surface through
its centre and edge midpoints, and where that error exceeds both 5 % of the
delay and 2 ps anywhere in the cell, the interval of its larger part is
split. A
register's setup, hold and pulse width are found by a bracketing search on
the offset, each trial preconditioned with the opposite value. The job
first settles its outer time step
by the noise floor, a step that grows as the square root of k and is halved
while the floor is over 0.5 ps, and its constraint tables are refined and
checked off the grid to 3 ps. The
method and the measured results are given in the acvex Characteriser
Datasheet.

## 1. Set-up and use

The two commands below do all the work on a fresh machine of this kind. The
first installs the Debian packages that the build uses and then runs the
main job on the default sample on every core of the machine: it builds the
program, characterises the cells one job per cell and temperature, merges
the libraries into build/lib/datapath/, maps the registered adder and XOR
unit with Yosys and ABC onto every library written, proving each netlist
equal to its RTL, and writes the CI operand traces to build/trace/ci/. The
second builds and runs the unit tests and the flow checks on the written
libraries, among them the off-grid check of the setup, hold and pulse
width tables and of the listed delay points (`make offgrid`, which can also
run alone).

```
apt-get update && apt-get install -y cmake g++ make gawk time coreutils grep patch libeigen3-dev libgtest-dev nlohmann-json3-dev && make
make test
```

A job count given on the command line (`make -j 2 datapath`) replaces the
default. `LAUNCH` prefixes every characterisation job, for example
`LAUNCH="srun -c1"` on a Slurm cluster.

CI runs `bash .ci/run`, which runs the same two commands and then signs the
libraries off.

## 2. Tools

The tools in the table below must be on the machine. None of them is copied
into this repository.

| Tool      | Use                                                          |
|-----------|--------------------------------------------------------------|
| libngspice | ngspice 45 shared library in /usr/local (NGSPICE_ROOT in CMake), the build that `signoff` also runs |
| ngspice   | batch runs of the plain decks in the flow checks              |
| patch     | applies the planted fault of tests/faults/ in signoff's copy  |
| sky130A   | device models (libs.tech/combined) and sky130_fd_sc_hd views under PDK_ROOT (default /opt/pdk) |
| signoff   | the project's sign-off of the written Liberty                 |
| yosys, yosys-abc | mapping onto the written libraries and its equivalence proof (`make map`) |

CMake finds libngspice as ngspice/sharedspice.h and libngspice.so under
NGSPICE_ROOT, which defaults to /usr/local, and sets the run path to it.

## 3. Sign-off

`signoff run signoff/datapath.toml` re-simulates the written libraries and
judges their logic, Liberty syntax, arcs, capacitances and distance from the
kit's own tables. It also plants the fault of tests/faults/master_latch.patch
in a copy of the project, which `make offgrid` must catch. Only a last line
of SIGNOFF PASS is signed off. Open items stand in signoff/pending, which CI
prints.

The default corner list of the make file is the CI sample, the datapath set
at tt_025C_1v80 and tt_025C_1v40, so that a lowered supply is signed off on
every landing.

The set on the 25 C ladder, from 1.80 V down to the Vmin that `make probe`
finds, is built and signed off outside CI by the commands below (Section
9), with its report
Datapath Set on the 25 C Ladder in doc/results. dfxtp_1's runs on the
ladder at the square-root step are reported in dfxtp_1 on the 25 C Ladder
at the Square-Root Step:

```
make probe
make datapath map DATAPATH_CORNERS="tt_025C_1v80 tt_025C_1v70 ... tt_025C_0v40" \
     DATAPATH_SIGNOFF=datapath_ladder K_ESTIMATES=build/probe/k.csv
make offgrid DATAPATH_CORNERS="tt_025C_1v80 ... tt_025C_1v00" K_ESTIMATES=build/probe/k.csv
signoff run signoff/datapath_ladder.toml
```

`make offgrid` is named for the steps whose library holds a constraint
table, because a step with none fails its check with no point checked.

## 4. Layout

| Path        | Contents                                               |
|-------------|--------------------------------------------------------|
| src/spice   | libngspice session and deck templates                  |
| src/liberty | Liberty reader, header, tables, writer and merge       |
| src/char    | functions, arcs, measurement, grids, register trials and searches, off-grid check, Vmin probe, jobs |
| src/trace   | operand trace generators, writer and reader            |
| cells/      | cell templates (Liberty cell groups with pins and functions), the probe's register list |
| decks/      | SPICE deck templates                                   |
| signoff/    | signoff configuration and the pending list             |
| tests/      | unit tests, flow checks, cases/ (own inputs), faults/ (planted faults) |
| src/map     | mapping: Yosys and ABC runs and their judgement        |
| rtl/        | registered datapaths (adder8, xor8)                     |
| synth/      | Yosys script templates of the mapping and its equivalence proof |
| doc/        | datasheet, design review table, Liberty sample, reports of runs outside CI (results/) |

## 5. Mapping

`make map` maps the registered designs rtl/adder8.v (8-bit adder, 9-bit sum)
and rtl/xor8.v (8-bit exclusive-or) onto every written library, one make
target per library, and writes to build/map/SET/CORNER/. Both designs
register their operands and their result, so an operation launched at one
clock edge is captured at the next. The designs mapped onto the nominal
datapath library (tt_025C_1v80) are copied to build/map/DESIGN.v for
OpenSTA and build/map/DESIGN.json for the calculator. Each target runs the
command below.

```
acvex map --lib LIB --out DIR [--logic-lib LIB2] [--designs adder8,xor8]
          [--rtl-dir rtl] [--script synth/map.ys] [--equiv-script synth/equiv.ys]
```

LIB is read with the project's Liberty reader, then by `yosys-abc -c
"read_lib LIB"`, and then each design is mapped by Yosys with synth/map.ys,
whose `{name}` fields are filled as in the deck templates. The script runs
synth, dfflibmap and abc, and writes DIR/DESIGN.v and DIR/DESIGN.json. A
library of registers alone maps the registers through `dfflibmap` and
needs LIB2, the logic library of the same corner, for the logic. ABC refuses
a library without combinational cells, so the ABC read is skipped for such a
library and the output says so.

Each mapped netlist is then proved equal to its RTL by synth/equiv.ys. The
script reads the cells with their Liberty functions, builds a miter of RTL
and netlist, and runs a SAT temporal induction from all registers at zero,
so every operand pair at every cycle is covered. The induction is held to
8 steps.

The check fails on any condition in the table below. The exit status is 0
on a pass, 1 on a failed check and 2 on a usage error, which includes a
registers-only library given without `--logic-lib`.

| Step         | Fails on                                                          |
|--------------|-------------------------------------------------------------------|
| Liberty read | a missing or unreadable file, a library without cells, a library without a flip-flop |
| ABC read     | a line with an error or warning, a non-zero exit, a signal, no `Library ... has N cells` line |
| Yosys run    | a line holding `Warning:`, `ERROR` or `Error:`, a non-zero exit, a signal, a run longer than 600 s |
| Netlist      | no JSON netlist, one that cannot be parsed, a top module without cells, a cell type that is not in the libraries given (Yosys internal cells included) |
| Statistics   | no `stat` chip area for the top module, or one that differs from the sum of the Liberty areas |
| Equivalence  | a warning or error line, a non-zero exit, a failed base case or induction, no line that reports the induction proven |

A design that instantiates a cell which the library lacks stops at Yosys's
hierarchy check, whose error names the cell.

synth/map.ys leaves the gate mapping to the abc pass and gives it Yosys's
default ABC script less scorr and dretime. Those two steps work on
flip-flops, which the abc pass never hands to ABC, and scorr prints a warning
on every network without them. DIR/summary.json holds the cell counts and
area of each design. Each check runs Yosys and ABC with TERM=xterm and a
short TMPDIR of its own under /tmp, removed afterwards. The abc pass of Yosys
hangs where TERM is unset or dumb and TMPDIR is long, and Yosys caches every
library it reads under TMPDIR, where a library rewritten at the same path was
seen to be mapped from the stale copy.

## 6. Off-grid check

`make offgrid` searches every setup, hold and pulse width table of each
register directly at points that no table holds, one make target per
register and corner, and writes to build/offgrid/CELL.CORNER/. Each target
runs the command below against the library as it stands, and remakes
nothing.

```
acvex offgrid --cell cells/dfxtp_1.lib --deck decks/register.sp --header HEADER.json
              --corners CORNER --run DIR --library build/lib/datapath
              --char-run build/run/dfxtp_1.CORNER
              --netlist CELL.spice --chain-netlist INV.spice [--pending signoff/pending] [--seed N]
              [--points tests/cases/review_points.txt]
```

The direct searches run at half the outer step that the characterisation
settled at that corner, read from the summary.json of its run folder, and
to a resolution of 0.05 ps, so that a direct value carries little of the
step error that the table's own searches may hold. A corner whose summary
gives no settled step fails the check.

Every point is printed with its table value, its direct value and the error,
then a PASS or FAIL line that names the worst point. The bound is 3 ps. A
point over it, a failed search or a missing table fails the check (exit
status 1), unless signoff/pending holds the arc as
acvex:omitted:CELL/CORNER/ARC. `--seed` draws other points, as a review
does.

`make offgrid` also runs the delay points of tests/cases/delay_points.txt,
one target per combinational cell and corner that the file names among the
corners built. Each line gives the cell, corner, output, related pin, when
condition ('-' for none), table, input transition in ps and load in fF.
Each point is run directly in the characteriser's deck, once with the step
that a grid point would take and again at half that step with twice the
guard points, and the finer run is compared with the bilinear value of the
written table. The bound is the tables' own, 5 % or 2 ps, whichever is
larger, and a point over it, a failed run, a missing arc or table, or a
point outside the table's grid fails the check.

```
acvex offgrid --cell cells/o21ai_0.lib --header HEADER.json --corners CORNER --run DIR
              --library build/lib/datapath --points tests/cases/delay_points.txt
              --netlist CELL.spice --chain-netlist INV.spice
```

## 7. Operand traces

`make traces-ci` writes the CI trace set to build/trace/ci/ and `make
traces-full` the full set to build/trace/full/, each through the commands
below. The generators and the measured files are given in Section 9 of the
datasheet.

```
acvex trace --kind tiled --out DIR [--width 8] [--tiles 22] [--permutations P] [--seed S]
acvex trace --kind correlated --unit adder|xor --keep C --out FILE [--width 8]
            [--operations N] [--seed S]
```

The first writes DIR/tiled.trace and DIR/permutation_1.trace to
DIR/permutation_P.trace, the last held out, every permutation a different
order. The set is written into a new folder beside DIR and swapped in whole,
so a failed run leaves an earlier set as it was and a rerun leaves none of
its files behind; a DIR that holds anything other than such a set is
refused. The second writes one trace whose result bits keep their value with
probability C, written beside FILE and renamed onto it. The same arguments
give the same file byte for byte. Every number is parsed whole and checked
against its range (the table below), and anything else is a usage error
with exit status 2.

| Option           | Range                                              |
|------------------|----------------------------------------------------|
| `--width`        | 1 to 32                                            |
| `--tiles`        | 1 to 2^width, at most 3,162                        |
| `--permutations` | 0 to 1,000, and fewer than the tiled trace's other orders |
| `--operations`   | 1 to 10,000,000                                    |
| `--keep`         | a decimal from 0 to 1, written to the header as given |
| `--seed`         | 0 to 2^64 - 2,001                                  |

A correlated trace whose width lets the redraws move the kept share by more
than three binomial standard errors of a trace of that length is refused
(Section 9 of the datasheet).

## 8. Low-supply method run

`make lowvdd` characterises inv_1 and xor2_1 at tt_025C_1v80, tt_025C_0v90,
tt_025C_0v70 and tt_025C_0v60 into build/lowvdd/, outside every library set,
with the first and last slew rows of every grid run again at half the step
(`--step-check`). It shows the time step and the slew index at falling
supply, and its report is Time Step and Slew Grid at Falling Supply, in
doc/results. The jobs run the
command below, whose other options are these.

```
acvex char --cell CELL.lib --header HEADER.json --corners C1,C2 --run DIR --lib DIR
           --netlist CELL.spice --chain-netlist INV.spice [--k-estimates K.csv]
           [--decks-only] [--chain-only] [--step-check] [--registers registers.csv]
```

| Option          | Effect                                                        |
|-----------------|---------------------------------------------------------------|
| `--k-estimates` | first chain window of each corner from its k in a `corner,k` file |
| `--chain-only`  | measures k at every corner and stops                          |
| `--step-check`  | runs the first and last slew rows again at half the step; a move over 0.5 % and 0.1 ps fails |
| `--decks-only`  | writes the filled decks and stops                             |
| `--registers`   | the register list, whose storage column names the node that a register's state source sets, where a register is preset rather than preconditioned |

## 9. Vmin probe

`make probe` decides Vmin per temperature at transistor level. One job a
register of cells/registers.csv (dfxtp_1, dfrtp_2, sdfxtp_1, edfxtp_1,
dlxtp_1, dlclkp_1) and temperature (-40, 25 and 125 C) measures k with the
inverter chain, then clocks the register with a period of 2,000 times its
nominal clock-to-output delay times k, doubled at most four times, at every
0.10 V step from 1.80 V down until a step fails. Its rows go to
build/probe/CELL.TEMP/probe.csv, and `acvex vmin` joins them into
build/probe/vmin.csv and writes the ladders to build/corners.mk as make
variables (`VMIN_025C`, `LADDER_025C`, `LADDER_CORNERS`), and the k of every
step to build/probe/k.csv. A characterisation job that starts on a low
corner needs that k for its first chain window: `K_ESTIMATES=build/probe/k.csv`
passes it to every job. The 25 C ladder is built with
`make datapath DATAPATH_CORNERS="..." DATAPATH_SIGNOFF=datapath_ladder
K_ESTIMATES=build/probe/k.csv`, the corners being `LADDER_025C`, and signed
off by signoff/datapath_ladder.toml; DATAPATH_SIGNOFF names the
configuration whose pending rows leave a failed cell out. `make probe-ci`,
part of `make test`, runs dfxtp_1 at tt_025C_0v60 alone. The method and the
ladders found are in Section 3.1 of the datasheet.

```
acvex probe --cell CELL --registers cells/registers.csv --header HEADER.json
            --temperature T --run DIR --netlist CELL.spice --chain-netlist INV.spice
            [--from V] [--to V]
acvex vmin --registers cells/registers.csv --header HEADER.json --temperatures -40,25,125
           --rows A.csv,B.csv --out vmin.csv --corners-mk corners.mk
```
