# Datapath Set on the 25 C Ladder

This report covers the datapath set (the nine combinational cells and
dfxtp_1) at every step of the 25 C ladder, from tt_025C_1v80 down to the
Vmin that `make probe` found, tt_025C_0v30 (datasheet Section 3.1). The
libraries of this report were built on 2026-12-21 on 8 cores. The nine
combinational jobs, each walking the 16 steps, ran the sources of commit
0d1bce9 and, for the steps from tt_025C_0v40 up, those of commit e86b349,
whose combinational path did not change until commit 3072379 placed an
interval check at every grid-cell centre, which these tables do not have
(datasheet Section 3). dfxtp_1 ran one job a step
with `K_ESTIMATES=build/probe/k.csv` on the program of commit 8668476 (the
trapezoidal register deck at a forty-eighth of the nominal estimate,
datasheet Section 5), six jobs at a time on six cores from 22:50 to 23:27
beside two paired cost runs on the other two. The merge, the mapping,
`make offgrid` and `signoff run signoff/datapath_ladder.toml` then ran with
the make file of the same commit:

```
make datapath map DATAPATH_CORNERS="tt_025C_1v80 ... tt_025C_0v40" DATAPATH_SIGNOFF=datapath_ladder K_ESTIMATES=build/probe/k.csv
make offgrid DATAPATH_CORNERS="tt_025C_1v80 ... tt_025C_1v00" K_ESTIMATES=build/probe/k.csv
```

The earlier runs of dfxtp_1 on this ladder, at the fortieth step and at
the sixtieth step, are given in the report dfxtp_1 on the 25 C Ladder at
the Square-Root Step. The run of commit a345c54 under gear integration at
a seventy-second step, which this one replaces, is compared in Section 4.

## 1. Corners

The library is written at 15 of the 16 steps. The table gives each step's
k, the cells written and left out, the arcs of dfxtp_1 written, the
largest interval-check error over the combinational arcs written, in
percent and in time (a check misses only where both exceed 5 % and 2 ps, so
the largest percent comes from a delay of a few picoseconds and the two
can come from different checks), the arc of signoff's `arcs` check that
came nearest its bound of 5 % or 2 ps, and the CPU of all ten jobs at that
step.

| Corner | k | Cells written | Cells left out | dfxtp_1 arcs written | Largest check error | Largest signoff arc error | CPU |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 10 | none | all | 40.19 % (18.01 ps) | 3.76 % (2.73 ps), xnor2_1 B to Y fall | 743 s |
| tt_025C_1v70 | 1.11 | 10 | none | all | 81.70 % (19.52 ps) | 3.63 % (6.59 ps), a21oi_1 A1 to Y fall | 831 s |
| tt_025C_1v60 | 1.26 | 10 | none | all | 6.97 % (21.42 ps) | 4.06 % (9.02 ps), nand2_1 B to Y fall | 916 s |
| tt_025C_1v50 | 1.473 | 10 | none | all | 5.38 % (23.98 ps) | 3.40 % (6.08 ps), a21oi_1 B1 to Y fall | 1053 s |
| tt_025C_1v40 | 1.789 | 10 | none | all | 4.80 % (27.28 ps) | 3.30 % (31.40 ps), o21ai_0 B1 to Y rise slew | 1326 s |
| tt_025C_1v30 | 2.292 | 10 | none | CLK-to-Q, setup_rising, min_pulse_width | 4.68 % (32.21 ps) | 3.59 % (1.35 ps), xor2_1 B to X fall slew | 1535 s |
| tt_025C_1v20 | 3.177 | 10 | none | CLK-to-Q, min_pulse_width | 5.02 % (41.39 ps) | 3.49 % (9.75 ps), inv_1 rise slew | 1613 s |
| tt_025C_1v10 | 4.988 | 10 | none | CLK-to-Q, min_pulse_width | 4.48 % (60.24 ps) | 3.52 % (66.41 ps), nand2_1 B to Y rise slew | 1707 s |
| tt_025C_1v00 | 9.652 | 10 | none | CLK-to-Q, min_pulse_width | 5.19 % (108.90 ps) | 3.43 % (66.63 ps), o21ai_0 B1 to Y fall slew | 1808 s |
| tt_025C_0v90 | 26.06 | 10 | none | CLK-to-Q only | 4.92 % (274.25 ps) | 4.22 % (163.30 ps), a21oi_1 B1 to Y rise slew | 684 s |
| tt_025C_0v80 | 99.79 | 10 | none | CLK-to-Q only | 4.94 % (1140.80 ps) | 4.79 % (1433.11 ps), a21oi_1 B1 to Y rise slew | 878 s |
| tt_025C_0v70 | 449.4 | 10 | none | CLK-to-Q only | 4.98 % (5256.75 ps) | 4.55 % (1276.93 ps), nor2_1 B to Y fall slew | 958 s |
| tt_025C_0v60 | 2345 | 10 | none | CLK-to-Q only | 5.00 % (26039.15 ps) | 4.51 % (4888.59 ps), nand2_1 A to Y rise slew | 993 s |
| tt_025C_0v50 | 1.748e+04 | 10 | none | CLK-to-Q only | 4.93 % (208002.70 ps) | 3.37 % (23068.15 ps), nand2_1 B to Y rise slew | 1082 s |
| tt_025C_0v40 | 1.966e+05 | 10 | none | CLK-to-Q only | 4.99 % (3380973.75 ps) | 2.52 % (415680.81 ps), maj3_1 A to X fall slew | 1175 s |
| tt_025C_0v30 | 2.579e+06 | 3 | nand2_1, nor2_1, xor2_1, xnor2_1, maj3_1, a21oi_1, o21ai_0 | CLK-to-Q only | 4.74 % (58635620.63 ps) | not judged (no library) | 402 s |

