# Time Step and Slew Grid at Falling Supply

This report covers the run `make lowvdd` of 2026-12-20 on the sources of
commit 279a8df, two jobs on 3 of the 8 cores of this machine beside other
runs. It characterised inv_1 and xor2_1 at tt_025C_1v80, tt_025C_0v90,
tt_025C_0v70 and tt_025C_0v60, one job a cell over the four corners in that
order, with `--step-check`. These corners belong to no library set, and no
library was written from them. An earlier run of the same target on commit
177536e, before the stop condition and the denser guard, is quoted where
the two differ.

## 1. Method under test

The maximum step is a twentieth of the smaller of the output slew and the
delay, the delay floored at half the chain stage delay. Six guard sources
put 19 breakpoints inside each input ramp and 100 over half a chain stage
delay after it. Each edge ends once its output lies within 0.5 % of its new
rail after the input ramp. The slew index holds 5 ps, 50 ps and 1.5 ns
times k, every neighbour ratio at most 2.26. Each corner's chain starts from
a window of 1 ns times the k of the corner before it. The acvex
Characteriser Datasheet, Sections 1 and 3, gives the rules.

## 2. Cost and memory

The table below gives each corner's figures. CPU is the corner's own, in
the job's cell process, and the ratio is to the same cell's tt_025C_1v80.
Slew points are those of the starting index, and the grid is the largest
final grid of the cell's arcs.

| Cell   | Corner       | k       | Slew points | Largest grid | Transients | CPU     | Ratio | Peak memory |
|--------|--------------|---------|-------------|--------------|------------|---------|-------|-------------|
| inv_1  | tt_025C_1v80 | 1.00    | 9           | 10 by 9      | 299        | 11.3 s  | 1.00  | 80.2 MB     |
| inv_1  | tt_025C_0v90 | 26.06   | 13          | 14 by 8      | 322        | 10.2 s  | 0.91  | 83.5 MB     |
| inv_1  | tt_025C_0v70 | 449.45  | 16          | 18 by 8      | 394        | 14.5 s  | 1.28  | 83.8 MB     |
| inv_1  | tt_025C_0v60 | 2344.94 | 18          | 19 by 8      | 413        | 9.5 s   | 0.84  | 85.2 MB     |
| xor2_1 | tt_025C_1v80 | 1.00    | 9           | 9 by 8       | 916        | 86.0 s  | 1.00  | 86.6 MB     |
| xor2_1 | tt_025C_0v90 | 26.06   | 13          | 14 by 8      | 1241       | 144.7 s | 1.68  | 103.4 MB    |
| xor2_1 | tt_025C_0v70 | 449.45  | 16          | 17 by 8      | 1456       | 146.1 s | 1.70  | 153.1 MB    |
| xor2_1 | tt_025C_0v60 | 2344.94 | 18          | 20 by 8      | 1620       | 154.1 s | 1.79  | 199.2 MB    |

Both cells stay within twice their nominal CPU at every corner. The
transients include the step check's, 36 at tt_025C_1v80 and 32 at the other
corners for inv_1, and 128 at every corner for xor2_1. Whole jobs took
66.3 s (inv_1) and 549.4 s (xor2_1) of CPU, against 217.6 s and 1741.9 s in
the run on commit 177536e, and peaked at 85.2 MB and 199.2 MB. The peak of
xor2_1 grew from 110.5 MB with the denser guard. `acvex runstats` prints
the transients and time points of each job, corner and kind of run.

For comparison, the characteriser of commit 42b82c4, whose step was a
twentieth of the index slew, ran inv_1 alone at tt_025C_0v70 in 291
transients, 1,161 s of CPU and a peak of 651.5 MB. A transient whose stop
time over its step bound exceeds 2,000,000 is refused before it starts.

## 3. Convergence

The step check ran the 5 ps row and the last slew row of every final grid
again at half the step and with twice the guard's breakpoints. The largest
move of each cell and corner is given below.

| Cell   | Corner       | Largest move          | Figure, slew, load                           | Points over 0.5 % and 0.1 ps |
|--------|--------------|-----------------------|----------------------------------------------|------------------------------|
| inv_1  | tt_025C_1v80 | 0.056 %, 0.331 ps     | slew after input rise, 1.5 ns, 80 fF         | 0 of 18                      |
| inv_1  | tt_025C_0v90 | 0.093 %, 5.28 ps      | slew after input rise, 39.1 ns, 2.13 fF      | 0 of 16                      |
| inv_1  | tt_025C_0v70 | 0.069 %, 76.0 ps      | slew after input rise, 674 ns, 18.8 fF       | 0 of 16                      |
| inv_1  | tt_025C_0v60 | 0.096 %, 628 ps       | slew after input fall, 3.52 us, 4.40 fF      | 0 of 16                      |
| xor2_1 | tt_025C_1v80 | 0.109 %, 0.114 ps     | B when !A, slew after input fall, 5 ps, 0.5 fF | 0 of 64                    |
| xor2_1 | tt_025C_0v90 | 0.107 %, 1.98 ps      | B when !A, slew after input fall, 39.1 ns, 18.8 fF | 0 of 64                |
| xor2_1 | tt_025C_0v70 | 0.233 %, 58.8 ps      | B when !A, delay after input rise, 5 ps, 0.5 fF | 0 of 64                   |
| xor2_1 | tt_025C_0v60 | 0.108 %, 165 ps       | B when !A, delay after input rise, 5 ps, 0.5 fF | 0 of 64                   |

The bound is met everywhere. In the run on commit 177536e, whose guard put
50 breakpoints over half a stage delay (118 ps apart at tt_025C_0v70),
xor2_1 B to X when !A at tt_025C_0v70 moved 0.829 % (25.45 ns to 25.24 ns)
at 5 ps and 0.5 fF, and 0.459 % at tt_025C_0v60. Its inner node falls soon
after the input ramp while X rises far later. With 100 breakpoints the same
point moved 0.233 % (25.25 ns to 25.19 ns).

Before the guard covered the switching after the ramp, the same arc moved
2.18 % at tt_025C_0v90, 1.31 % at tt_025C_0v70 and 1.47 % at tt_025C_0v60.
A plain deck of that edge at 0.9 V gave 1758 ps with a 42 ps step, 1733 ps
with 21 ps and 1666 ps with 1.3 ps, and 1666.1 ps with a 21 ps step and
breakpoints every 5 ps over the first 300 ps.

## 4. Interval checks

Every arc passed its interval checks at every corner. The largest check
error of each cell in percent of the direct value, and in brackets the
largest in time, are given below. The two can come from different checks.

| Cell   | tt_025C_1v80 | tt_025C_0v90 | tt_025C_0v70 | tt_025C_0v60 |
|--------|--------------|--------------|--------------|--------------|
| inv_1  | 17.48 % (15.38 ps) | 3.67 % (270.0 ps) | 3.40 % (4.77 ns) | 4.99 % (23.9 ns) |
| xor2_1 | 4.68 % (14.01 ps)  | 4.38 % (243.9 ps) | 4.58 % (4.48 ns) | 4.33 % (23.3 ns) |

A percentage over 5 % comes from a check within 2 ps. At the low corners the
largest errors lie just under 5 %, so the refinement stopped there, as its
rule allows.
