# Time Step and Slew Grid at Falling Supply

This report covers the run `make lowvdd` of 2026-12-20 on the sources of
commit 177536e, on 2 of the 8 cores of this machine beside other runs. It
characterised inv_1 and xor2_1 at tt_025C_1v80, tt_025C_0v90, tt_025C_0v70
and tt_025C_0v60, one job a cell over the four corners in that order, with
`--step-check`. These corners belong to no library set, and no library was
written from them.

## 1. Method under test

The maximum step is a twentieth of the smaller of the output slew and the
delay, the delay floored at half the chain stage delay. Four guard sources
put 19 breakpoints inside each input ramp and 50 over half a chain stage
delay after it. The slew index holds 5 ps, 50 ps and 1.5 ns times k, every
neighbour ratio at most 2.26. Each corner's chain starts from a window of
1 ns times the k of the corner before it. The acvex Characteriser Datasheet,
Sections 1 and 3, gives the rules.

## 2. Cost and memory

The table below gives each corner's figures. CPU is the corner's own, in
the job's cell process, and the ratio is to the same cell's tt_025C_1v80.
Slew points are those of the starting index, and the grid is the largest
final grid of the cell's arcs.

| Cell   | Corner       | k      | Slew points | Largest grid | Transients | CPU     | Ratio | Peak memory |
|--------|--------------|--------|-------------|--------------|------------|---------|-------|-------------|
| inv_1  | tt_025C_1v80 | 1.00   | 9           | 10 by 9      | 283        | 23.3 s  | 1.00  | 78.1 MB     |
| inv_1  | tt_025C_0v90 | 26.06  | 13          | 14 by 8      | 310        | 45.8 s  | 1.97  | 84.6 MB     |
| inv_1  | tt_025C_0v70 | 449.45 | 16          | 18 by 8      | 382        | 79.5 s  | 3.41  | 91.9 MB     |
| inv_1  | tt_025C_0v60 | 2344.9 | 18          | 19 by 8      | 401        | 50.9 s  | 2.19  | 85.6 MB     |
| xor2_1 | tt_025C_1v80 | 1.00   | 9           | 9 by 8       | 868        | 211.1 s | 1.00  | 80.7 MB     |
| xor2_1 | tt_025C_0v90 | 26.06  | 13          | 14 by 8      | 1193       | 488.4 s | 2.31  | 94.7 MB     |
| xor2_1 | tt_025C_0v70 | 449.45 | 16          | 17 by 8      | 1408       | 497.1 s | 2.36  | 96.6 MB     |
| xor2_1 | tt_025C_0v60 | 2344.9 | 18          | 20 by 8      | 1572       | 526.7 s | 2.50  | 110.5 MB    |

At the lowest corner both cells stay within three times the nominal CPU
(2.19 and 2.50). inv_1 at tt_025C_0v70 takes 3.41 times its nominal CPU.
The transients include the step check's, 36 at tt_025C_1v80 and 32 at the
other corners for inv_1, and 128 at every corner for xor2_1. Whole jobs took 217.6 s (inv_1) and 1741.9 s
(xor2_1) of CPU and peaked at 85.6 MB and 110.5 MB.

For comparison, the characteriser of commit 42b82c4, whose step was a
twentieth of the index slew, ran inv_1 alone at tt_025C_0v70 in 291
transients, 1,161 s of CPU and a peak of 651.5 MB. Its memory followed the
time points of single transients. A 5 ps-row transient ran 1.33 us at a
0.25 ps step, 5.3 million time points, and each saved vector costs about
56 bytes a time point between ngspice's plot and the copies made from it.
The 1.23 GB that the issue reported for that corner was not seen again in
this run. A transient whose stop time over its step bound exceeds 2,000,000
is now refused before it starts.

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
| xor2_1 | tt_025C_1v80 | 0.112 %, 0.114 ps     | B when !A, slew after input fall, 5 ps, 0.5 fF | 0 of 64                    |
| xor2_1 | tt_025C_0v90 | 0.107 %, 1.98 ps      | B when !A, slew after input fall, 39.1 ns, 18.8 fF | 0 of 64                |
| xor2_1 | tt_025C_0v70 | 0.829 %, 209 ps       | B when !A, delay after input rise, 5 ps, 0.5 fF | 2 of 64                   |
| xor2_1 | tt_025C_0v60 | 0.459 %, 585 ps       | B when !A, delay after input rise, 5 ps, 0.5 fF | 0 of 64                   |

The bound is met everywhere but xor2_1 B to X when !A at tt_025C_0v70,
where the delay at 5 ps and 0.5 fF moved from 25.45 ns to 25.24 ns. Its
inner node falls soon after the input ramp while X rises far later, and
the guard's 50 breakpoints over half a stage delay (118 ps apart there) do
not resolve that fall well enough. The miss stands in signoff/pending.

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
| inv_1  | 17.48 % (15.38 ps) | 3.66 % (380.6 ps) | 2.46 % (7.24 ns) | 4.99 % (36.5 ns) |
| xor2_1 | 4.68 % (14.01 ps)  | 4.38 % (273.5 ps) | 4.97 % (5.82 ns) | 4.88 % (31.6 ns) |

A percentage over 5 % comes from a check within 2 ps. At the low corners the
largest errors lie just under 5 %, so the refinement stopped there, as its
rule allows.
