# Review table

Each finding of the design reviews, with the test or run that shows it fixed, or the row of
signoff/pending and the part of the brief that will. Tests are under tests/; "CI" is `make test`.

## First review (DR1 to DR14)

| id | finding, in short | shown fixed by, or pending as |
|---|---|---|
| DR1 | configurations listed corners and cells that CI does not build | CI runs signoff/sample_nominal.toml (tt_25c) and signoff/sample_shifted.toml (eol_125c), each with its locked limits and one cell; the release configurations are pending (brief:release:configurations) |
| DR2 | CI budget, and a pool sized by the host's cores | udalshift/pool.py sizes the pool from os.sched_getaffinity; tests/test_pool.py; CI's counted runs and minutes are printed by `make lib` and kept in build/sample/run.json; reports/ci.md lists each clean-clone CI run with its commit, cores and minutes, on 8 cores and on 2 |
| DR3 | fingers shifted one by one instead of per transistor | udalshift/kit_cell.py groups fingers through the PM_ nets and udalshift/cdl_match.py holds the grouping to the .cdl; tests/test_kit.py (24 transistors with the .cdl's fins, and a garbled netlist that must fail) |
| DR4 | write Vmin passing below retention | pending: brief:m3:write-test (hold-only control, both directions, confirmed-bracket bisection) |
| DR5 | a search converging to the edge of a bracket that does not hold the answer | udalshift/cell/constraint.py search: both ends confirmed, counted widening, SimulationError with no bracket; tests/test_search.py |
| DR6 | importance-sampling weights and comparison supply | pending: brief:m3:importance-sampling, brief:m3:check-sampling |
| DR7 | a failed measure of a failing trial aborting the search | decks/constraint.sp judges by node voltages at fixed times; clock_to_out is the only may-fail measure; tests/test_spice.py (one may-fail and one unexpected failed measure) |
| DR8 | a pure-percentage kit median on constraints | udalshift check kit-constraints (udalshift/check/kit_constraints.py), run by CI: per entry max(25% of the kit's value, 2 ps), the median of error over bound at most 1; tests/test_kit_constraints.py (entries just inside and outside, the worst in both orders) |
| DR9 | the cost of sampled write tests | pending: brief:m3:write-test, brief:m3:check-sampling |
| DR10 | sigma of constraints by a full search per transistor | no search per transistor: each transistor runs two trials a point near the boundary, read against the mean-shift netlist's push-out curve (udalshift/cell/sensitivity.py; docs/method.md, Sensitivity and sigma); tests/test_sensitivity.py::test_boundary_shift_against_a_worked_case, tests/test_sensitivity_spice.py::test_constraint_shift_against_a_direct_search |
| DR11 | the cost of the Monte Carlo sigma check | udalshift check sigma runs 50 samples, one delay deck each over every delay point and one search a sample only for each written constraint table checked (reports/ci.md gives CI's minutes) |
| DR12 | a planted shift fault rebuilding the whole library | the faults eta_area_scaling and pmos_sign (signoff/sample_shifted.toml, [[fault]]) run no build: their commands are `udalshift check shift` and `udalshift check gate-source`, seconds each on the built device tables; brief:fault:write-readback stays pending with the write test |
| DR13 | Yosys leaving $_NOT_ unmapped with only sequential cells | pending: brief:m3:check-map (the kit's INVBUF and SIMPLE Liberty read for the combinational cells) |
| DR14 | the release time target | pending: brief:release:configurations (make release prints its count and time) |

## Second round of the design review (DR15 to DR19)

| id | finding, in short | shown fixed by, or pending as |
|---|---|---|
| DR15 | a sigma check at 2 ps alone passes an all-zero table or a factor of 2 | udalshift check sigma holds every written LVF value within 2 ps and within 3 standard errors of the Monte Carlo sigma, and checks transition sigma from the same runs: tests/test_check_sigma.py::test_an_all_zero_table_fails, ::test_a_factor_of_two_fails, ::test_within_and_past_three_standard_errors and ::test_within_and_past_two_picoseconds. The constraint shift is held to a direct search relatively, same sign and within 20%: tests/test_sensitivity_spice.py::test_constraint_shift_against_a_direct_search |
| DR16 | check points fixed in config become grid points once a table grows | udalshift check constraints derives its points from the written index at check time (log-midpoints of the first, last and most curved interval) and fails on a point that equals an index value: tests/test_check_constraints.py::test_a_point_on_the_grid_fails, and ::test_points_of_a_grown_table_lie_off_its_index (on the kit's 7-point index the sub-grid's check points 10 and 160 ps are index values and are not chosen). CI runs the check on the written tables, of which four at tt_25c and five at eol_125c are grown to the 7-point index (reports/checks.md). udalshift check sigma derives its points the same way from each written LVF table: tests/test_check_sigma.py::test_points_of_the_sample_lie_off_the_sigma_grid |
| DR17 | the next items together exceed the CI allowance | each issue's note gives the analyses and minutes it adds. The checks at unseen points, paths and map ran 380 analyses (allowance 700). The tables they grew to the kit's 7-point index raised the sample characterisation from 1,895 to 3,075 analyses, 1,175 over its allowance of 1,900 (pending brief:ci:allowance:sample). The device tables, Vth and playback add 216 analyses against their 200 (pending brief:ci:allowance:device). The sensitivities at eol_125c ran 440 analyses (allowance 1,200) and check sigma 663 (allowance 1,100) in the clean-clone CI runs of 8b9368a, which took 49.1 min on 2 cores (39.7 min before them) and 16.7 min on 8. The CI minutes on 8 and 2 cores are in reports/ci.md |
| DR18 | pending's accuracy rule matched no row, and brief rows stood for the checks of written tables | the project's own accuracy checks are keyed check:NAME and udalshift pending fails on any such row (udalshift/pending.py; tests/test_pending.py::test_own_check_row_fails, with check:constraints among its rows, and ::test_every_own_check_row_is_named); the rows brief:m3:check-constraints, brief:m3:check-paths and brief:m3:check-map are removed, because the three checks are built and gate CI (make test runs them through make check) |
| DR19 | many KS and mean tests at single-test bounds fail a correct sampler | `udalshift check shift` runs five fixed cases (config/asap7.toml, [checks.shift], fixed before the first run): a KS test and a zero-count test at p-value 0.01 and the mean within 3 standard errors, 15 tests in all, not one per transistor. The per-transistor figures are held to worked numbers (tests/cases/shift_numbers.csv), which is deterministic and adds no chance of a false failure; reports/shift.md gives each case's p-values |

## Second review (cases from reading the plan)

Each case, whether it held for the plan, and what was done. The plan is the project's architecture as
first written; the fixes are in this project's code and in the pending rows named.

| case | finding, in short | state |
|---|---|---|
| 1 | a clock gate's runt GCLK pulse passes a setup or hold trial judged at fixed times | held for the plan as written (read, not simulated: the part is not built); not built yet: the rule (a disabled trial fails if GCLK rises above 10% of VDD at any time of the CLK-high phase) is in the pending row brief:m3:cell:ICGx3_ASAP7_75t_SL. The flop's trials already read the output's extreme over the judging window (decks/constraint.sp, vmax and vmin), not only its value at one time |
| 2 | a minimum pulse width passed with the state barely right and a slow output | held, and fixed for the clock of DFFHQNx2_ASAP7_75t_L: a pulse passes only with the right state and clock-to-QN within 10% of its long-pulse value (udalshift/cell/pulse.py). tests/test_pulse.py::test_judged_after_the_storing_edge reads the judging time from the filled deck, for a high pulse (storing edge at 500 ps) and a low pulse (at 500 ps plus its width): 44 ps after the storing edge for a clock-to-QN of 40 ps. SETN and RESETN pulses come with DFFASRHQNx1_ASAP7_75t_SL (pending row brief:m3:cell:DFFASRHQNx1_ASAP7_75t_SL) |
| 3 | no LVF sigma on latch D-to-Q, preset and clear arcs | held for the plan as written (read, not simulated: the part is not built); not built yet: the rule (ocv_sigma on every delay arc) is in the pending row brief:m3:sigma-tables |
| 4 | eta proportional to 1/sqrt(A) gives larger transistors a larger mean shift with the same sigma | not taken: the product follows the brief's law, eta = eta_ref*sqrt(A_ref/A), p = 0.5 (udalshift/shift/defect.py; docs/method.md, Shift), held by tests/test_area_law.py |
| 5 | an importance-sampling gate passing with no failing samples | held for the plan as written (read, not simulated: the part is not built); not built yet: the rule (effective size and largest weight over failing samples only; none fails) is in the pending row brief:m3:importance-sampling |
| 6 | importance sampling extended to lower supplies, where failures are common | held for the plan as written (read, not simulated: the part is not built); not built yet: the rule (extend from the comparison supply upwards towards 0.70 V, the gate at each supply) is in the pending row brief:m3:importance-sampling |

## Review of the first landing (issue 12)

Each numbered finding of the read of the whole tree after issue 2, and what mends it.

| item | finding, in short | mended by |
|---|---|---|
| 1 | the pulse tests never read the deck, so the judging time could be lost unseen | tests/test_pulse.py reads the judging time from the filled deck for the high and the low pulse (44 ps after the storing edge for a clock-to-QN of 40 ps, 27.5 ps for 25 ps), and 500 ps for the reference trial |
| 2 | the six-fin test ran shifts typed into its deck, and the table cited a figure no output gave | the deck is a template whose sources come from defect.mean_shift and gate_source.gate_voltage; the case 4 row above cites what the test asserts (1%), and a second test shows the same deck tells the two area laws apart |
| 3 | the garbled netlist failed on the transistor count, so the connectivity guard was never reached | tests/test_kit.py::test_single_finger_gates_swapped_fail_on_connectivity: two one-finger gates exchange nodes, the count and fins stay, and it fails on connectivity naming the transistors |
| 4 | tests that repeated the product's formula or constants | tests/test_header.py compares with values written out in the test; tests/test_shift.py asserts NT, eta, mean and sigma of one and six fins against numbers worked out in its comments |
| 5 | tests and a rule for what signoff checks (OpenSTA warnings, a re-simulated delay, pending's arcs and reference rows) | removed; udalshift/pending.py keeps only the project's own accuracy checks, a check:NAME row fails (tests/test_pending.py) |
| 6 | NaN written as 0, a pulse width of 0 or less taken as failing without a run, kit-constraints passing a scope without cells | writer.py raises LibertyError on any non-finite value, naming where (tests/test_writer.py); pulse.trial raises SimulationError at a width of 0 or less and runs no deck (tests/test_pulse.py); kc.run and `udalshift check kit-constraints` fail with nothing to compare (tests/test_kit_constraints.py, tests/test_cli.py) |
| 7 | kit tables taken from any pin | header.cell_index takes the cell_rise table of the named output related to the named clock, and kit_constraints compares D's setup_rising and hold_rising against CLK only, on both sides; tests/cases/liberty_scan_flop.lib has an SE pin and another related pin whose tables the old code took |
| 8 | a floating gate passed the .cdl check, and make lib wrote 650 times the leakage | udalshift/cdl_match.py compares the whole connectivity with the .cdl, internal nets matched by structure (the .sp's are numbered, the .cdl's named), series stacks in any order, and fails a net that reaches one device terminal; tests/cases/kit_floating_gate.sp must fail naming its net |
| 9 | config strings taken as booleans, and tracebacks on bad values | udalshift/config.py checks every key's type and every name when the configuration loads, and refuses a key the project does not read; pool.size names UDALSHIFT_JOBS (tests/test_config.py, tests/test_pool.py, tests/test_cli.py) |
| 10 | the kit header read after characterisation | `udalshift lib` reads and checks the kit header, the cell index, the LEF area, the netlists against the .cdl, the job count and the record of runs before its first deck (tests/test_cli.py::test_garbled_kit_header_stops_before_any_deck) |
| 11 | a cached result listing expected names as failed crashed every later run | spice.run holds a cached result to the same reading as a fresh one (spice.accept), else removes it and runs the deck again (tests/test_cache.py) |
| 12 | a rerun from the cache overwrote the record of the run that computed the tables, and lib --help said little | build/SCOPE/run.json keeps every run into the folder and report.md lists them; `udalshift lib --help` lists the scopes, the outputs and PDK_ROOT, FLOW_HOME and UDALSHIFT_JOBS; the README says how to limit the jobs |
| 13 | reltol and step in the text not as in the decks, figures without a committed run | docs/method.md gives ngspice's own tolerances, the 2 ps step of every measured transient and the 5 ps of the leakage deck's settling transients, with its reason in the deck; the 0.4 ps and 3604 pW figures and the state-only pulse table are dropped; `make samples` copies build/sample/report.md to reports/sample.md; CI times stand in reports/ci.md with their commits and commands |
| 14 | .ci/run's install claim, iverilog missing from the README, the Liberty comment's claim about area | .ci/run installs the Debian packages it uses and names the tools that come with the machine's image; the README lists Icarus Verilog; the Liberty comment says the area is the LEF's SIZE |
| 15 | results, header text and shifts living in the wrong modules | CellModel in udalshift/cell/model.py; each transistor's shift (netlist.Shift) made once in cell/netlist.py and carried by the model to the report; the library comment in liberty/header.py; the writer takes the threshold and unit keys from header.py |
| 16 | make lib silent for 15 minutes on 2 cores | udalshift/progress.py prints a line on stderr as each cell, corner and measurement starts and ends, with the decks done of those planned and the cache hits (tests/test_progress.py) |
| 17 | test shapes missing | cases just past each level of constraint.judge (both branches), the delay rail check, the leakage band, the search's widening and trial limits; failing references of constraint and pulse points; port mismatch, missing nfin or L, a LEF without SIZE; header unit mismatch; defect inputs just below 0 and area 0; a missing gate-source shift; pool sizes "1" and garbled; non-finite and refused cache entries; the writer's capacitance max in both orders; tests/test_verilog.py; the report's least and greatest (tests/test_report_build.py) |

## Third round of the design review (DR20 to DR25)

Rows are added as each finding is fixed.

| id | finding, in short | shown fixed by, or pending as |
|---|---|---|
| DR20 | the per-cell allowance of analyses could not hold the sigma work | sigma and its Monte Carlo check run in CI for the sample flop only, at eol_125c; the sensitivities are counted as transistors x directions x decks (udalshift/cell/sensitivity.py, planned_decks) and the check as decks and searches (udalshift check sigma prints both). The analyses and minutes of both against the plan's allowance are in reports/ci.md with the run that measured them, and the rows brief:ci:allowance:sigma-sensitivity and brief:ci:allowance:sigma-check on signoff/pending hold what is over |
| DR21 | withholding a whole arc when one LVF table misses, a missing table read as no variation, and the falling-output excess unexplained | a table that misses is left out alone: check sigma judges each table on its own points (tests/test_check_sigma.py::test_worst_per_table_in_both_orders) and the writer leaves out only the tables named in [characterise.sigma] left_out. The Liberty's opening comment names the edges with no variation (tests/test_header.py::test_comment_names_the_edges_without_variation and ::test_comment_says_every_edge_carries_sigma), as do the README and reports/sigma.md. The falling excess was taken apart by studies/sigma_fall.py (reports/sigma_fall.md, commit 9ca2215): interpolation on the 3 x 3 grid and a set of 50 draws that spread 0.70 to 0.90 along the slopes, not curvature or the decks |
| DR22 | KLU tried only on the nominal netlist, a sampled eol_125c deck stalling under Sparse, and nothing showing that a deck ran with KLU | every deck template holds `.option method=gear klu` (tests/test_spice.py::test_every_deck_template_asks_for_klu), and spice.parse requires ngspice's "Using KLU as Direct Linear Solver" for every analysis: tests/test_spice.py::test_analysis_without_klu_fails, and ::test_deck_without_klu_fails_and_is_not_cached, which runs the divider deck in ngspice without the option. The stalling state (CLK=0, D=1, stored 0, tt_25c) runs at the 2 ps step: tests/test_leakage.py::test_stalling_state_finishes_with_klu_at_the_measured_step. The hung-run guard stays a failure. A singular matrix on the way to an operating point passes only with a completed gmin or source stepping after it (tests/test_spice.py::test_singular_matrix_without_a_completed_stepping_after_it_fails). Sampled eol_125c decks: studies/solver.py (reports/solver.md, commit 006bcfd) ran check sigma's delay deck on samples 80 to 95 of its sampler (the held-back probe's sample 87 among them) under both solvers. Every run finished, in 13 to 22 s under KLU and 15 to 28 s under Sparse (sample 87: 16 s and 16 s), so none stalled under Sparse with today's decks, and their delays and transitions agree within 0.024 ps. Under KLU each of them met 9 to 54 singular matrices on the way to its 9 operating points, every one followed by a completed stepping. In CI (commit 4901c9d) check sigma's 50 sampled decks ran with KLU, and the sample Liberty agrees with the last Sparse build's within 0.015 ps on delays and transitions and 0.08 ps on constraints (reports/solver_libraries.md). The write test's lowest supply waits for the write test (brief:m3:write-test) |
| DR23 | the standard error at the smaller sigma rejects a correct table now and then | kept: check sigma takes s/sqrt(2(N - 1)) at the smaller of the written and Monte Carlo sigma (udalshift/check/sigma.py, Point.standard_error), with cases just either side of both edges at N = 50, 100 and 200 (tests/test_check_sigma.py::test_both_edges_of_the_ratio) and a table 30% below Monte Carlo that fails (::test_a_table_thirty_percent_low_fails). A chance miss is listed like any other. The new-seed score is each review's own and was not run here |
| DR23, issue 39 | a plain standard deviation of 100 or 200 draws errs 0.5 to 4 ps at end-of-life sigmas, so right tables missed 2 ps | a control variate on the written slopes and curvatures, each point decided to three jackknife errors: tests/test_sigma_decision.py |
| DR24 | growing by the kit's index runs out in the last interval | a table whose search at one of its refinement points misses gains, on each axis, the kit's index point inside the interval that holds the missed point, or the interval's logarithmic midpoint where the kit has none left (udalshift/cell/growth.py, split and grow); make lib searches the refinement points of the new index, at most growth_rounds = 3 times, and leaves out a table that still misses, which must stand on signoff/pending: tests/test_grids.py::test_a_table_missing_twice_in_its_last_interval_grows_by_the_midpoint, ::test_a_table_missing_after_the_stated_count_is_left_out_with_its_misses; check kit-constraints compares only the entries the kit has (tests/test_kit_constraints.py::test_only_the_entries_the_kit_has_are_compared) |
| DR25 | Yosys 0.69's reused yosys-abc deadlocking in check map | sta/map.ys runs synth -noabc and `abc -exe` with sta/abc_wrapper.sh; udalshift check map refuses a script that would start ABC any other way before Yosys runs (udalshift/check/map.py, abc_outside_wrapper): tests/test_check_map.py::test_written_script_starts_abc_only_through_the_wrapper, ::test_abc_outside_the_wrapper_is_found, ::test_template_with_a_bare_abc_fails and ::test_sample_run_used_no_reused_abc. check map ran 100 times in a row (two sets of 50) on the sample build of the clean-clone CI run of 4901c9d, beside `make lib` on 8 jobs, the solver study and four Sparse leakage decks that had stalled (load average 3.5 to 13.7 on 8 cores, 65 runs at 8 or more): 100 of 100 passed, each in 4.6 to 10.4 s, against the 600 s guard |

## Fourth round of the design review (DR26 to DR33)

Rows are added as each finding is fixed.

| id | finding, in short | shown fixed by, or pending as |
|---|---|---|
| DR26 | a point judged by the passing end of its bracket, so an error of 2.0 to 2.1 ps passed | one function judges every searched point, within only when both ends of its bracket lie strictly inside the bound (udalshift/cell/boundary.py, within), for growth, check constraints and, on both ends of every sample, check sigma: tests/test_search.py::test_a_bracket_with_an_end_on_the_bound_is_outside (both signs), ::test_a_bracket_whose_ends_lie_inside_the_bound_is_within, ::test_a_missing_or_non_finite_end_fails; tests/test_check_constraints.py::test_just_either_side_of_the_bound; tests/test_check_sigma.py::test_both_ends_of_every_bracket_are_judged |
| DR27 | check constraints derived make lib's own growth points and read its searches from the cache, so it could not fail | growth searches refinement points (log midpoints, udalshift/cell/offgrid.py) and records every point make lib searched per table (build/SCOPE/searches/); check constraints and check sigma judge at two fifths and three fifths of the log span with searches of their own, and fail on a point on the index or in the record: tests/test_left_out_tables.py::test_growth_never_asks_for_a_gate_point, tests/test_check_constraints.py::test_a_gate_point_in_the_record_of_searches_fails, ::test_a_point_on_the_grid_fails, tests/test_offgrid.py::test_gate_points_of_a_two_axis_table, ::test_no_gate_point_is_a_refinement_point_of_the_same_table, tests/test_check_sigma.py::test_a_constraint_point_in_the_record_of_searches_fails |
| DR29 | a setup or hold table left out by growth stopped make lib at eol_125c | the sensitivities, the sigma tables, check sigma, the Verilog model and the Liberty comment take their tables from the written model: tests/test_left_out_tables.py::test_a_setup_table_left_out_at_end_of_life_leaves_make_lib_and_check_sigma_whole, ::test_a_listed_table_is_characterised_and_recorded_but_not_written, tests/test_sensitivity.py::test_a_table_the_model_does_not_hold_gets_no_sigma, tests/test_check_sigma.py::test_a_setup_table_left_out_needs_no_sigma, tests/test_verilog.py::test_a_table_left_out_gives_no_figure |
| DR30 | the sigma grid grown by a slew written into the configuration after the check missed at its own point, a threshold that spent a third of the check's band, and an 80/160 ps tie | [characterise.sigma.grown] is gone and refused; each constraint sigma table grows on its own refinement points where the interpolated sigma differs from the sigma computed there by more than a third of a standard error of check sigma, ties to the upper kit point (udalshift/cell/sensitivity.py, run; growth.split): tests/test_sensitivity.py::test_the_threshold_at_100_samples_is_a_third_of_a_standard_error, ::test_the_rule_at_and_just_past_its_threshold, ::test_a_table_nearly_linear_in_log_slew_keeps_its_grid_and_one_curved_grows, ::test_a_tie_between_two_kit_slews_goes_to_the_upper, ::test_a_table_that_misses_after_the_stated_rounds_is_left_out; tests/test_config.py::test_the_stated_sigma_growth_of_before_is_refused |
| issue 40 | CLK fall_power after D moved with CLK high written as with D held, 28 to 40% low | the pin deck runs that edge; a state more than 5% from its pair's mean gets its own when group: tests/test_clock_edge_power.py::test_a_falling_clock_edge_sums_as_the_run |