At tt_025C_0v30 the outputs of nand2_1, nor2_1, xnor2_1, a21oi_1 and
o21ai_0 start 1.7 % to 4.4 % of the supply off their rails in the operating
point, over the 1 % rule of datasheet Section 1, and xor2_1 and maj3_1 did
not settle within six window doublings (87 ms). inv_1, buf_1 and dfxtp_1's
CLK-to-Q tables were measured, but no registered design maps onto three
cells, so no library is written at the 25 C Vmin. The step stands in
signoff/pending as datapath_ladder:liberty:tt_025C_0v30/present.

## 2. dfxtp_1

dfxtp_1's CLK-to-Q tables are written at every step. Its noise floor
(datasheet Section 5.2) stayed at 0.12 ps to 0.29 ps at the rule's step
from tt_025C_1v80 to tt_025C_1v00, so no step halved the step or its
search count. Every constraint arc is written from tt_025C_1v80 to
tt_025C_1v40, setup_rising down to tt_025C_1v30 and min_pulse_width down
to tt_025C_1v00. Below that the search count ends the tables while they
still refine. hold_rising, whose table comes last, is left out from
tt_025C_1v30 down, with its error not known where setup took the rest of
the count; setup_rising at tt_025C_1v20 missed by 3.05 ps when the count
ended. From tt_025C_0v90 down the point count allows no halving and the
floor at the step it allows is over 1 ps, so those steps run no table
search. Each arc left out stands in signoff/pending as an acvex:omitted row
with the error given here (the largest miss of the refinement, or the
floor). The table gives the halvings, the settled outer step, the floor,
the table sizes (data by clock points), the searches run against the
step's count, the trials and the CPU of each job.

| Corner | k | Halvings | Outer step | Floor | setup_rising | hold_rising | min_pulse_width | Searches (count) | Trials | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 0 | 6.57 ps | 0.123 ps | 11 x 7 | 11 x 7 | 10 | 332 (1000) | 3502 | 437 s |
| tt_025C_1v70 | 1.11 | 0 | 6.92 ps | 0.157 ps | 11 x 8 | 11 x 8 | 12 | 380 (949) | 4032 | 519 s |
| tt_025C_1v60 | 1.26 | 0 | 7.38 ps | 0.146 ps | 12 x 11 | 12 x 8 | 11 | 483 (890) | 5056 | 648 s |
| tt_025C_1v50 | 1.473 | 0 | 7.97 ps | 0.187 ps | 12 x 11 | 13 x 8 | 13 | 502 (824) | 5440 | 786 s |
| tt_025C_1v40 | 1.789 | 0 | 8.79 ps | 0.197 ps | 13 x 11 | 14 x 10 | 14 | 601 (747) | 6582 | 1058 s |
| tt_025C_1v30 | 2.292 | 0 | 9.95 ps | 0.249 ps | 15 x 14 | left out, count (29.68 ps) | 18 | 660 (660) | 7171 | 1233 s |
| tt_025C_1v20 | 3.177 | 0 | 11.71 ps | 0.264 ps | left out, count (3.05 ps) | left out, count (not known) | 21 | 561 (561) | 6607 | 1308 s |
| tt_025C_1v10 | 4.988 | 0 | 14.67 ps | 0.290 ps | left out, count (89.82 ps) | left out, count (not known) | 28 | 447 (447) | 5412 | 1342 s |
| tt_025C_1v00 | 9.651 | 0 | 20.41 ps | 0.293 ps | left out, count (21.14 ps) | left out, count (not known) | 43 | 321 (321) | 4144 | 1426 s |
| tt_025C_0v90 | 26.05 | 0 | 33.54 ps | 3.25 ps | left out, floor | left out, floor | left out, floor | 4 (195) | 349 | 217 s |
| tt_025C_0v80 | 99.74 | 0 | 81.91 ps | 11.33 ps | left out, floor | left out, floor | left out, floor | 4 (125) | 381 | 347 s |
| tt_025C_0v70 | 449.2 | 0 | 369 ps | 92.3 ps | left out, floor | left out, floor | left out, floor | 4 (125) | 429 | 418 s |
| tt_025C_0v60 | 2345 | 0 | 1.93 ns | 562 ps | left out, floor | left out, floor | left out, floor | 4 (125) | 481 | 469 s |
| tt_025C_0v50 | 1.749e+04 | 0 | 14.4 ns | 3,221 ps | left out, floor | left out, floor | left out, floor | 4 (125) | 543 | 538 s |
| tt_025C_0v40 | 1.967e+05 | 0 | 162 ns | 6,431 ps | left out, floor | left out, floor | left out, floor | 4 (125) | 629 | 537 s |

