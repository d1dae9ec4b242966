# dfxtp_1 on the 25 C Ladder at the Square-Root Step

This report covers dfxtp_1 at every step of the 25 C ladder with the outer
time step that grows as the square root of k, settled first by the noise
floor at each step (datasheet Section 5). The jobs ran on 2026-12-21 on the
program of commit e86b349, one job a step with
`K_ESTIMATES=build/probe/k.csv`, eight at a time on the machine's eight
cores, beside a CI run on two of them for part of the time. That commit
preset every trial but the low pulses through the state source of
datasheet Section 5. The preset was then found to put the setup_rising
fall_constraint 1.1 ps to 1.5 ps under the preconditioned trials, and
commit 145c498 returned dfxtp_1 to its preconditioning edge. The tables of
this run are therefore written into no library, and no merge, mapping,
`make offgrid` or `signoff run` was made on them. The run shows where the
step rule, the floor and the counts leave dfxtp_1's constraint arcs on the
ladder; the step's noise floor does not depend on how the stored value is
set. The jobs at tt_025C_1v30 and tt_025C_1v20 were stopped before they
ended, when the preset was dropped.

## 1. Steps

The table gives each step's k, the halvings of the rule's outer step that
the floor asked for, the settled outer step, the floor there, the sizes of
the setup_rising, hold_rising and min_pulse_width tables (data by clock
points), the searches run against the step's search count, the trials and
the CPU of the job.

| Corner | k | Halvings | Outer step | Floor | setup_rising | hold_rising | min_pulse_width | Searches (count) | Trials | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 0 | 5.26 ps | 0.478 ps | 11 x 8 | 11 x 7 | 10 | 374 (1000) | 3884 | 977 s |
| tt_025C_1v70 | 1.11 | 1 | 2.77 ps | 0.133 ps | 11 x 8 | 11 x 8 | 12 | 404 (474) | 4278 | 2099 s |
| tt_025C_1v60 | 1.26 | 0 | 5.90 ps | 0.492 ps | 12 x 10 | 13 x 8 | 11 | 494 (890) | 5181 | 1561 s |
| tt_025C_1v50 | 1.473 | 0 | 6.38 ps | 0.443 ps | 12 x 11 | 13 x 9 | 13 | 552 (824) | 5952 | 1958 s |
| tt_025C_1v40 | 1.789 | 0 | 7.03 ps | 0.482 ps | 13 x 11 | 14 x 10 | 14 | 624 (747) | 6928 | 2686 s |
| tt_025C_1v10 | 4.988 | 1 | 5.87 ps | 0.166 ps | left out | left out | left out | 223 (223) | 2362 | 2397 s |
| tt_025C_1v00 | 9.651 | 1 | 8.16 ps | 0.190 ps | left out | left out | left out | 160 (160) | 1874 | 2133 s |
| tt_025C_0v90 | 26.05 | 0 | 26.8 ps | 3.08 ps | left out | left out | left out | 4 (195) | 346 | 275 s |
| tt_025C_0v80 | 99.74 | 0 | 65.5 ps | 1.73 ps | left out | left out | left out | 4 (125) | 378 | 431 s |
| tt_025C_0v70 | 449.2 | 0 | 295 ps | 107 ps | left out | left out | left out | 4 (125) | 425 | 453 s |
| tt_025C_0v60 | 2345 | 0 | 1.54 ns | 655 ps | left out | left out | left out | 4 (125) | 479 | 514 s |
| tt_025C_0v50 | 1.749e+04 | 0 | 11.5 ns | 1,633 ps | left out | left out | left out | 4 (125) | 541 | 538 s |
| tt_025C_0v40 | 1.967e+05 | 0 | 129 ns | 8,548 ps | left out | left out | left out | 4 (125) | 601 | 577 s |
| tt_025C_0v30 | 2.58e+06 | 0 | 1.70 us | 61,970 ps | left out | left out | left out | 4 (125) | 720 | 815 s |

