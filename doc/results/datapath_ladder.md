# Datapath Set on the 25 C Ladder

This report covers the datapath set (the nine combinational cells and
dfxtp_1) at every step of the 25 C ladder, from tt_025C_1v80 down to the
Vmin that `make probe` found, tt_025C_0v30 (datasheet Section 3.1). It was
built on 2026-12-21 on 8 cores: the nine combinational jobs, each walking
the 16 steps, ran the sources of commit 0d1bce9, and dfxtp_1 ran one job a
step with `K_ESTIMATES=build/probe/k.csv`, on the program of commit e7a95f6
(the guard spacing of datasheet Section 5) or of commit e8843e0. The two
differ only where a constraint search does not resolve, which e7a95f6 fails
the cell for and e8843e0 leaves the arc out for, and no job of e7a95f6 met
that case. The jobs were stopped for 13 minutes while a CI run had the
machine. The merge, the mapping and `signoff run
signoff/datapath_ladder.toml` then ran with the make file of commit 9034dbc:

```
make datapath map DATAPATH_CORNERS="tt_025C_1v80 ... tt_025C_0v40" DATAPATH_SIGNOFF=datapath_ladder
```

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
| tt_025C_1v80 | 1 | 10 | none | all | 40.19 % (18.01 ps) | 3.76 % (2.73 ps), xnor2_1 B to Y fall | 1000 s |
| tt_025C_1v70 | 1.11 | 10 | none | CLK-to-Q only | 81.70 % (19.52 ps) | 3.63 % (6.59 ps), a21oi_1 A1 to Y fall | 1066 s |
| tt_025C_1v60 | 1.26 | 10 | none | CLK-to-Q only | 6.97 % (21.42 ps) | 4.06 % (9.02 ps), nand2_1 B to Y fall | 1104 s |
| tt_025C_1v50 | 1.473 | 10 | none | CLK-to-Q only | 5.38 % (23.98 ps) | 3.40 % (6.08 ps), a21oi_1 B1 to Y fall | 1421 s |
| tt_025C_1v40 | 1.789 | 10 | none | CLK-to-Q only | 4.80 % (27.28 ps) | 3.30 % (31.41 ps), o21ai_0 B1 to Y rise slew | 1873 s |
| tt_025C_1v30 | 2.292 | 10 | none | CLK-to-Q only | 4.68 % (32.21 ps) | 3.59 % (1.35 ps), xor2_1 B to X fall slew | 2635 s |
| tt_025C_1v20 | 3.177 | 10 | none | CLK-to-Q only | 5.02 % (41.39 ps) | 3.49 % (9.75 ps), inv_1 rise slew | 2883 s |
| tt_025C_1v10 | 4.988 | 10 | none | CLK-to-Q only | 4.48 % (60.24 ps) | 3.52 % (66.41 ps), nand2_1 B to Y rise slew | 2652 s |
| tt_025C_1v00 | 9.652 | 10 | none | CLK-to-Q only | 5.19 % (108.90 ps) | 3.43 % (66.64 ps), o21ai_0 B1 to Y fall slew | 2022 s |
| tt_025C_0v90 | 26.06 | 10 | none | CLK-to-Q only | 4.92 % (274.25 ps) | 4.22 % (163.12 ps), a21oi_1 B1 to Y rise slew | 3313 s |
| tt_025C_0v80 | 99.79 | 10 | none | CLK-to-Q only | 4.94 % (1140.80 ps) | 4.80 % (1435.43 ps), a21oi_1 B1 to Y rise slew | 2056 s |
| tt_025C_0v70 | 449.4 | 10 | none | CLK-to-Q only | 4.98 % (5256.75 ps) | 4.54 % (1274.40 ps), nor2_1 B to Y fall slew | 2382 s |
| tt_025C_0v60 | 2345 | 10 | none | CLK-to-Q only | 5.00 % (26039.15 ps) | 4.57 % (4947.72 ps), nand2_1 A to Y rise slew | 2780 s |
| tt_025C_0v50 | 1.748e+04 | 10 | none | CLK-to-Q only | 4.93 % (208002.70 ps) | 3.37 % (23070.87 ps), nand2_1 B to Y rise slew | 2072 s |
| tt_025C_0v40 | 1.966e+05 | 10 | none | CLK-to-Q only | 4.99 % (3380973.75 ps) | 2.52 % (415765.08 ps), maj3_1 A to X fall slew | 890 s |
| tt_025C_0v30 | 2.579e+06 | 3 | nand2_1, nor2_1, xor2_1, xnor2_1, maj3_1, a21oi_1, o21ai_0 | CLK-to-Q only | 4.74 % (58635620.63 ps) | not judged (no library) | 402 s |