The floors below tt_025C_0v90 come from searches at steps that the point
count sets, far from the rule's, and they do not fall with k. dfxtp_1 was
not run again at tt_025C_0v30, which has no library.

## 3. Checks

`signoff run signoff/datapath_ladder.toml` ended in SIGNOFF OPEN, open only
on the pending row of tt_025C_0v30, which has no library: liberty 510 of
511 items, logic 150 of 150, arcs 4,093 of 4,093 and reference 1 of 1
passed. The kit ships cells at none of the steps below 1.80 V, so the
reference check compared tt_025C_1v80 alone. `make map` mapped rtl/adder8.v
and rtl/xor8.v onto every written library through dfflibmap and ABC and
proved each netlist equal to its RTL. The library at tt_025C_1v80 is the
same file as the one that the clean-clone CI run of commit a9add33 built
and as the committed sample doc/liberty/datapath/tt_025C_1v80.lib. The one
at tt_025C_1v40 differs from that CI run's in the fifth significant digit
of k (1.78876 against 1.78871) and so in its indexes and values, because
the ladder's chains start from the probe's k (`K_ESTIMATES`) and the CI
sample's from the nominal window; the CI run signed its own off
(SIGNOFF PASS, signoff/datapath.toml).

`make offgrid` ran at every step with a constraint table, at half the
settled step and 0.05 ps, and passed at each. The steps with no constraint
table fail the check with no point checked, so it is not run there. The
review point of tests/cases/review_points.txt at tt_025C_1v40 (hold_rising
fall_constraint at 277.8 ps data and 142.2 ps clock) gave -162.85 ps in the
library against -163.03 ps direct, 0.19 ps. The worst errors and the CPU of
each check are given below.

| Corner | Points | setup_rising | hold_rising | min_pulse_width | CPU |
|---|---|---|---|---|---|
| tt_025C_1v80 | 20 | 1.73 ps | 1.08 ps | 2.27 ps | 116 s |
| tt_025C_1v70 | 20 | 1.10 ps | 1.77 ps | 0.96 ps | 124 s |
| tt_025C_1v60 | 20 | 0.94 ps | 1.15 ps | 1.67 ps | 132 s |
| tt_025C_1v50 | 20 | 1.35 ps | 2.21 ps | 2.18 ps | 142 s |
| tt_025C_1v40 | 21 | 1.10 ps | 1.94 ps | 1.27 ps | 160 s |
| tt_025C_1v30 | 12 | 1.60 ps | left out | 0.88 ps | 120 s |
| tt_025C_1v20 | 4 | left out | left out | 1.51 ps | 88 s |
| tt_025C_1v10 | 4 | left out | left out | 2.63 ps | 122 s |
| tt_025C_1v00 | 4 | left out | left out | 1.43 ps | 144 s |

The floor's hold search at tt_025C_1v40, -760.45 ps at the settled 8.79 ps
step, agreed with the plain deck at a 1 ps step
(LowSupplyHand.FloorHoldAgainstPlainDeck: the deck fails at -760.95 ps and
passes at -760.70 ps, so the search is 0.38 ps over the deck's boundary,
give or take 0.13 ps).

## 4. Cost