Every constraint arc is written from tt_025C_1v80 down to tt_025C_1v40,
where the earlier run of the fortieth step wrote them at tt_025C_1v80
alone. At tt_025C_1v10 and tt_025C_1v00 the floor is 0.17 ps and 0.19 ps
after one halving, but the search count ends the setup tables while they
still refine: the largest measured misses are 139.13 ps and 4.59 ps, and
hold_rising and min_pulse_width start no search before the count is
reached, so their errors are not known. Above k = 16 the point count allows
no halving, and the floor at the rule's step is over 1 ps from
tt_025C_0v90 down, so those steps run no table search. tt_025C_0v80 comes
nearest, at 1.73 ps with a 65.5 ps step.

## 2. Cost

The fourteen jobs that ended took 17,414 s of CPU. The steps from
tt_025C_1v70 to tt_025C_1v00 cost 1.6 to 2.7 times the job at
tt_025C_1v80, and the steps that run no table search about half of it.
Counting tt_025C_1v30 and tt_025C_1v20 at 2,500 s each, between their
neighbours, dfxtp_1 takes about 22,400 s (6.2 h) of CPU on the 25 C ladder
on this machine, on which the nine combinational jobs of the same ladder
took 11,692 s. The datasheet recounts the full library's budget from these
figures (Section 8.7.2).

## 3. Rerun with preconditioned trials

The ladder was started again on the program of commit 145c498, whose
trials are preconditioned again, with the same make command, six jobs at a
time on six of the cores. All sixteen steps ended, and they are given
below in the form of Section 1. The sixteen jobs took 25,780 s of CPU.

| Corner | k | Halvings | Outer step | Floor | setup_rising | hold_rising | min_pulse_width | Searches (count) | Trials | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 0 | 5.26 ps | 0.432 ps | 11 x 7 | 11 x 7 | 10 | 352 (1000) | 3695 | 1078 s |
| tt_025C_1v70 | 1.11 | 0 | 5.54 ps | 0.490 ps | 11 x 8 | 11 x 8 | 12 | 402 (949) | 4271 | 1343 s |
| tt_025C_1v60 | 1.26 | 0 | 5.90 ps | 0.371 ps | 12 x 10 | 12 x 8 | 11 | 480 (890) | 5032 | 1702 s |
| tt_025C_1v50 | 1.473 | 1 | 3.19 ps | 0.137 ps | 12 x 11 | left out | left out | 412 (412) | 4254 | 2615 s |
| tt_025C_1v40 | 1.789 | 1 | 3.51 ps | 0.144 ps | 13 x 11 | left out | left out | 373 (373) | 3940 | 2761 s |
| tt_025C_1v30 | 2.292 | 0 | 7.96 ps | 0.388 ps | 15 x 13 | left out | left out | 660 (660) | 6918 | 3338 s |
| tt_025C_1v20 | 3.177 | 1 | 4.68 ps | 0.154 ps | left out | left out | left out | 280 (280) | 3072 | 3172 s |
| tt_025C_1v10 | 4.988 | 1 | 5.87 ps | 0.169 ps | left out | left out | left out | 223 (223) | 2372 | 2589 s |
| tt_025C_1v00 | 9.651 | 1 | 8.16 ps | 0.201 ps | left out | left out | left out | 160 (160) | 1862 | 2325 s |
| tt_025C_0v90 | 26.05 | 0 | 26.8 ps | 3.36 ps | left out | left out | left out | 4 (195) | 346 | 356 s |
| tt_025C_0v80 | 99.74 | 0 | 65.5 ps | 1.54 ps | left out | left out | left out | 4 (125) | 379 | 593 s |
| tt_025C_0v70 | 449.2 | 0 | 295 ps | 127 ps | left out | left out | left out | 4 (125) | 426 | 617 s |
| tt_025C_0v60 | 2345 | 0 | 1.54 ns | 663 ps | left out | left out | left out | 4 (125) | 472 | 692 s |
| tt_025C_0v50 | 1.749e+04 | 0 | 11.49 ns | 1,688 ps | left out | left out | left out | 4 (125) | 542 | 784 s |
| tt_025C_0v40 | 1.967e+05 | 0 | 129 ns | 8,328 ps | left out | left out | left out | 4 (125) | 609 | 794 s |
| tt_025C_0v30 | 2.58e+06 | 0 | 1.70 us | 61,206 ps | left out | left out | left out | 4 (125) | 695 | 1021 s |

