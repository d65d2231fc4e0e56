# udal-shift

Liberty for ASAP7 sequential cells at end of life. udal-shift runs ngspice over the kit's extracted
cell netlists with every transistor's threshold shifted by the defect-centric model (random trapped
charge: RTN and BTI), and writes Liberty (NLDM, with LVF sigma at end of life) that OpenSTA and
Yosys read, for -40 to 125 C. Every figure comes from the project's own ngspice runs; no table of a
shipped library is copied.

## Two commands

    make lib     # the main job, from nothing: characterise the CI sample and write its Liberty
    make test    # what CI runs: the sample, both sample signoff runs, the own checks, the pending list, the tests

`make lib` writes build/sample/lib/udalshift_asap7_seq_{tt_25c,eol_125c}.lib (DFFHQNx2_ASAP7_75t_L
at 25 C on the kit's netlist and at 125 C with the end-of-life shift), the netlists it simulated and a
Verilog model per cell. At the end-of-life corner it also moves each transistor one sigma above and
below its mean shift (build/sample/sensitivity/) and writes the second-order sigma as LVF tables
(ocv_sigma_cell_rise, ocv_sigma_cell_fall, the two transition tables, and rise and fall constraint
sigma on setup_rising and hold_rising, sigma_type early_and_late). A table that the sigma check
misses is left out alone and listed on signoff/pending with its error. An STA tool reads a missing
LVF table as no variation on that edge, so the Liberty's opening comment and reports/sigma.md name
the edges that carry none. In the committed eol_125c sample one is left out: the rise constraint
sigma of hold_rising, whose sigma grid still missed at a refinement point after three rounds
(signoff/pending gives its error). `make samples` copies the two libraries to lib/samples/, where
they are committed and held to a fresh build by signoff's [[rebuilt]]. `make samples` also copies the build's
short report to reports/sample.md (its runs, the assumed inputs, each transistor's shift, the range of
each table).

`make device` writes the Id, gm and gds table of every ASAP7 device flavour (nmos and pmos, rvt, lvt
and slvt) at 1 to 4 fins and -40, 25 and 125 C under build/device/, with each device's Vth by
constant current. `udalshift check device` plays every table back against ngspice, and
reports/device.md is its report. lib/samples/device/ holds one table as a sample.

`make test` also runs the project's own checks and prints signoff/pending. The checks are
`udalshift check device` (every device table against direct ngspice, within 2% above 1 uA and 5 nA
below), `check gate-source` (the series source of a threshold shift against the device tables),
`check shift` (the shift model against worked numbers, and its sampler against the closed-form
CDF), `udalshift check kit-constraints` (setup and hold against the kit's tables), `check constraints`
(every setup, hold and min_pulse_width table against searches of its own at points off its index and
off every point `make lib` searched, each within 2 ps on the whole bracket of its search), `check
sigma` (every written LVF table against Monte Carlo samples of every transistor's shift at points
of the same rule, 200 delay decks and 100 searches a constraint table, sigma estimated with the
written slopes and curvatures on the same draws as a control variate, within 2 ps and 3 standard
errors taken at the smaller of the two sigmas, each point decided to 3 of the estimate's own
jackknife standard errors), `check paths` (a chain of three flops timed by OpenSTA against ngspice, within 10%) and
`check map` (Yosys maps a small design with each written Liberty, every ABC call through
sta/abc_wrapper.sh). `make check` runs them alone and
writes build/sample/checks.md, build/device/device.md, build/shift/shift.md and
build/sample/sigma/sigma.md (the sensitivity vectors, with a plot); `make reports` copies them to
reports/. The shifted signoff configuration plants two faults of the brief
(tests/faults/), an area law scaled the wrong way and a PMOS shift of the wrong sign, and signoff
requires the shift check and the gate-source check to catch them.

Setup, hold and pulse-width tables start on a 4 x 4 sub-grid of the kit's slew index and grow by
interval where a search at one of their refinement points (logarithmic midpoints) misses 2 ps (at
most three rounds; a table that still misses is left out and listed on signoff/pending). The
constraint sigma tables start on 5, 40 and 320 ps and grow by the same rule on their own refinement
points. `make lib` leaves out every table that signoff/pending lists, and build/sample/searches/
records every point it searched for each table, which the checks refuse as their own points.
reports/sample.md gives each table's index and its runs a point. ngspice results are kept in build/cache/, keyed on the deck and the
contents of the files it reads, with their paths taken under the project, $PDK_ROOT or $FLOW_HOME:
a rerun of `make lib` resumes from it, and a copy of it serves another clone of the same commit.
Each entry carries a checksum of its own content and is run again when it does not match.
build/runs/ keeps the run folder of each deck that failed.

`make lib` prints a line on stderr as each cell, corner and measurement starts and ends, with the
decks done of those planned (a group's plan is taken again from its own decks as its jobs end, so
the count planned meets the count done at the end). Ctrl-C stops it with one line that gives the
decks run and those answered from the cache; the same command resumes from build/cache. It runs as many ngspice processes at once as the CPUs it may use; set
UDALSHIFT_JOBS to run fewer (`UDALSHIFT_JOBS=2 make lib`), or start it under `taskset -c 0,1`.
`build/venv/bin/python -m udalshift lib --help` lists the scopes, the outputs and the environment.
`udalshift lib` takes `--config FILE` (config/asap7.toml unless given) and `--cell` and `--corner`,
each repeatable and each checked against the configuration, to run those in place of the
scope's (the outputs still go under build/SCOPE/). `--plan` prints the decks planned per cell, corner and measurement, from the last run's
records where build/SCOPE holds them, and the minutes they take at the last run's rate, and runs
nothing. A corner outside -40 to 125 C is characterised all the same: one EXTRAPOLATED line on
stderr says so before the first deck, and the library's header says so again. How long CI took
on a clean clone, on 8 cores and on 2, is in reports/ci.md with each run's commit; the counts of the
characterisation's decks are in reports/sample.md.

## Tools it needs

- ngspice 45, with the kit's BSIM-CMG OSDI library and its KLU solver (every deck asks for KLU, and
  a deck that ran with another solver fails);
- OpenSTA (`sta`) and Yosys, which read the written Liberty, and Icarus Verilog (`iverilog`), which
  signoff runs on the Verilog models;
- `signoff`, the project's sign-off: `signoff run signoff/sample_nominal.toml` and
  `signoff run signoff/sample_shifted.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF
  OPEN means every failing item stands on signoff/pending;
- Python 3.11 (the Makefile makes a venv under build/ with the pinned packages of pyproject.toml).

Kit files are found from `$PDK_ROOT` (models, OSDI library, .sp and .cdl netlists) and `$FLOW_HOME`
(the shipped SEQ Liberty, for its header and index, and the LEF, for cell areas). A missing variable,
file or tool stops the run with a message that names it.

## Assumed inputs

The kit ships no ageing or variability data. The shift model's inputs, the trap density Not and the
per-trap shift eta_ref of a one-fin device, are the client's assumed inputs in config/asap7.toml, not
fitted to any kit; every shifted Liberty header states them. The area law is not among them: it is
the brief's, eta scaling as 1/sqrt(W*L) (area_power = 0.5, held there by tests/test_area_law.py). The
end-of-life corner therefore stands for no stated lifetime: its shift follows from these assumed
inputs, and no mission profile (years, temperature, duty cycle) is claimed for it, in this README or
in the Liberty header. The method is in docs/method.md.

## Cells

The brief names six cells. Built so far: DFFHQNx2_ASAP7_75t_L. The other five are rows of
signoff/pending; among them DFFASRHQNx1_ASAP7_75t_SL, which stands in for ASYNC_DFFHx1_ASAP7_75t_SL
(the kit lacks it).

## What is not done

signoff/pending lists every figure, cell, corner, arc class and fault of the brief not built or met
yet, with its reason. `make test` prints it.