The combinational jobs of commit 0d1bce9 took 6,277 s of CPU over the 16
steps on the machine of that run. The longest, maj3_1, took 2,169 s of CPU
and 52 minutes of wall time. The dfxtp_1 jobs of commit 8668476 took
11,283 s over the 15 steps from tt_025C_1v80 to tt_025C_0v40 and ran for
37 minutes of wall time on six cores of this session's slower machine (an
Intel Xeon at 2.0 GHz, on which the combinational jobs of the ladder took
1.9 times their CPU here). Those of commit a345c54, under gear integration
at a seventy-second step, took 28,239 s and 85 minutes beside a CI run and
off-grid checks, so that more jobs ran than the machine has cores. The
CPU of each cell and step is given below, the combinational columns from
the run of commit 0d1bce9 and the dfxtp_1 columns from those of commits
a345c54 and 8668476, except at tt_025C_0v30, which keeps the job of the
first ladder run (commit e8843e0).

| Corner | k | inv_1 | buf_1 | nand2_1 | nor2_1 | xor2_1 | xnor2_1 | maj3_1 | a21oi_1 | o21ai_0 | dfxtp_1, a345c54 | dfxtp_1, 8668476 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 5 s | 5 s | 13 s | 14 s | 42 s | 48 s | 95 s | 50 s | 34 s | 841 s | 437 s |
| tt_025C_1v70 | 1.11 | 4 s | 5 s | 11 s | 13 s | 51 s | 49 s | 88 s | 51 s | 40 s | 1168 s | 519 s |
| tt_025C_1v60 | 1.26 | 4 s | 5 s | 10 s | 12 s | 42 s | 40 s | 87 s | 37 s | 31 s | 1355 s | 648 s |
| tt_025C_1v50 | 1.473 | 3 s | 5 s | 10 s | 13 s | 42 s | 39 s | 94 s | 34 s | 27 s | 2266 s | 786 s |
| tt_025C_1v40 | 1.789 | 2 s | 5 s | 12 s | 12 s | 42 s | 39 s | 96 s | 31 s | 29 s | 2938 s | 1058 s |
| tt_025C_1v30 | 2.292 | 3 s | 6 s | 10 s | 12 s | 47 s | 44 s | 117 s | 32 s | 31 s | 3460 s | 1233 s |
| tt_025C_1v20 | 3.177 | 3 s | 8 s | 11 s | 12 s | 49 s | 45 s | 113 s | 34 s | 30 s | 3999 s | 1308 s |
| tt_025C_1v10 | 4.988 | 3 s | 9 s | 10 s | 14 s | 59 s | 59 s | 137 s | 40 s | 34 s | 3932 s | 1342 s |
| tt_025C_1v00 | 9.652 | 4 s | 11 s | 10 s | 14 s | 64 s | 58 s | 141 s | 46 s | 34 s | 4108 s | 1426 s |
| tt_025C_0v90 | 26.06 | 5 s | 11 s | 12 s | 17 s | 79 s | 72 s | 165 s | 63 s | 43 s | 368 s | 217 s |
| tt_025C_0v80 | 99.79 | 7 s | 11 s | 13 s | 24 s | 83 s | 81 s | 181 s | 78 s | 53 s | 604 s | 347 s |
| tt_025C_0v70 | 449.4 | 8 s | 10 s | 14 s | 24 s | 85 s | 81 s | 187 s | 77 s | 54 s | 655 s | 418 s |
| tt_025C_0v60 | 2345 | 7 s | 10 s | 14 s | 21 s | 86 s | 93 s | 175 s | 71 s | 47 s | 775 s | 469 s |
| tt_025C_0v50 | 1.748e+04 | 7 s | 9 s | 14 s | 22 s | 88 s | 79 s | 195 s | 77 s | 53 s | 855 s | 538 s |
| tt_025C_0v40 | 1.966e+05 | 8 s | 10 s | 17 s | 25 s | 96 s | 88 s | 245 s | 89 s | 60 s | 914 s | 537 s |
| tt_025C_0v30 | 2.579e+06 | 33 s | 15 s | 31 s (failed) | 0 s (failed) | 19 s (failed) | 1 s (failed) | 39 s (failed) | 0 s (failed) | 0 s (failed) | 264 s | not run |

A combinational cell costs about its CPU at tt_025C_1v80 up to k = 5 and
at most 2.6 times it below (maj3_1 at k = 2 x 10^5). dfxtp_1 of commit
8668476 costs 1.2 to 3.3 times its CPU at tt_025C_1v80 from tt_025C_1v70
to tt_025C_1v00, where its tables are searched, and 0.5 to 1.2 times it
from tt_025C_0v90 down, where the floor alone runs. It took 0.33 to 0.52
times the CPU of commit a345c54 at each step with tables, and 0.57 to 0.64
times it at each step without. The two runs shared the machine with other
jobs, so the ratios are rough. The probe run of the same day took 294
transients (74 s in transients) besides its chains.