Every constraint arc is written from tt_025C_1v80 down to tt_025C_1v60.
At tt_025C_1v50 and tt_025C_1v40 the floor at the rule's step came out over
0.5 ps, where the preset run had it under (0.443 ps and 0.482 ps), so the
step was halved and the search count with it, and the count ran out while
hold_rising still refined. At tt_025C_1v30 the floor held at the rule's
step, but the setup table grew to 15 by 13 points and took the whole count.
Where the count ran out, hold_rising is left out with its largest measured
miss and min_pulse_width, which started no search, with its error not
known. From tt_025C_1v20 to tt_025C_1v00 the step was halved and the count
ended the setup table itself (largest misses 50.9 ps, 139.9 ps and
4.96 ps), as in the preset run at tt_025C_1v10 and tt_025C_1v00. The floor
compares two searches that each resolve to 0.25 ps, so near the 0.5 ps
target it can decide a halving either way (signoff/pending,
acvex:search:floor_resolution), and the count is spent in the order setup,
hold, pulse width (acvex:search:count_order).

The libraries of tt_025C_1v80, tt_025C_1v70 and tt_025C_1v60 were merged
from these jobs and the combinational fragments of the same ladder, with
`acvex merge` and `acvex offgrid` run directly (the make targets would have
remade the combinational jobs, whose sources had not changed in their
path). The library at tt_025C_1v80 is the committed sample, byte for byte.
The off-grid check at half the settled step and 0.05 ps passed at all
three, each table searched at its four seeded points (two on a pulse width
table); the one review point of tests/cases/review_points.txt lies at
tt_025C_1v40, where hold_rising is left out, so it stays listed as
acvex:review:dfxtp_1_hold_1v40. The worst errors are given below.

| Corner | setup_rising | hold_rising | min_pulse_width |
|---|---|---|---|
| tt_025C_1v80 | 1.77 ps | 1.36 ps | 2.35 ps |
| tt_025C_1v70 | 1.08 ps | 1.40 ps | 1.15 ps |
| tt_025C_1v60 | 0.92 ps | 1.21 ps | 1.54 ps |

The floor's hold search at tt_025C_1v40, -760.34 ps at the settled
3.51 ps step, agreed with the plain deck at a 1 ps step within 1 ps
(LowSupplyHand.FloorHoldAgainstPlainDeck: the deck fails at -760.84 ps and
passes at -760.59 ps, so the entry is 0.25 ps to 0.50 ps pessimistic). No
mapping or `signoff run` was made on these libraries, and none at the
steps below tt_025C_1v60.

## 4. Floor at 0.05 ps and pulse width first

The ladder ran again on the program of commit fe65359, whose floor
searches resolve to 0.05 ps and whose tables are built in the order
min_pulse_width, setup_rising, hold_rising (datasheet Section 5.2). The
fifteen jobs from tt_025C_1v80 to tt_025C_0v40 ran eight at a time on the
machine's eight cores, from 17:18 to 18:34 on 2026-12-21, with the
combinational jobs of the run of commit e86b349, whose sources had not
changed in their path. They took 28,008 s of CPU. The table is in the form
of Section 1.

