# Datapath Set at tt_025C_1v40

This report covers the corner tt_025C_1v40 of the run `make datapath
DATAPATH_CORNERS="tt_025C_1v80 tt_025C_1v40"` of 2026-12-20 on the sources of
commit 51b9373, on the 8 cores of this machine beside other runs (the
clock-axis run of the acvex Characteriser Datasheet, Section 8.5.1). The
corner was cut from the CI sample by that commit and is built outside CI.
The library of the corner was not written, so neither `make offgrid` nor
`signoff run signoff/datapath_1v40.toml` ran on it.

## 1. Cells

The nine combinational cells were written at k = 1.79. The table below gives
each cell's arcs, its largest final grid, the largest interval-check error
over its arcs in percent of the direct value and in time (the two can come
from different checks), its transients and its CPU at this corner.

| Cell     | Status  | Arcs | Largest grid | Largest check error  | Transients | CPU     |
|----------|---------|------|--------------|----------------------|------------|---------|
| inv_1    | written | 1    | 9 by 8       | 4.65 % (22.13 ps)    | 195        | 11.1 s  |
| buf_1    | written | 1    | 9 by 8       | 3.21 % (13.53 ps)    | 195        | 25.8 s  |
| nand2_1  | written | 2    | 9 by 8       | 4.12 % (23.98 ps)    | 390        | 28.7 s  |
| nor2_1   | written | 2    | 9 by 8       | 4.16 % (22.91 ps)    | 390        | 40.1 s  |
| xor2_1   | written | 4    | 9 by 8       | 4.81 % (23.06 ps)    | 780        | 185.9 s |
| xnor2_1  | written | 4    | 9 by 8       | 3.14 % (20.79 ps)    | 780        | 171.3 s |
| maj3_1   | written | 6    | 10 by 8      | 4.21 % (21.16 ps)    | 1192       | 441.1 s |
| a21oi_1  | written | 5    | 9 by 8       | 4.57 % (23.90 ps)    | 975        | 138.9 s |
| o21ai_0  | written | 5    | 9 by 8       | 4.07 % (27.26 ps)    | 975        | 100.3 s |
| dfxtp_1  | failed  |      |              |                      | 16574      | 4572.1 s |

## 2. dfxtp_1

The clock index started at 20, 50 and 150 ps and the CLK-to-Q table's last
slew, 2.68 ns. The job wrote its CLK-to-Q tables (9 by 8, largest check
error 1.56 %) and refined setup_rising to 15 data by 10 clock points in 4
rounds, with a largest centre error of 2.75 ps over 380 centre searches. Its
noise floor was 0.071 ps (61.351 ps at the job's step against 61.280 ps at
half of it). The hold_rising table took 9,126 trials, and the job stopped
before it recorded that table's grid.

The job then failed in the pulse width table. The low pulse search at the
5 ps data transition and a 27.5 ps clock, a new interval centre, took its
first bracket from the width already found at the 2.68 ns clock, moved
outward to a low pulse of 1852.08 ps and stopped there, because such a pulse
leaves the preconditioning phase too short. The cell was therefore left out,
and the merge of the corner's library stopped. The first bracket of a pulse
width search now comes from the nearest clock transitions already searched
(neighbourBracket, tested in test_constraint.cc), and the corner is to be
built again. Until then the corner and the review point of
tests/cases/review_points.txt at this corner stand in signoff/pending.

## 3. Cost

The dfxtp_1 job took 4587.0 s of CPU and 4614.9 s of wall time before it
failed, 16,574 transients (6,896 setup and 9,126 hold trials, 212 CLK-to-Q
transients). The same job of commit ea66c7c, with a clock index that ended
at 150 ps, took 918.7 s and 3,350 transients in a run of `make datapath` on
that commit the same day.
