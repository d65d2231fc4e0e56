# CI on a clean clone

Each row is one run of `bash .ci/run` with CI=true on a fresh clone of main, timed with `time`. The
counts are the ones that run printed: the characterisation's from `udalshift lib`, the device
release's from `udalshift device` and `udalshift check device`, the checks' from build/sample/checks/.
reports/sample.md, reports/checks.md, reports/device.md, reports/shift.md and reports/sigma.md are
copies of the latest run's reports.

| date | commit | cores | minutes in all | characterisation | device tables, Vth and playback | constraints check | sigma check | paths check | result |
|---|---|---|---|---|---|---|---|---|---|
| 2026-12-20 | d10e443 | 8 | 11.3 | 2,977 decks (3,075 analyses), 6.12 min on 8 jobs | not built yet | 378 decks, 0.83 min | not built yet | 2 decks, 2.14 min | both signoff runs SIGNOFF PASS, every own check PASS, 522 tests passed |
| 2026-12-20 | 854d5a3 | 2 (taskset -c 0,1) | 31.5 | 2,977 decks (3,075 analyses), 23.76 min on 2 jobs | not built yet | 378 decks, 3.1 min | not built yet | 2 decks, 2.26 min | both signoff runs SIGNOFF PASS, every own check PASS, 517 tests passed |
| 2026-12-20 | b4302ec | 8 | 14.2 | 2,977 decks (3,075 analyses), 6.74 min on 8 jobs | 216 decks (216 analyses), 0.64 and 0.34 min | 378 decks, 1.2 min | not built yet | 2 decks, 2.61 min | both signoff runs SIGNOFF PASS, every own check PASS (72 of 72 device tables), 663 tests passed |
| 2026-12-20 | f0057aa | 2 (taskset -c 0,1) | 36.1 | 2,977 decks (3,075 analyses), 24.74 min on 2 jobs | 216 decks (216 analyses), 1.48 and 0.92 min | 378 decks, 3.76 min | not built yet | 2 decks, 2.42 min | both signoff runs SIGNOFF PASS, every own check PASS (72 of 72 device tables), 663 tests passed |
| 2026-12-20 | 0d2abf2 | 8 | 16.1 | 2,977 decks (3,075 analyses), 7.23 min on 8 jobs | 216 decks (216 analyses), 0.65 and 0.5 min; gate-source 12 decks, shift check none | 378 decks, 1.16 min | not built yet | 2 decks, 2.06 min | both signoff runs SIGNOFF PASS with both faults caught (48 s), every own check PASS, check shift PASS with seed 1 listed, 870 tests passed |
| 2026-12-20 | 10878f0 | 2 (taskset -c 0,1) | 39.7 | 2,977 decks (3,075 analyses), 26.94 min on 2 jobs | 216 decks (216 analyses), 1.93 and 0.93 min | 378 decks, 3.22 min | not built yet | 2 decks, 2.14 min | both signoff runs SIGNOFF PASS with both faults caught, every own check PASS, check shift PASS with seed 1 listed, 870 tests passed |
| 2026-12-20 | 8b9368a | 2 (taskset -c 0,1) | 49.1 | 3,073 decks (3,515 analyses, 440 of them the sensitivities), 30.24 min on 2 jobs | 216 decks (216 analyses), 1.93 and 0.93 min | 378 decks, 3.57 min | 510 decks (663 analyses), 5.38 min | 2 decks, 2.07 min | both signoff runs SIGNOFF PASS with both faults caught (68 s), every own check PASS (check sigma 7 of 7 points of written tables), 944 tests passed |
| 2026-12-20 | 8b9368a | 8 | 16.7 | 3,073 decks (3,515 analyses, 440 of them the sensitivities), 6.89 min on 8 jobs | 216 decks (216 analyses), 0.55 and 0.31 min | 378 decks, 0.92 min | 510 decks (663 analyses), 1.54 min | 2 decks, 1.75 min | both signoff runs SIGNOFF PASS with both faults caught (45 s), every own check PASS (check sigma 7 of 7 points of written tables, the same figures as on 2 cores), 944 tests passed |
| 2026-12-20 | 443b1ab | 8 | 20.9 | 3,073 decks (3,515 analyses), 9.14 min on 8 jobs, 385 analyses a minute | 216 decks (216 analyses), 0.72 and 0.44 min | 378 decks, 1.25 min | 510 decks (663 analyses), 1.83 min | 2 decks, 2.16 min | the last run with ngspice's Sparse solver: both signoff runs SIGNOFF PASS with both faults caught, every own check PASS, 944 tests passed; 4,786 analyses in all, 229 a minute of the whole run; check map did not hang this time; about 1.5 min of single-thread test runs shared the machine |
| 2026-12-20 | 4901c9d | 8 | 16.6 | 3,073 decks (3,515 analyses), 6.97 min on 8 jobs, 504 analyses a minute | 216 decks (216 analyses), 0.78 and 0.43 min | 378 decks, 0.70 min | 510 decks (663 analyses), 1.50 min | 2 decks, 0.22 min | KLU in every deck: both signoff runs SIGNOFF PASS with both faults caught (56 s), every own check PASS, 988 tests passed; 4,786 analyses in all, 288 a minute of the whole run |
| 2026-12-20 | 7529d23 | 8 | 20.1 | 3,073 decks (3,515 analyses), 9.26 min on 8 jobs, 380 analyses a minute | 216 decks (216 analyses), 1.23 and 0.58 min | 378 decks, 1.0 min | 510 decks (663 analyses), 1.74 min | 2 decks, 0.19 min | KLU: both signoff runs SIGNOFF PASS with both faults caught (59 s), every own check PASS, 989 tests passed; 4,786 analyses in all, 238 a minute of the whole run |
| 2026-12-20 | c0a2d2c | 8 | 39.9 | 3,339 decks (9,613 analyses, 6,538 of them the sensitivities), 20.52 min on 8 jobs, 469 analyses a minute | 216 decks (216 analyses), 0.65 and 0.38 min | 378 decks, 0.69 min | 3,952 decks (5,560 analyses), 11.35 min | 2 decks, 0.21 min | second-order LVF sigma on every delay and constraint edge: both signoff runs SIGNOFF PASS with both faults caught (51 s), every own check PASS (check sigma 40 of 40 points, 200 delay samples and 100 searches a constraint table), 1,066 tests passed; 15,781 analyses in all, 396 a minute of the whole run |
| 2026-12-21 | 3de8e50 | 8 | 33.4 | 2,148 decks (8,414 analyses: 1,806 the characterisation with its check at unseen points and one growth round, 6,608 the sensitivities), 18.88 min on 8 jobs | 216 decks (216 analyses), 0.67 and 0.32 min | 0 decks, all 300 from the cache of make lib, 0.05 min | 3,096 decks (4,704 analyses), 8.58 min | 2 decks, 0.17 min | constraint and pulse-width tables grown by interval and searched from their neighbours: both signoff runs SIGNOFF PASS with both faults caught, every own check PASS (check constraints 22 of 22 points at each corner, check sigma 40 of 40), 1,105 tests passed and one failed (tests/test_sensitivity_spice.py::test_constraint_shift_against_a_direct_search read a search's answer as a number; mended in the next commit) |
| 2026-12-21 | 647ee88 | 8 | 40.1 | 2,148 decks (8,414 analyses), 21.6 min on 8 jobs | 216 decks (216 analyses) | 0 decks, all from the cache of make lib | 3,096 decks (4,704 analyses), 11.8 min | 2 decks | the reports of 3de8e50 committed: both signoff runs SIGNOFF PASS with both faults caught, every own check PASS with the same figures as 3de8e50, 1,114 tests passed; two runs of the test suite (about 4 min of one process each) shared the machine during make lib and check sigma |
| 2026-12-21 | 2c7c69f | 8 | 33.1 | 2,148 decks (8,414 analyses), 17.45 min on 8 jobs | 216 decks (216 analyses) | 0 decks, all 300 from the cache of make lib | 3,096 decks (4,704 analyses) | 2 decks | the last run before the repair of the constraint gates, from its closing note: both signoff runs SIGNOFF PASS with both faults caught, check constraints 22 of 22 points at each corner, check sigma 40 of 40, 1,116 tests passed |
| 2026-12-21 | f8f3956 | 8 | 61.6 | 4,836 decks (32,229 analyses: 1,860 the characterisation with its refinement points, 30,369 the sensitivities with the constraint sigma grids grown by rule), 44.68 min on 8 jobs, 721 analyses a minute | 216 decks (216 analyses), 0.59 and 0.29 min | 324 decks (324 analyses) of its own, none from the cache, 0.43 min | 605 decks and searches (6,359 analyses), 11.68 min | 2 decks, 0.12 min | the gates on points of their own and the sigma grid grown by rule: both signoff runs SIGNOFF PASS with both faults caught, every own check PASS (check constraints 24 of 24 points at each corner, check sigma 65 of 65), 1,332 tests passed and 11 failed (ten tests of check sigma read the committed sample, which no longer carries every constraint sigma table, and one read the sensitivity record's old grid key; mended in the next commits) |
| 2026-12-21 | 956bc92 | 8 | 75.5 | 4,836 decks (32,229 analyses), 54.79 min on 8 jobs, 588 analyses a minute | 216 decks (216 analyses), 0.88 and 0.47 min | 324 decks (324 analyses) of its own, 0.56 min | 3,344 decks (6,359 analyses), 13.6 min | 2 decks, 0.13 min | the reports of f8f3956 committed: both signoff runs SIGNOFF PASS with both faults caught, every own check PASS (check constraints 24 of 24 points at each corner, check sigma 65 of 65), 1,343 tests passed; the same counts as f8f3956 in 10 more minutes of make lib |
| 2026-12-21 | a8504a7 | 8 | 80.8 | 4,836 decks (32,229 analyses), 56.74 min on 8 jobs, 568 analyses a minute | 216 decks (216 analyses), 0.73 and 0.45 min | 324 decks (324 analyses) of its own, 0.65 min | 3,344 decks (6,359 analyses), 15.19 min | 2 decks, 0.22 min | the package split by idea, the commands in their own modules and every own Liberty read strict: both signoff runs SIGNOFF PASS with both faults caught, every own check PASS with the same figures as 956bc92 (check constraints 24 of 24 points at each corner, check sigma 65 of 65), 1,457 tests passed |
| 2026-12-21 | 894adfa | 8 | 87.1 | 4,836 decks (32,229 analyses), 60.8 min on 8 jobs | 216 decks (216 analyses) | 324 decks (324 analyses) of its own | 3,344 decks (6,359 analyses), 16.85 min | 2 decks | the last run of issue 20's commits, from its closing note: both signoff runs SIGNOFF PASS with both faults caught, every own check PASS with the same figures as a8504a7, 1,457 tests passed |
| 2026-12-21 | fb389fc | 8 | 59.0 | 4,525 decks (27,092 analyses: 1,878 the characterisation with its refinement points, 25,214 the sensitivities), 39.52 min on 8 jobs, 686 analyses a minute | 216 decks (216 analyses), 0.46 and 0.24 min | 315 decks (315 analyses) of its own, 0.41 min | 3,660 decks (7,479 analyses), 14.04 min | 2 decks, 0.11 min | the brief's area law at eol_125c: both signoff runs SIGNOFF PASS with both faults caught, check constraints 24 of 24 points at each corner, check sigma 62 of 62 points of the written tables with two tables left out, 1,465 tests passed; studies/sigma_draws.py's first form ran at 3 jobs beside about 17 minutes of make lib |
| 2026-12-22 | ffd002b | 8 | 31.7 | 4,525 decks (27,092 analyses), 19.33 min on 8 jobs, 1,402 analyses a minute | 216 decks (216 analyses), 0.36 and 0.18 min | 315 decks (315 analyses) of its own, 0.24 min | 3,660 decks (7,479 analyses), 8.57 min | 2 decks, 0.07 min | check sigma by control variate (issue 39): both signoff runs SIGNOFF PASS with both faults caught, check constraints 24 of 24 points at each corner, check sigma 83 of 83 points with hold_rising ocv_sigma_fall_constraint and ocv_sigma_rise_transition written again, 1,508 tests passed; the same analyses as fb389fc in 54% of its time (that run had a study at 3 jobs beside part of make lib, this one nothing) |
| 2026-12-22 | 2453e6b | 8 | 32.7 | 4,529 decks (27,096 analyses), 20.75 min on 8 jobs, 1,306 analyses a minute | 216 decks (216 analyses), 0.35 and 0.17 min | 315 decks (315 analyses) of its own, 0.23 min | 3,660 decks (7,479 analyses), 8.12 min | 2 decks, 0.08 min | the clock's falling edge after D moved while the clock was high, written per state (issue 40): the four decks more than ffd002b are those runs of the pin deck; both signoff runs SIGNOFF PASS with both faults caught and each rebuilt library (tt_25c, eol_125c) equal to its committed sample, check constraints 24 of 24 points at each corner, check sigma 83 of 83 points, check paths and check map PASS with the figures of ffd002b, 1,531 tests passed |

With KLU in every deck (the runs of 4901c9d and 7529d23), `make lib` ran the same 3,515 analyses in
6.97 and 9.26 min, against 9.14 and 6.89 min for the last two Sparse runs on 8 cores (443b1ab and
8b9368a): on `make lib` the solver makes no difference that the spread between runs does not hide.
The path check's two decks took 0.19 to 0.22 min with KLU and 1.75 to 2.61 min in every Sparse run.
At 380 to 504 analyses a minute on 8 jobs, the plan's 25,000 analyses for six cells would take 50 to
66 minutes of ngspice alone, over the 45-minute target, so the cost per cell must still fall as cells
join the sample.

The sigma work of the run of c0a2d2c, against the plan's CI allowance for the sample flop (section
10): the central differences ran 6,538 analyses against 4,000 (the make lib total less the 3,075 of
the characterisation, which is unchanged: 48 decks of the 49-point delay index and the constraint
trials of 24 transistors in both directions at 50 grid points), and check sigma 5,560 against 4,000
(200 delay decks of 9 points, and 400 constraint searches at about 9 trials each). make lib took
20.52 min against 6.97 and 9.26 min without them (4901c9d and 7529d23), and check sigma 11.35 min,
so the whole run of one cell took 39.9 minutes against the 45-minute target for six. Both overruns
stand on signoff/pending. Fewer runs a constraint point (at most 6, by a search from the
neighbour's value) is the cost-per-cell repair's.

The cost-per-cell repair, in the run of 3de8e50 against that of c0a2d2c: the characterisation of the
sample flop at both corners ran 1,806 analyses where it ran 3,075, and that count now holds the
check at unseen points (400 searched decks in two rounds, which `udalshift check constraints` then
reads from the cache) where 378 more decks ran after it. The nine tables that took the kit's whole
7-point index now grow by interval: in one round, hold_rising fall_constraint at both corners and
setup_rising fall_constraint at eol_125c gain one slew on each axis, and three pulse-width tables at
each corner gain 160 ps (reports/sample.md gives every index). The 1,806 come from a cold run of the
characterisation alone on a fresh clone of 3de8e50, without the sensitivities (1,708 decks, 3.4 min
on 8 jobs); the 6,608 of the sensitivities are the make lib total less those. The searches took 6.62
runs a point with the long-offset reference (setup and hold 5.97, pulse width 9.24), against about 9
before; check sigma's 404 constraint searches (4 on the mean-shift netlist, 400 on samples) took
2,895 runs, 7.2 a search, where they took 3,751, 9.3 a search, so check sigma fell from 5,560
analyses in 11.35 min to 4,704 in 8.58 min (its 201 delay decks hold 9 analyses each in both runs). The whole CI run took 33.4 minutes against 39.9.
A second clone of 3de8e50 with the first one's build/cache copied in ran `make lib` with 0 decks and
2,214 from the cache in 0.44 min, and wrote both libraries byte for byte as the first clone did.

The repair of the constraint gates, in the run of f8f3956 against that of 2c7c69f: the
characterisation ran 1,860 analyses where it ran 1,806, because tt_25c setup_rising fall_constraint
now grows one round (its refinement point at (10, 160) ps read -2.00 ps on a bracket reaching -2.10
ps, which the whole-bracket rule puts outside). Its refinement points took 416 decks in two rounds,
where the check at unseen points took 400. `udalshift check constraints` now runs 324 decks of its
own at 24 points a corner, none from the cache. The sensitivities rose from 6,608 to 30,369 analyses:
the four constraint sigma grids started on 5, 40 and 320 ps and grew by rule in three rounds, 4,563
analyses at 39 refinement points and 20,337 at 232 new grid points, and three of the four tables
still missed at a small-slew or mid-slew refinement point and are left out (signoff/pending). At the
project's simulator settings the sigma computed at small slews jitters by about 0.05 ps from point
to point (0.299, 0.404, 0.318 and 0.410 ps along the diagonal of hold_rising rise_constraint from 5
to 10 ps, where reltol 1e-4 with a 0.5 ps step gives 0.355, 0.364, 0.377 and 0.421 ps;
reports/sigma_noise.md), more than a third of a standard error there, so growth there chases the
simulator rather than the table. check sigma's delay decks hold 16 points where they held 9 (the
gate's shares give four slews and four loads), so it ran 6,359 analyses in 11.68 min against 4,704
in 8.58. The whole run took 61.6 minutes against 33.1. For six cells the plan's 33,000 analyses
become about 62,000 with the sample flop's sigma work as measured here, 76 minutes at 810 analyses a
minute and 131 at 470: past the 90 minutes loaded at which the plan is to be changed at a review
before the next cell joins (signoff/pending, brief:ci:time).