| Corner | k | Halvings | Outer step | Floor | setup_rising | hold_rising | min_pulse_width | Searches (count) | Trials | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 0 | 5.26 ps | 0.439 ps | 11 x 7 | 11 x 7 | 10 | 352 (1000) | 3712 | 1003 s |
| tt_025C_1v70 | 1.11 | 1 | 2.77 ps | 0.132 ps | 11 x 8 | 11 x 8 | 12 | 404 (474) | 4301 | 2078 s |
| tt_025C_1v60 | 1.26 | 0 | 5.90 ps | 0.469 ps | 12 x 10 | 12 x 8 | 11 | 480 (890) | 5044 | 1439 s |
| tt_025C_1v50 | 1.473 | 1 | 3.19 ps | 0.138 ps | 12 x 11 | left out, count (39.88 ps) | 13 | 412 (412) | 4430 | 2453 s |
| tt_025C_1v40 | 1.789 | 1 | 3.51 ps | 0.096 ps | 13 x 11 | left out, count (not known) | 14 | 373 (373) | 4385 | 2795 s |
| tt_025C_1v30 | 2.292 | 1 | 3.98 ps | 0.154 ps | left out, count (26.99 ps) | left out, count (not known) | 18 | 330 (330) | 3886 | 3118 s |
| tt_025C_1v20 | 3.177 | 1 | 4.68 ps | 0.154 ps | left out, count (81.53 ps) | left out, count (not known) | 21 | 280 (280) | 3556 | 3409 s |
| tt_025C_1v10 | 4.988 | 1 | 5.87 ps | 0.171 ps | left out, count (36.43 ps) | left out, count (not known) | 28 | 223 (223) | 3101 | 3620 s |
| tt_025C_1v00 | 9.651 | 1 | 8.16 ps | 0.203 ps | left out, count (not known) | left out, count (not known) | left out, count (5.08 ps) | 160 (160) | 3145 | 4538 s |
| tt_025C_0v90 | 26.05 | 0 | 26.83 ps | 3.357 ps | left out, floor | left out, floor | left out, floor | 4 (195) | 349 | 355 s |
| tt_025C_0v80 | 99.74 | 0 | 65.53 ps | 1.580 ps | left out, floor | left out, floor | left out, floor | 4 (125) | 380 | 514 s |
| tt_025C_0v70 | 449.2 | 0 | 295.15 ps | 126.98 ps | left out, floor | left out, floor | left out, floor | 4 (125) | 426 | 578 s |
| tt_025C_0v60 | 2345 | 0 | 1540.48 ps | 663.31 ps | left out, floor | left out, floor | left out, floor | 4 (125) | 476 | 641 s |
| tt_025C_0v50 | 1.749e+04 | 0 | 11491.98 ps | 1688.25 ps | left out, floor | left out, floor | left out, floor | 4 (125) | 548 | 719 s |
| tt_025C_0v40 | 1.967e+05 | 0 | 129225.09 ps | 8327.93 ps | left out, floor | left out, floor | left out, floor | 4 (125) | 614 | 747 s |

min_pulse_width is now written at every step from tt_025C_1v80 to
tt_025C_1v10, and setup_rising down to tt_025C_1v40. The finer floor put
every step from tt_025C_1v70 to tt_025C_1v00 over 0.5 ps at the rule's
step (0.52 ps to 0.75 ps from tt_025C_1v70 to tt_025C_1v00) except
tt_025C_1v60 (0.469 ps), so each of them halved the step and the search
count with it. tt_025C_1v30 lost its setup table that way, which the
0.25 ps floor had kept. At tt_025C_1v00 the pulse width table took the
whole count and still missed.

`make map` mapped both designs onto all fifteen libraries, and `signoff
run signoff/datapath_ladder.toml` ended in SIGNOFF OPEN, open only on the
pending row of tt_025C_0v30, which has no library (liberty 510 of 511
items, reference 1 of 1, logic 150 of 150 and arcs 4,085 of 4,085 passed).
`make offgrid` passed at every step with a constraint table but
tt_025C_1v40, where the review point of tests/cases/review_points.txt
falls on the left-out hold_rising and fails the check before its seeded
points. `acvex offgrid` at tt_025C_1v40 without the review points passed.
The steps with no constraint table fail with no point checked, so the
check is run only where tables are written. The worst errors are given
below.

| Corner | Points | setup_rising | hold_rising | min_pulse_width |
|---|---|---|---|---|
| tt_025C_1v80 | 20 | 1.76 ps | 1.41 ps | 2.35 ps |
| tt_025C_1v70 | 20 | 1.06 ps | 1.31 ps | 1.14 ps |
| tt_025C_1v60 | 20 | 0.92 ps | 1.22 ps | 1.54 ps |
| tt_025C_1v50 | 12 | 1.37 ps | left out | 2.01 ps |
| tt_025C_1v40 | 12 | 1.28 ps | left out | 1.48 ps |
| tt_025C_1v30 | 4 | left out | left out | 2.33 ps |
| tt_025C_1v20 | 4 | left out | left out | 1.56 ps |
| tt_025C_1v10 | 4 | left out | left out | 2.65 ps |

The ladder ran once more on commit a345c54, whose outer step is a
seventy-second of the nominal estimate, so that no step down to
tt_025C_1v10 halved it. That run wrote every constraint arc down to
tt_025C_1v40, and its libraries are the ones of the report Datapath Set on
the 25 C Ladder.
