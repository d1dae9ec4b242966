# Datapath Set at tt_025C_1v40

This report covers the corner tt_025C_1v40 of the run `make datapath
DATAPATH_CORNERS="tt_025C_1v80 tt_025C_1v40"` of 2026-12-21 on the sources of
commit 4f0bbb5, on 6 of the 8 cores of this machine while CI ran on the
other two. The corner was cut from the CI sample by commit 51b9373 and is
built outside CI. `make offgrid DATAPATH_CORNERS="tt_025C_1v80
tt_025C_1v40"` and `signoff run signoff/datapath_1v40.toml` then ran on the
written library.

The corner was built again in the 25 C ladder run of commit a345c54, with
every constraint arc of dfxtp_1 written. That library passed `signoff run
signoff/datapath_1v40.toml` and `make offgrid`, the review point included,
and is given in the report Datapath Set on the 25 C Ladder. The sections
below are the earlier run's. Since commit 8668476 the corner is in the CI
sample again and signoff/datapath.toml signs it off on every landing;
signoff/datapath_1v40.toml, which this report names, was removed then.

## 1. Cells

The nine combinational cells were written at k = 1.79. The table below gives
each cell's arcs, its largest final grid, the largest interval-check error
over its arcs in percent of the direct value and in time (the two can come
from different checks), its transients and its CPU at this corner.

| Cell     | Status  | Arcs | Largest grid | Largest check error  | Transients | CPU     |
|----------|---------|------|--------------|----------------------|------------|---------|
| inv_1    | written | 1    | 9 by 8       | 4.65 % (22.13 ps)    | 195        | 6.0 s   |
| buf_1    | written | 1    | 9 by 8       | 3.15 % (13.53 ps)    | 195        | 12.7 s  |
| nand2_1  | written | 2    | 9 by 8       | 4.13 % (23.98 ps)    | 390        | 17.9 s  |
| nor2_1   | written | 2    | 9 by 8       | 4.16 % (22.91 ps)    | 390        | 20.5 s  |
| xor2_1   | written | 4    | 9 by 8       | 4.80 % (23.06 ps)    | 780        | 97.6 s  |
| xnor2_1  | written | 4    | 9 by 8       | 3.14 % (20.85 ps)    | 780        | 88.1 s  |
| maj3_1   | written | 6    | 10 by 8      | 4.21 % (21.16 ps)    | 1192       | 189.8 s |
| a21oi_1  | written | 5    | 9 by 8       | 4.58 % (23.86 ps)    | 975        | 67.8 s  |
| o21ai_0  | written | 5    | 9 by 8       | 4.07 % (27.27 ps)    | 975        | 65.6 s  |
| dfxtp_1  | CLK-to-Q only | 1 | 9 by 8   | 1.57 % (11.56 ps)    | 8325       | 2561.3 s |

## 2. dfxtp_1

The job completed at this corner. Its CLK-to-Q tables (9 by 8) were
written. Its setup_rising and hold_rising tables were refined and its
pulse width table was not run, because the noise floor came out at 2.00 ps,
over the 1 ps limit, and the rule of the datasheet's Section 5.2 leaves
every constraint arc of the corner out at such a floor. The two searches of
the floor are given below.

| Search                                              | Job's step  | Half the step | Change  |
|-----------------------------------------------------|-------------|---------------|---------|
| setup, stored 1, middle data transition, 150 ps clock | 61.263 ps | 61.257 ps     | 0.006 ps |
| hold, stored 1, 2.68 ns data and 2.68 ns clock      | -762.857 ps | -760.860 ps   | 1.997 ps |

The earlier floor, taken at the 150 ps clock alone, would have passed at
0.006 ps and written tables whose slowest entries move by 2 ps when the
step is halved. The outer step of a fortieth of the estimate scales with k
like every step of the job, and at this corner it does not resolve the
slowest data and clock ramps to 1 ps. setup_rising, hold_rising and
min_pulse_width stand in signoff/pending as
acvex:omitted:sky130_fd_sc_hd__dfxtp_1/tt_025C_1v40/ARC with this floor.

## 3. Checks

`signoff run signoff/datapath_1v40.toml` ended in SIGNOFF PASS (3 passed;
not applicable: lock, reference, spec, rebuilt, goals, faults). `make
offgrid` passed at tt_025C_1v80 (worst 2.37 ps, the low pulse at a 706.27 ps
clock) and failed at tt_025C_1v40 on the review point of
tests/cases/review_points.txt, whose hold_rising fall_constraint table is
left out at this corner, so the point could not be searched, and it stood
in signoff/pending as acvex:review:dfxtp_1_hold_1v40 until the ladder run
of commit a345c54.

## 4. Cost

The dfxtp_1 job took 2561.3 s of CPU and 2616.5 s of wall time, 8,325
transients (4,122 setup and 3,956 hold trials, 212 CLK-to-Q transients and
34 noise floor trials) over 7,793,286 time points, and peaked at 554 MB. The
same job of commit 51b9373 took 4587.0 s and 16,574 transients before it
failed in the pulse width table, which this run did not reach.