At tt_025C_0v30 the outputs of nand2_1, nor2_1, xnor2_1, a21oi_1 and
o21ai_0 start 1.7 % to 4.4 % of the supply off their rails in the operating
point, over the 1 % rule of datasheet Section 1, and xor2_1 and maj3_1 did
not settle within six window doublings (87 ms). inv_1, buf_1 and dfxtp_1's
CLK-to-Q tables were measured, but no registered design maps onto three
cells, so no library is written at the 25 C Vmin. The step stands in
signoff/pending as datapath_ladder:liberty:tt_025C_0v30/present.

## 2. dfxtp_1

dfxtp_1's CLK-to-Q tables are written at every step. Its setup, hold and
pulse width tables are written at tt_025C_1v80 alone, where they are the
CI sample's. Below it the noise floor (datasheet Section 5.2) is over 1 ps,
and it grows with k, because the outer step is a fortieth of an estimate
that scales with k. From tt_025C_1v30 down the setup and hold tables also
miss 3 ps with eight points added, and from tt_025C_0v50 down some searches
do not resolve to 0.25 ps within 40 trials, at offsets of 10^7 ps and
more. Each arc left out stands in signoff/pending as an acvex:omitted row
with the error given here (the largest miss of the refinement, or the last
bracket of an unresolved search).

| Corner | k | Noise floor | setup_rising | hold_rising | min_pulse_width | Transients | CPU |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 0.898 ps | written | written | written | 4503 | 696 s |
| tt_025C_1v70 | 1.11 | 1.236 ps | left out, noise floor | left out, noise floor | left out, noise floor | 4695 | 755 s |
| tt_025C_1v60 | 1.26 | 1.381 ps | left out, noise floor | left out, noise floor | left out, noise floor | 5458 | 837 s |
| tt_025C_1v50 | 1.473 | 1.628 ps | left out, noise floor | left out, noise floor | left out, noise floor | 7062 | 1152 s |
| tt_025C_1v40 | 1.789 | 1.997 ps | left out, noise floor | left out, noise floor | left out, noise floor | 8326 | 1605 s |
| tt_025C_1v30 | 2.292 | 2.533 ps | left out, misses 3 ps (7.36 ps) | left out, misses 3 ps (3.77 ps) | left out, noise floor | 10578 | 2333 s |
| tt_025C_1v20 | 3.177 | 3.314 ps | left out, misses 3 ps (32.24 ps) | left out, misses 3 ps (41.72 ps) | left out, noise floor | 9473 | 2578 s |
| tt_025C_1v10 | 4.988 | 5.520 ps | left out, misses 3 ps (84.88 ps) | left out, misses 3 ps (91.53 ps) | left out, noise floor | 8573 | 2287 s |
| tt_025C_1v00 | 9.652 | 10.722 ps | left out, misses 3 ps (302.49 ps) | left out, misses 3 ps (298.93 ps) | left out, noise floor | 5989 | 1640 s |
| tt_025C_0v90 | 26.06 | 29.423 ps | left out, misses 3 ps (852.96 ps) | left out, misses 3 ps (1240.61 ps) | left out, noise floor | 11814 | 2845 s |
| tt_025C_0v80 | 99.79 | 107.420 ps | left out, misses 3 ps (6420.64 ps) | left out, misses 3 ps (5955.08 ps) | left out, noise floor | 6491 | 1525 s |
| tt_025C_0v70 | 449.4 | 499.663 ps | left out, misses 3 ps (28365.93 ps) | left out, misses 3 ps (27316.11 ps) | left out, noise floor | 8429 | 1842 s |
| tt_025C_0v60 | 2345 | 3042.680 ps | left out, misses 3 ps (141113.86 ps) | left out, misses 3 ps (118721.15 ps) | left out, noise floor | 11126 | 2256 s |
| tt_025C_0v50 | 1.749e+04 | 20774.443 ps | left out, search not resolved (4155.00 ps) | left out, misses 3 ps (1004222.65 ps) | left out, noise floor | 7728 | 1526 s |
| tt_025C_0v40 | 1.967e+05 | not measured | left out, search not resolved (491.85 ps) | left out, search not resolved (0.64 ps) | left out, noise floor | 951 | 254 s |
| tt_025C_0v30 | 2.58e+06 | not measured | left out, search not resolved (30.04 ps) | left out, search not resolved (728.62 ps) | left out, noise floor | 999 | 264 s |

## 3. Checks

`signoff run signoff/datapath_ladder.toml` ended in SIGNOFF OPEN, open only
on the pending row of tt_025C_0v30, which has no library: liberty 510 of
511 items, logic 150 of 150, arcs 4,059 of 4,059 and reference 1 of 1
passed. The kit ships cells at none of the steps below 1.80 V, so the
reference check compared tt_025C_1v80 alone. Signoff noted dfxtp_1's
setup and hold as left out at the steps where they are. `make map` mapped
rtl/adder8.v and rtl/xor8.v onto every written library through dfflibmap
and ABC and proved each netlist equal to its RTL; ABC chose the same 50 and
32 cells at every step. The library at tt_025C_1v80 is the same file as the
committed sample doc/liberty/datapath/tt_025C_1v80.lib, whose off-grid
check passes in CI; no other step holds a constraint table, so `make
offgrid` was not run there.

