# Review table

Each finding of the design reviews, with the test or run that shows it fixed, or the row of
signoff/pending and the part of the brief that will. Tests are under tests/; "CI" is `make test`.

## First review (DR1 to DR14)

| id | finding, in short | shown fixed by, or pending as |
|---|---|---|
| DR1 | configurations listed corners and cells that CI does not build | CI runs signoff/sample_nominal.toml (tt_25c) and signoff/sample_shifted.toml (eol_125c), each with its locked limits and one cell; the release configurations are pending (brief:release:configurations) |
| DR2 | CI budget, and a pool sized by the host's cores | udalshift/pool.py sizes the pool from os.sched_getaffinity; tests/test_pool.py; CI's counted runs and minutes are printed by `make lib` (build/sample/run.json). A clean clone under taskset -c 0,1 took 17.0 minutes in all, the characterisation 15.1 minutes on 2 jobs (1,797 decks, 1,895 analyses, transient or operating point; 2026-12-19) |
| DR3 | fingers shifted one by one instead of per transistor | udalshift/kit.py groups fingers through the PM_ nets and holds the grouping to the .cdl; tests/test_kit.py (24 transistors with the .cdl's fins, and a garbled netlist that must fail) |
| DR4 | write Vmin passing below retention | pending: brief:m3:write-test (hold-only control, both directions, confirmed-bracket bisection) |
| DR5 | a search converging to the edge of a bracket that does not hold the answer | udalshift/cell/constraint.py search: both ends confirmed, counted widening, SimulationError with no bracket; tests/test_search.py |
| DR6 | importance-sampling weights and comparison supply | pending: brief:m3:importance-sampling, brief:m3:check-sampling |
| DR7 | a failed measure of a failing trial aborting the search | decks/constraint.sp judges by node voltages at fixed times; clock_to_out is the only may-fail measure; tests/test_spice.py (one may-fail and one unexpected failed measure) |
| DR8 | a pure-percentage kit median on constraints | udalshift check kit-constraints (udalshift/check/kit_constraints.py), run by CI: per entry max(25% of the kit's value, 2 ps), the median of error over bound at most 1; tests/test_kit_constraints.py (entries just inside and outside, the worst in both orders) |
| DR9 | the cost of sampled write tests | pending: brief:m3:write-test, brief:m3:check-sampling |
| DR10 | sigma of constraints by a full search per transistor | pending: brief:m3:sigma-tables, brief:m3:sensitivity (linearised at the boundary) |
| DR11 | the cost of the Monte Carlo sigma check | pending: brief:m3:check-sigma |
| DR12 | a planted shift fault rebuilding the whole library | pending with the faults: brief:fault:eta-area-scaling, brief:fault:pmos-sign, brief:fault:write-readback (each to name a narrow build and command) |
| DR13 | Yosys leaving $_NOT_ unmapped with only sequential cells | pending: brief:m3:check-map (the kit's INVBUF and SIMPLE Liberty read for the combinational cells) |
| DR14 | the release time target | pending: brief:release:configurations (make release prints its count and time) |

## Second round of the design review (DR15 to DR19)

| id | finding, in short | shown fixed by, or pending as |
|---|---|---|
| DR15 | a sigma check at 2 ps alone passes an all-zero table or a factor of 2 | pending: brief:m3:check-sigma and brief:m3:sigma-tables (issue 10) |
| DR16 | check points fixed in config become grid points once a table grows | udalshift check constraints derives its points from the written index at check time (log-midpoints of the first, last and most curved interval) and fails on a point that equals an index value: tests/test_check_constraints.py::test_a_point_on_the_grid_fails, and ::test_points_of_a_grown_table_lie_off_its_index (on the kit's 7-point index the sub-grid's check points 10 and 160 ps are index values and are not chosen). CI runs the check on the written tables, of which four at tt_25c and five at eol_125c are grown to the 7-point index (reports/checks.md) |
| DR17 | the next items together exceed the CI allowance | each issue's note gives the analyses and minutes it adds. The checks at unseen points, paths and map ran 380 analyses (allowance 700). The tables they grew to the kit's 7-point index raised the sample characterisation from 1,895 to 3,075 analyses, 1,175 over its allowance of 1,900; CI took 30.3 minutes on 2 cores (clean clone of commit c52f609, 2026-12-20) |
| DR18 | pending's accuracy rule matched no row, and brief rows stood for the checks of written tables | the project's own accuracy checks are keyed check:NAME and udalshift pending fails on any such row (udalshift/pending.py; tests/test_pending.py::test_accuracy_gate_fails with check:constraints); the rows brief:m3:check-constraints, brief:m3:check-paths and brief:m3:check-map are removed, because the three checks are built and gate CI (make test runs them through make check) |
| DR19 | many KS and mean tests at single-test bounds fail a correct sampler | pending: brief:m2:check-shift (issue 9) |

## Second review (cases from reading the plan)

Each case, whether it held for the plan, and what was done. The plan is the project's architecture as
first written; the fixes are in this project's code and in the pending rows named.

| case | finding, in short | state |
|---|---|---|
| 1 | a clock gate's runt GCLK pulse passes a setup or hold trial judged at fixed times | held for the plan as written (read, not simulated: the part is not built); not built yet: the rule (a disabled trial fails if GCLK rises above 10% of VDD at any time of the CLK-high phase) is in the pending row brief:m3:cell:ICGx3_ASAP7_75t_SL. The flop's trials already read the output's extreme over the judging window (decks/constraint.sp, vmax and vmin), not only its value at one time |
| 2 | a minimum pulse width passed with the state barely right and a slow output | held, and fixed for the clock of DFFHQNx2_ASAP7_75t_L: a pulse passes only with the right state and clock-to-QN within 10% of its long-pulse value (udalshift/cell/pulse.py; tests/test_pulse.py). Shown by the run below. SETN and RESETN pulses come with DFFASRHQNx1_ASAP7_75t_SL (pending row brief:m3:cell:DFFASRHQNx1_ASAP7_75t_SL) |
| 3 | no LVF sigma on latch D-to-Q, preset and clear arcs | held for the plan as written (read, not simulated: the part is not built); not built yet: the rule (ocv_sigma on every delay arc) is in the pending row brief:m3:sigma-tables |
| 4 | eta proportional to 1/sqrt(A) gives larger transistors a larger mean shift with the same sigma | held, and fixed: eta = eta_ref*A_ref/A (udalshift/shift/defect.py; docs/method.md, Shift). Shown by tests/test_shift.py::test_six_fins_take_the_mean_shift: six one-fin NMOS with shifts of 20 to 40 mV (mean 30 mV) draw the current of one six-fin NMOS shifted by 30 mV within 0.03% at Vgs = 0.45 V (ngspice, tests/cases/six_fins.sp); the same file holds the 1-fin and 6-fin mean and sigma to a hand calculation |
| 5 | an importance-sampling gate passing with no failing samples | held for the plan as written (read, not simulated: the part is not built); not built yet: the rule (effective size and largest weight over failing samples only; none fails) is in the pending row brief:m3:importance-sampling |
| 6 | importance sampling extended to lower supplies, where failures are common | held for the plan as written (read, not simulated: the part is not built); not built yet: the rule (extend from the comparison supply upwards towards 0.70 V, the gate at each supply) is in the pending row brief:m3:importance-sampling |

### Case 2, the run that shows it

udalshift.cell.pulse.trial at CLK slew 5 ps and QN load 1.44 fF, searched by constraint.search once
with the judging time 500 ps after the storing edge (the state alone) and once at 1.1 times the
long-pulse clock-to-QN (the rule built), run on 2026-12-19 on the sample netlists:

| corner | pulse | when | long-pulse clock-to-QN (ps) | state alone: width (ps), its clock-to-QN | with the rule: width (ps) |
|---|---|---|---|---|---|
| tt_25c | high | D | 44.99 | 37.03, 44.62 (-0.8%) | 37.03 |
| tt_25c | high | !D | 44.21 | 28.83, 46.52 (+5.2%) | 28.83 |
| tt_25c | low | D | 44.99 | 14.45, 62.41 (+38.7%) | 14.77 |
| tt_25c | low | !D | 44.21 | 19.30, 62.54 (+41.5%) | 20.78 |
| eol_125c | high | D | 54.41 | 44.84, 53.90 (-0.9%) | 44.84 |
| eol_125c | high | !D | 53.32 | 34.06, 56.01 (+5.1%) | 34.06 |
| eol_125c | low | D | 54.40 | 17.97, 94.73 (+74.2%) | 18.67 |
| eol_125c | low | !D | 53.31 | 23.98, 105.41 (+97.7%) | 25.94 |

A low pulse judged by its state alone would be written up to 2 ps short, where the flop's
clock-to-QN is up to twice its table value.
