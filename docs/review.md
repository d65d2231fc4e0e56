# Review table

Each finding of the design reviews, with the test or run that shows it fixed, or the row of
signoff/pending and the part of the brief that will. Tests are under tests/; "CI" is `make test`.

## First review (DR1 to DR14)

| id | finding, in short | shown fixed by, or pending as |
|---|---|---|
| DR1 | configurations listed corners and cells that CI does not build | CI runs signoff/sample_nominal.toml (tt_25c) and signoff/sample_shifted.toml (eol_125c), each with its locked limits and one cell; the release configurations are pending (brief:release:configurations) |
| DR2 | CI budget, and a pool sized by the host's cores | udalshift/pool.py sizes the pool from os.sched_getaffinity; tests/test_pool.py; CI's counted runs and minutes are printed by `make lib` (build/sample/run.json) |
| DR3 | fingers shifted one by one instead of per transistor | udalshift/kit.py groups fingers through the PM_ nets and holds the grouping to the .cdl; tests/test_kit.py (24 transistors with the .cdl's fins, and a garbled netlist that must fail) |
| DR4 | write Vmin passing below retention | pending: brief:m3:write-test (hold-only control, both directions, confirmed-bracket bisection) |
| DR5 | a search converging to the edge of a bracket that does not hold the answer | udalshift/cell/constraint.py search: both ends confirmed, counted widening, SimulationError with no bracket; tests/test_search.py |
| DR6 | importance-sampling weights and comparison supply | pending: brief:m3:importance-sampling, brief:m3:check-sampling |
| DR7 | a failed measure of a failing trial aborting the search | decks/constraint.sp judges by node voltages at fixed times; clock_to_out is the only may-fail measure; tests/test_spice.py (one may-fail and one unexpected failed measure) |
| DR8 | a pure-percentage kit median on constraints | pending: brief:m3:check-kit-constraints (per entry max(25%, 2 ps), at the median) |
| DR9 | the cost of sampled write tests | pending: brief:m3:write-test, brief:m3:check-sampling |
| DR10 | sigma of constraints by a full search per transistor | pending: brief:m3:sigma-tables, brief:m3:sensitivity (linearised at the boundary) |
| DR11 | the cost of the Monte Carlo sigma check | pending: brief:m3:check-sigma |
| DR12 | a planted shift fault rebuilding the whole library | pending with the faults: brief:fault:eta-area-scaling, brief:fault:pmos-sign, brief:fault:write-readback (each to name a narrow build and command) |
| DR13 | Yosys leaving $_NOT_ unmapped with only sequential cells | pending: brief:m3:check-map (the kit's INVBUF and SIMPLE Liberty read for the combinational cells) |
| DR14 | the release time target | pending: brief:release:configurations (make release prints its count and time) |

## Second review (cases from reading the plan)

| case | finding, in short | state |
|---|---|---|
| 1 | a clock gate's runt GCLK pulse passes a setup or hold trial judged at fixed times | not built yet: the rule (a disabled trial fails if GCLK rises above 10% of VDD at any time of the CLK-high phase) is in the pending row brief:m3:cell:ICGx3_ASAP7_75t_SL. The flop's trials already read the output's extreme over the judging window (decks/constraint.sp, vmax and vmin), not only its value at one time |
| 2 | a minimum pulse width passed with the state barely right and a slow output | not built yet: the rule (right state and clock-to-output within 10% of the long-pulse value) is in the pending row brief:m3:arc:min_pulse_width |
| 3 | no LVF sigma on latch D-to-Q, preset and clear arcs | not built yet: the rule (ocv_sigma on every delay arc) is in the pending row brief:m3:sigma-tables |
| 4 | eta proportional to 1/sqrt(A) gives larger transistors a larger mean shift with the same sigma | fixed: eta = eta_ref*A_ref/A (udalshift/shift/defect.py; docs/method.md, Shift); tests/test_shift.py holds the 1-fin and 6-fin mean and sigma to a hand calculation |
| 5 | an importance-sampling gate passing with no failing samples | not built yet: the rule (effective size and largest weight over failing samples only; none fails) is in the pending row brief:m3:importance-sampling |
| 6 | importance sampling extended to lower supplies, where failures are common | not built yet: the rule (extend from the comparison supply upwards towards 0.70 V, the gate at each supply) is in the pending row brief:m3:importance-sampling |