## 4. Cost

The ten jobs took 30,670 s of CPU: 6,277 s for the combinational cells and
24,393 s for dfxtp_1. The longest combinational job, maj3_1, took 2,169 s
of CPU and 52 minutes of wall time over its 16 steps, and the dfxtp_1 jobs
ran from 07:12 to 08:15, so the ladder took 94 minutes from the first job to
the last, 81 without the stop. The CPU of each cell and step is given
below; it was measured while more jobs ran than the machine has cores, so
it lies above that of a quiet run (dfxtp_1 at tt_025C_1v80: 696 s here,
491 s in the quiet CI run of commit 0d1bce9).

| Corner | k | inv_1 | buf_1 | nand2_1 | nor2_1 | xor2_1 | xnor2_1 | maj3_1 | a21oi_1 | o21ai_0 | dfxtp_1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 5 s | 5 s | 13 s | 14 s | 42 s | 48 s | 95 s | 50 s | 34 s | 696 s |
| tt_025C_1v70 | 1.11 | 4 s | 5 s | 11 s | 13 s | 51 s | 49 s | 88 s | 51 s | 40 s | 755 s |
| tt_025C_1v60 | 1.26 | 4 s | 5 s | 10 s | 12 s | 42 s | 40 s | 87 s | 37 s | 31 s | 837 s |
| tt_025C_1v50 | 1.473 | 3 s | 5 s | 10 s | 13 s | 42 s | 39 s | 94 s | 34 s | 27 s | 1152 s |
| tt_025C_1v40 | 1.789 | 2 s | 5 s | 12 s | 12 s | 42 s | 39 s | 96 s | 31 s | 29 s | 1605 s |
| tt_025C_1v30 | 2.292 | 3 s | 6 s | 10 s | 12 s | 47 s | 44 s | 117 s | 32 s | 31 s | 2333 s |
| tt_025C_1v20 | 3.177 | 3 s | 8 s | 11 s | 12 s | 49 s | 45 s | 113 s | 34 s | 30 s | 2578 s |
| tt_025C_1v10 | 4.988 | 3 s | 9 s | 10 s | 14 s | 59 s | 59 s | 137 s | 40 s | 34 s | 2287 s |
| tt_025C_1v00 | 9.652 | 4 s | 11 s | 10 s | 14 s | 64 s | 58 s | 141 s | 46 s | 34 s | 1640 s |
| tt_025C_0v90 | 26.06 | 5 s | 11 s | 12 s | 17 s | 79 s | 72 s | 165 s | 63 s | 43 s | 2845 s |
| tt_025C_0v80 | 99.79 | 7 s | 11 s | 13 s | 24 s | 83 s | 81 s | 181 s | 78 s | 53 s | 1525 s |
| tt_025C_0v70 | 449.4 | 8 s | 10 s | 14 s | 24 s | 85 s | 81 s | 187 s | 77 s | 54 s | 1842 s |
| tt_025C_0v60 | 2345 | 7 s | 10 s | 14 s | 21 s | 86 s | 93 s | 175 s | 71 s | 47 s | 2256 s |
| tt_025C_0v50 | 1.748e+04 | 7 s | 9 s | 14 s | 22 s | 88 s | 79 s | 195 s | 77 s | 53 s | 1526 s |
| tt_025C_0v40 | 1.966e+05 | 8 s | 10 s | 17 s | 25 s | 96 s | 88 s | 245 s | 89 s | 60 s | 254 s |
| tt_025C_0v30 | 2.579e+06 | 33 s | 15 s | 31 s (failed) | 0 s (failed) | 19 s (failed) | 1 s (failed) | 39 s (failed) | 0 s (failed) | 0 s (failed) | 264 s |

A combinational cell costs about its CPU at tt_025C_1v80 up to k = 5 and
at most 2.6 times it below (maj3_1 at k = 2 x 10^5). dfxtp_1 costs 0.4 to
4.1 times its CPU at tt_025C_1v80 in this run; its searches end early where
they do not resolve (k of 2 x 10^5 and more). A first start of the dfxtp_1
jobs, beside the combinational ones, was ended at 07:11 to take the guard
spacing and run again; the jobs at tt_025C_0v30 to tt_025C_0v60 ran again
with the probe's k, because their chains had not settled from k = 1, and
those at tt_025C_0v30 to tt_025C_0v50 a third time on commit e8843e0,
because a search that did not resolve had failed the cell. None of these
runs is counted above. The probe run of the same day took 294
transients (74 s in transients) besides its chains.
