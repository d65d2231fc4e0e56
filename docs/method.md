# Method

What udal-shift does to turn the kit's transistor netlists into Liberty, as built now. Parts of the
plan not built yet stand on signoff/pending.

## Netlists (udalshift/kit_cell.py, udalshift/cdl_match.py, udalshift/cell/netlist.py)

The cell is the kit's extracted .sp subcircuit with the PM_ parasitic subcircuits it instantiates
(resistors and coupling capacitors as extracted), devices renamed N... and W= dropped for the OSDI
BSIM-CMG, which takes nfin and L. Ports keep the .sp's order (VSS VDD CLK D QN for the sample flop).

Fingers are grouped into transistors: each device terminal is resolved to its net through the PM_
subcircuit that lists it, and devices of one model on the same gate, channel and bulk nets are one
transistor. The grouping is held to the kit's .cdl: count, fins, and the whole connectivity, with the
.sp's internal nets matched to the .cdl's by structure, and a net that reaches one device terminal
only fails. DFFHQNx2_ASAP7_75t_L gives the .cdl's 24 transistors from 26 devices, its 6-fin QN
drivers each made of two 3-fin devices.

## Device tables (udalshift/device/, decks/device_iv.sp, decks/device_vth.sp)

Every model of the kit's three flavours (nmos and pmos, rvt, lvt and slvt), at 1 to 4 fins, L = 20 nm
and -40, 25 and 125 C, has one .dc deck that loads the models once and sweeps |Vds| inside |Vgs|, both
from 0 to 0.7 V in 10 mV steps (PMOS with both negative, reported by magnitude). It gives |Id| and the
OSDI model's own operating-point gm and gds at each of the 5,041 points, and the deck's echo of the
grid's ends is held to the grid asked for. Each table is a CSV under build/device/ whose header names
the model, fins, temperature, the run that made it and how gm and gds were obtained.

The tables are interpolated by a monotone cubic (PCHIP, as scipy's) along Vds and then along Vgs.
We chose it over linear interpolation, which errs most where Id bends from exponential to square law
near 1 uA, and over interpolating log(Id), which cannot be taken near Vds = 0, where Id passes
through zero.

Vth is the |Vgs| at which |Id| reaches Icrit at |Vds| = 50 mV, the per-transistor method of the lead
paper (Joint Impact of Random Variations and RTN on Dynamic Writeability in 28nm Bulk and FDSOI SRAM,
Sec. III), on a 1 mV sweep, interpolated in log(Id) between the two points that bracket it. Icrit is
100 nA times W/L with W the fins' effective width, 352.5 nA per fin. A temperature outside -40 to
125 C is computed and marked EXTRAPOLATED in the table's header and in every report row.

`udalshift check device` plays every table back against direct ngspice at the centre of every grid
cell (4,900 points a table, off the grid in both axes and in the last interval of each). Every point
must be within 2% of |Id| where the direct |Id| is above 1 uA, and within 5 nA at or below it.
reports/device.md lists each device's Vth and each table's worst point.

## Shift (udalshift/shift/)

The defect-centric model of the second paper ("Evaluation of Parameter Dependence of Random
Telegraph Noise Using Circuit-level Simulations", Sec. 3.2 to 3.5): a transistor of gate area
A = W*L holds a Poisson number of traps of mean NT = Not*A, each shifting the threshold by an
exponential amount of mean eta; the mean shift is eta*NT (its eq. (8)), the variance 2*eta^2*NT.
W = nfin*(2*hfin + tfin) with hfin and tfin read from the model card (32 nm, 6.5 nm in 7nm_TT.pm).

Area scaling of eta. eta = eta_ref*(A_ref/A)^p with p = 1/2 ([shift] area_power = 0.5): the
brief's law, eta scaling as 1/sqrt(W*L) (Milestone 2), and the second paper's eq. (3). The mean
shift eta*NT then grows as sqrt(A) and sigma = eta*sqrt(2*NT) is the same at every area. The law is
not a client input; tests/test_area_law.py holds every transistor of the sample flop to it. Every
shifted Liberty header and report states p beside Not and eta_ref.

Inputs (config/asap7.toml), ASSUMED, not fitted to any kit: NMOS Not = 5e11 cm^-2, eta_ref = 4 mV;
PMOS Not = 8e11 cm^-2, eta_ref = 5 mV; A_ref the one-fin device at L = 20 nm. At L = 20 nm the mean
shift is, by fin count (tests/cases/shift_numbers.csv, p = 0.5):

| fins | NMOS mean (mV) | PMOS mean (mV) |
|---|---|---|
| 1 | 28.20 | 56.40 |
| 2 | 39.88 | 79.76 |
| 3 | 48.84 | 97.69 |
| 6 | 69.08 | 138.15 |

with sigma 15.02 mV for every NMOS and 23.75 mV for every PMOS. The comment at the head of each
shifted netlist lists each transistor's mean shift.

Sampler and closed form. A sample draws a Poisson number of traps and, for each, an exponential
shift of mean eta, so that n traps give an Erlang(n, eta) shift and none gives exactly zero. Every
transistor's draw has its own seed, keyed by the root seed, cell, corner, sample index and
transistor, so a sample does not depend on the order of work. The closed form is the Poisson
mixture of Erlang CDFs, F(x) = exp(-NT) + sum over n of Poisson(n; NT)*P(n, x/eta), with its atom
exp(-NT) at zero, the sum cut where the Poisson tail falls below 1e-12.

The shift is applied as a series source on every finger's gate: Vsh g g_sh DC v with v = +dVth for
NMOS and -dVth for PMOS, so that a positive shift weakens both. The end-of-life corners use each
transistor's mean shift; the spread about it goes into the LVF sigma tables (Sensitivity and sigma,
below).

`udalshift check shift` holds the model to numbers and to its own closed form:
- Every transistor of DFFHQNx2_ASAP7_75t_L (1, 2, 3 and 6 fins) under p = 1 and p = 1/2: NT, eta,
  mean and sigma against tests/cases/shift_numbers.csv, worked from the geometry and the assumed
  inputs without the project's functions, within 1e-4. These numbers are always of the inputs the
  file states: the model card and lengths must match it, and where config [shift] differs, the
  figures are computed on the stated inputs and one line names each key that differs with both
  values, so the configured inputs are then judged by the sampler cases alone.
- Five fixed cases, drawn from the configured inputs (polarity, fins, law, and one of NT = 1.41, where the atom at zero matters), each
  a sample of 2000 with a fixed seed. The positive draws must pass a Kolmogorov-Smirnov test against
  the closed form (p-value at least 0.01), the count at zero a binomial test against exp(-NT), and
  the mean must lie within three standard errors of eta*NT. The cases and seeds were fixed in config
  before the first run. Each extra test at these bounds raises the chance that a correct sampler
  fails one (second round of the design review, DR19), so the set stays small.

`udalshift check gate-source` holds the series source to the device tables. One NMOS and one PMOS
of each flavour, with 2 fins at 25 C, are swept with a source of 28.2 mV, a shift off the tables'
10 mV grid. Every point must match the table at |Vgs| less the shift within the playback bound, and
the constant-current Vth must rise by the shift within the 1 mV sweep step, in the weakening
direction for both polarities. reports/shift.md holds both checks' figures.

## Decks (udalshift/decks/, udalshift/spice.py)

Deck templates with @name@ placeholders; each run in its own folder under build/runs/, ngspice in
batch with one thread, the kit's 7nm_TT.pm and bsimcmg.osdi, `.option method=gear klu` with ngspice's
own tolerances (reltol 1e-3, abstol 1 pA, vntol 1 uV), and a largest time step of 2 ps (tmax_ps in
config/asap7.toml) in every transient, the leakage deck's included. Every input starts low at
t = 0 (the flop's operating point does not converge with D high and CLK low at t = 0) and moves to
its level before the first edge. Inputs are straight ramps of full swing slew/0.8 (the kit
header's 10% and 90% slew thresholds, derate 1); delays are taken between 50% points.

Every deck asks for KLU as its linear solver, not ngspice's default Sparse 1.3. In the flop's state
CLK=0, D=1, stored 0 at tt_25c, Sparse fails Newton on two PMOS stack nets that only leakage holds
(N_M15_d/N_M16_s and N_M17_d/N_M18_s, beside the kit's 1e-5 ohm extracted resistors, as a probe of
the design review found), and its time step falls to tens of femtoseconds. The leakage deck at a
2 ps step took 390 s under Sparse and 15 s under KLU, with the same output in all 8 states
(reports/solver.md, made by studies/solver.py). ngspice names its solver once for every analysis,
and a deck whose output does not name KLU for each of them fails, so a deck that fell back to Sparse
is never read.
tests/test_leakage.py::test_stalling_state_finishes_with_klu_at_the_measured_step runs that state
at 2 ps under the hung-run guard.

Under KLU the operating point of most eol_125c decks meets a singular matrix, at the internal
thermal node of a BSIM-CMG device (the kit's cards set shmod = 0) or at a stack net, and ngspice
then steps gmin or the sources until it converges. The warning is accepted only when a stepping
completes after it; one with no completed stepping after it fails the deck. In the clean-clone CI
run of commit 4901c9d, 2,408 of the 4,191 decks met one (every one at eol_125c), and 79 of them
needed source stepping. On the sensitivity deck of transistor M2, for example, every one of the 9
operating points went that way (Newton singular, both gmin steppings failed, source stepping
completed), where Sparse had needed only the dynamic gmin stepping; its 36 delays and transitions
agree within 0.001 ps between the two solvers (the deck of the clean-clone CI run of commit 443b1ab
against the same deck with KLU in a `make lib` run of commit 5fa04f6). Over the whole sample the
Liberty of the first KLU build agrees with the last Sparse build within 0.015 ps on every delay and
transition, within 0.08 ps (under the search's 0.1 ps) on every constraint and pulse width, within
0.001 ps on every sigma and within 1% on leakage (reports/solver_libraries.md, made by
studies/compare_libraries.py).

Output is read from "name = value" lines. A measurement that fails and is not listed as may-fail in
its caller, any ngspice error, a non-zero exit, a missing or non-finite value raises SimulationError
naming the run folder. Results are cached by the deck's text and the bytes of every file it reads,
and a cached result must pass the same reading as a fresh one, or it is removed and the deck runs
again.

## Clock-to-output delay and transition (udalshift/cell/delay.py, decks/arc_delay.sp)

One deck per slew row, every load of the row in one ngspice process (alterparam and reset). A fast
clock edge stores D = 0; the first measured clock edge stores D = 1 (QN falls: cell_fall,
fall_transition), the second stores D = 0 (QN rises: cell_rise, rise_transition); both measured edges
have the point's slew. Each point also checks that QN starts and ends each edge at the rails. The
index is the kit's for the cell (slew 5 to 320 ps, load 1.44 to 92.16 fF), taken from the kit's
cell_rise table of QN related to CLK. No points were added, because signoff's delay and slew items,
on and between grid points, pass at both sample corners in CI (`make test`).

## Setup and hold (udalshift/cell/constraint.py, decks/constraint.sp)

One transient per trial. The offset x runs between 50% points and is signed so that a larger x is
safer (setup: D before the clock; hold: D after it). A trial passes when QN is past 50% toward its
expected level no later than 1.1 times its clock-to-QN delay at a long offset (300 ps), stays past 50%
to 200 ps later and ends within 10% of the rail; the judgement reads node voltages at fixed times, so
a failing trial completes. The reference delay comes from a trial at the long offset, which must pass.
The setup or hold is the least passing x with a failing trial at most 0.1 ps below it
(udalshift/cell/boundary.py, search). Each trial gives its margin, QN's clock-to-QN less its limit
(1.1 times the long-offset delay): below 0 on a pass, above 0 on a failure whose QN switched late,
none where QN did not switch or failed for another reason. The first trial is at the point's start.
Each next trial goes where the margins put the boundary, half the resolution past it to the side
that closes the bracket: inverse quadratic interpolation through the three margins nearest 0 once
both ends of the bracket have one, or one lies within 1 ps of 0 (the push-out curve bends, so a
straight line through far margins misses); else the neighbour's push-out curve, read at the margin
nearest 0; else the secant through one side's margins. Where no margin places it, the bracket is
bisected, and outside a bracket the search steps out by the start's step, doubling, at most 5 times
each way; a bracket that two trials have not halved is bisected. The search raises when no bracket
forms or 24 trials are spent.

A table's points are searched row by row in one job (udalshift/cell/constraint.py, table). Each
starts where the points found around it put it (boundary.start): between the two found beside it
along an axis (straight in the logarithm of the slew) or, beside one found point, that point moved
by the difference the neighbouring row or column shows between the same slews, with a first step of
1 ps; at a table's edge, straight on from the two found along the axis in the square root of the
slew (of the straight, logarithmic and square-root extrapolations tried on the sample flop's tables,
the nearest), with a first step of 4 ps; a table's first point starts at 0 ps with a step of 20 ps.
The push-out curve a point met, its trials' offsets from its answer with their margins, goes to the
next point's search.

The constraint tables start on a 4 x 4 sub-grid (5, 20, 80, 320 ps) of the kit's 7 x 7 slew index, D
(constrained pin) by CLK (related pin), with QN loaded by the smallest load of the delay index. They
grow by interval (udalshift/cell/growth.py). After every table is searched, make lib searches each
table at its refinement points, derived from the table as it would be written (its values at the
Liberty's four decimals): on each axis, the logarithmic midpoints of the first interval, of the last
interval and of the interval of largest curvature (udalshift/cell/offgrid.py). The curvature of an
interval is how far a parabola through three neighbouring entries departs from the straight line
that interpolation draws, at the interval's midpoint, over every row along that axis. A 2-D table
gets the pairs (first, first), (curved, curved) and (last, last), and (first, last) and (last, first)
while two of those coincide, so that three lie off the grid in both axes.

A searched point is within the 2 ps bound only when its whole bracket is: the least passing offset and
the failing trial at most 0.1 ps below it must both lie strictly inside the bound around the written
value (udalshift/cell/boundary.py, within). An answer whose passing end sits exactly on the bound is
outside, because the boundary can lie anywhere in the bracket. Growth, the gate and check sigma's
searches judge through this one function.

A table whose refinement point misses gains, on each axis, the kit's index point inside the interval
that holds the missed point (the upper of two equally near the interval's midpoint), or that
interval's logarithmic midpoint where the kit has no point left in it. The new points are searched
from their neighbours and the refinement points are derived again. This repeats at most
growth_rounds = 3 times ([characterise]). A table that still misses is left out of the library,
named with its misses in the report and in build/SCOPE/searches/, and must stand on signoff/pending as
brief:m3:constraint:CELL/CORNER/TABLE. make lib also leaves out every table that signoff/pending lists
so, and still characterises and records it. The record holds, per table, its index, rounds, values,
runs a point, refinement points with their brackets, and every point make lib searched or ran for
that table, the sigma work's included. The Liberty holds one template per index in use, and an index
can differ between the two axes.

## Pin capacitance (udalshift/cell/pincap.py, decks/pin_cap.sp)

Charge drawn from the pin's source over each 20 ps edge, over the supply, with the other input held
low and then high; the larger of the two states is written as rise_capacitance and
fall_capacitance, and capacitance is the larger of those. The clock's runs with D moved while the
clock is high (Internal power) give its falling edge's energy only, not its capacitance.

## Liberty (udalshift/liberty/)

The header (units, thresholds, slew derate) is read from the kit's shipped SEQ Liberty with
liberty-parser, and held to what the decks assume; the cell's delay index is read from its tables
there; cell area is the SIZE of the kit's LEF macro. No value table of the kit's is written. One
library per corner, each with a comment naming the command that wrote it and, for a shifted corner,
the assumed inputs. A Verilog model per cell carries the function and a specify block whose delays
and checks lie inside the written tables, for signoff's logic and liberty checks.

## Clock pulse width (udalshift/cell/pulse.py, decks/pulse_width.sp)

min_pulse_width on CLK: the narrowest high pulse (rise_constraint) and low pulse (fall_constraint),
each with D = 1 (when "D") and D = 0 (when "!D"), at each clock slew of the constraint sub-grid,
grown by interval as the constraint tables are. A
high pulse stores D at its rising edge; a low pulse opens the master and its rising edge stores D.
The pulse has ramps of full swing slew/0.8, cut to a triangle of the same 50% width when it is
narrower than a ramp. A pulse passes as a constraint trial does: the output reaches the new value no
later than 1.1 times its clock-to-QN delay after a long pulse, stays there and ends at the rail (so
a pulse after which the slave only barely regenerates fails; second review of the plan, case 2).
The width is found by the constraint search, its first point starting at 30 ps with a step of
20 ps and the others from their neighbours with a step of 5 ps (1.25 ps between two found). A pulse
that fails by the state, not by the delay, has no margin, so these searches mostly bisect.

## Leakage (udalshift/cell/leakage.py, decks/leakage.sp)

Each of the 8 states of CLK, D and the stored value is set by a transient (the value is stored by a
clock edge, then the inputs take the state's levels), whose node voltages at 3 ns are written out
(wrnodev). An operating point started from them (.nodeset) gives the settled currents, because some
inner nodes of a stack settle over far longer than a transient can run. The power
is drawn from the supply and both inputs, -V*I summed. Written as one leakage_power group per state
(when over CLK, D and QN) and cell_leakage_power as their mean.

## Internal power (udalshift/cell/power.py)

The delay deck integrates the supply current over each measured clock edge's window (the data edge
lies outside both windows). The output's rise_power and fall_power are that energy less the leakage
of the state the edge leaves over the window, and less the load's C*V^2 on the rising edge, where
the supply charges the load. D's rise_power and fall_power come from the pin deck's windows, with
the output not switching (the deck stores the held D first, and fails if the output moves), as the
mean over the clock's two levels. The clock's figures are kept for each state of D and the stored
value before the edge. Its rising edge is run with D held at the stored value; where D differs from
the stored value the rising edge moves QN, and the clock's rise_power there is 0, because the
output's arcs already hold the whole energy of that edge. Its falling edge is run with D held, and
again with D moved to the other level at 450 ps while the clock is high, so that the falling edge
opens the master latch onto a value other than the stored one. The two states with D at the stored
value, when "(D & !QN) | (!D & QN)", and the two with D moved, "(D & QN) | (!D & !QN)", are each
written as one group with the pair's mean while that mean lies within clock_power_pct (5%, the
brief's bound on a value against a direct run) of each state's own rise_power and fall_power, and
as one group per state otherwise. In the samples (make samples at 4f05c6a) the pair with D at the
stored value is one group: rise_power 0.4825 fJ and fall_power 0.719 fJ at tt_25c, 0.4844 and
0.7085 fJ at eol_125c. The moved pair is written per state, rise_power 0 and fall_power 1.0006 fJ
under "D & QN" (stored 0, D 1) and 1.1525 fJ under "!D & !QN" (stored 1, D 0) at tt_25c, 0.9876
and 1.1439 fJ at eol_125c.

## Sensitivity and sigma (udalshift/cell/sensitivity.py, decks/constraint_points.sp)

At a shifted corner we move each transistor i alone one sigma (eta*sqrt(2*NT)) above and one sigma
below its mean shift, the others staying at theirs, and measure every figure m on the two netlists.
With x_i the transistor's shift from its mean in sigma units, the central differences give its slope
and curvature in units of one sigma:

    a_i = (m(mu + sigma_i) - m(mu - sigma_i)) / 2
    c_i = (m(mu + sigma_i) + m(mu - sigma_i)) / 2 - m(mu)

The figure is taken as m(mu) + sum of (a_i x_i + c_i x_i^2) over independent transistors. Its
variance then follows from the shift's own moments. The shift is compound Poisson with exponential
steps, whose cumulants are k2 = 2 NT eta^2, k3 = 6 NT eta^3 and k4 = 24 NT eta^4, so x_i has skew
g_i = 3/sqrt(2 NT) and excess kurtosis k_i = 6/NT, and

    sigma^2 = sum of a_i^2 + 2 a_i c_i g_i + c_i^2 (k_i + 2)
    E[m] - m(mu) = sum of c_i

The library writes this second-order sigma as LVF (ocv_sigma_cell_rise, ocv_sigma_rise_transition
and the fall pair on the CLK to QN arc, ocv_sigma_rise_constraint and ocv_sigma_fall_constraint on
setup_rising and hold_rising, sigma_type early_and_late), each on its own lu_table_template. The
first-order sigma sqrt(sum of a_i^2) is kept in the sensitivity record and reported beside it.
tests/test_sensitivity.py holds the formula against a Monte Carlo of a made-up quadratic figure
whose shifts come from the project's sampler (200,000 draws of three transistors with NT = 2, 7 and
40, within 1.5%).

Delay and transition sigma lie on the NLDM delay index itself (7 x 7). One deck a transistor and
direction (decks/delay_points.sp) runs all 49 points, and the change is its difference from the same
deck on the mean-shift netlist. It is the NLDM deck without the supply energy: the clock falls in
10 ps between the measured edges, and the falling edge's window is 100 ps plus the ramp plus 8 ps
per fF, the rising edge's, which a sample's PMOS slows most, 100 ps plus the ramp plus 16 ps per fF.
Constraint sigma starts on a 3 x 3 grid of 5, 40 and 320 ps on both axes (config/asap7.toml,
[characterise.sigma]) for every setup and hold table the library holds, so a table left out of the
NLDM has no sigma work at all. A grid point that the table's own index lacks gets its boundary from a
search on the mean-shift netlist, started at the table's interpolated value. The grid grows by the
NLDM tables' rule on refinement points of its own (the logarithmic midpoints of the first, the most
curved and the last interval of each axis of the sigma table), never on the Monte Carlo check's
points. At each refinement point make lib runs the same central differences and compares the
second-order sigma computed there with the table interpolated there. An interval where the two differ
by more than a third of a plain standard error, sigma/sqrt(2(N - 1))/3 at check sigma's N (2.37% at
N = 100, a ninth of the relative side of that check's bound), gains a point, within the same three
rounds (udalshift/cell/sensitivity.py, run).
The kit's 80 and 160 ps lie equally far from the midpoint of 40 to 320 ps, and the tie goes to the
upper one. A table whose refinement still misses after the rounds is left out and listed like any
missed sigma table. Every pass of the sigma work (the first, and each round's refinement and new grid
points) is counted in the sensitivity record, and reports/sigma.md lists the passes with their
analyses.

In the make lib of the committed eol_125c sample (reports/sample.md names its run) the two setup
grids and hold_rising fall_constraint met every refinement point in two rounds, and hold_rising
rise_constraint still missed after the third and is left out (signoff/pending gives its
error). The interpolation error, up to 16% at the refinement points of the 3 x 3 grids, falls to
0.7 to 2.2% at the last points of the three tables that pass, and to 0.7 to 5.4% at those of
hold_rising rise_constraint, whose misses at 5.95 ps are 0.025 ps against a threshold of 0.011 ps.
Under the earlier area law (p = 1) the sigma computed at small slews jittered by about 0.05 ps from
point to point, against a threshold of 0.01 to 0.03 ps there. studies/sigma_noise.py (reports/sigma_noise.md)
computed hold_rising rise_constraint along its diagonal from 5 to 10 ps once at the project's settings
and once at reltol 1e-4 with a 0.5 ps step. The first gives 0.299, 0.404, 0.318 and 0.410 ps, the
second 0.355, 0.364, 0.377 and 0.421 ps, so the jitter is the simulator's, not the table's, and waits
for converged settings (design review, fourth round, finding 7).

Every netlist with its own shifts (a transistor moved, or a Monte Carlo sample) starts its operating
point with a .nodeset on both nodes of the latch that drives QN (netlist.start_state). With every
input low that latch is closed, and without it some samples settled half way and took some 15,000
femtosecond steps before the first clock edge.

Constraints are read from clock-to-QN near the boundary, not searched per transistor. On the
mean-shift netlist one deck per point runs the long offset and the boundary plus 0, 0.25, 0.5, 1, 2,
4, 8 and 16 ps, and keeps the part where clock-to-QN falls (far from a hold boundary the output comes
a little early and then slows again). A moved transistor is taken to shift that curve along the
offset by s and up by its change c of long-offset clock-to-QN, so its trial at offset x reads back
s = x - T^-1(T_i(x) - c). Its own boundary, where its clock-to-QN reaches 1.1 times its own long
value, then lies s + T^-1(1.1 T_long + 0.1 c) - T^-1(1.1 T_long) from the mean-shift one
(boundary_shift, with worked cases in tests/test_sensitivity.py). T^-1 is a monotone cubic through
the curve, extended at most 2 ps above its top by the first interval's slope.

Each transistor and direction runs two trials a point, a deck a round:
- first, the long offset once per output edge and clock slew, and each point where the base curve is
  half way down, on its steep part;
- second, each point at its first estimate plus 0.5 ps, for the moves whose first estimate is at
  least a tenth of the point's root sum of squares over the moves of that direction.
A trial whose output stays, or switches too late to read back, runs again further out, by its step
and then twice the last move, at most 4 times; then the run fails.

The one-sided first-order sigma of commit 9ca2215 (a 3 x 3 delay grid, 50 samples in the check)
wrote cell_fall and fall_transition 1.2 to 1.46 times the Monte Carlo sigma. studies/sigma_fall.py
(reports/sigma_fall.md, run at that commit) took the excess apart at the falling check points:
- the sensitivity and sample decks shift every finger of the output pull-down alike, and the
  mean-shift netlist gives the same figures with and without the start state;
- curvature accounts for 4 to 5% of the cell_fall excess and -5 to 5% of the fall_transition excess;
- interpolation between the 3 x 3 grid points accounts for 45 to 53% of the fall_transition excess
  and up to 37% of the cell_fall excess;
- the rest matches the spread of the check's own 50 draws projected on the slopes measured at the
  point, 0.70 to 0.90 of its expected value, which 0 to 148 of 1000 further sets of 50 draws of the
  same sampler matched. The samples follow that projection with a slope of 1.00 to 1.12.
Delay sigma now lies on the delay index itself, and the check draws 200 samples, so that a set of
draws that happens to spread little along the slopes weighs less.

CI compares one point with direct searches to 0.01 ps (tests/test_sensitivity_spice.py,
hold_rising rise_constraint at 5 ps D slew and 320 ps CLK slew, the transistor of largest slope, up
and down, within 20%), and the sign and size of the output pull-up's effect on cell_rise against
the NLDM deck.

## Setup, hold and pulse width at unseen points (udalshift/check/constraints.py)

`udalshift check constraints` reads every setup_rising, hold_rising and min_pulse_width table back
from the written Liberty of each corner and judges it at points of its own, derived from the written
index at check time by a rule distinct from the refinement points': on each axis, two fifths of the
logarithmic span of the first interval and of the interval of largest curvature, and three fifths of
the last interval, paired as the refinement points are. The kit's slews are 5 ps times powers of 2,
so these points never fall on a kit slew or a midpoint (thirds of 5 to 40 ps would be the kit's 10 and
20 ps), and a quadratic's interpolation error there is 24/25 of its largest. A point that equals an
index value, or that make lib's record of searches holds for that table, fails the check, and so does
a missing or garbled record.

At each point the check runs its own search, starting at the interpolated value with a step of 2 ps,
to 0.1 ps, with the table's own trial (push-out 10%, QN at the smallest load). The written table is
interpolated linearly in each index between its neighbouring entries, as OpenSTA does, and every point
must lie within 2 ps on its whole bracket. The tables that make lib left out are judged too, from its
record: each must stand on signoff/pending, a listed table that the library holds fails the check,
and so does a listed table that is within at every point, so that its row is taken off. Until the
commit that made this change, the check's points were make lib's own growth points, read back from
its cache, so it could not fail (design review, fourth round, finding 2).

In the clean-clone CI run of commit fb389fc the check ran 315 decks of its own, none from the cache,
and passed 24 of 24 points at each corner. The worst were -1.23 ps at tt_25c, setup_rising
rise_constraint at (183.79, 183.79) ps, and +1.90 ps at eol_125c, min_pulse_width rise_constraint
when D at 183.79 ps (reports/checks.md). In the run of f8f3956 the whole-bracket rule grew tt_25c setup_rising fall_constraint by 10 ps on the D axis and 160 ps on the
clock axis, because its refinement point at (10, 160) ps read -2.00 ps on a bracket reaching -2.10 ps.

The first run of the check, on 2026-12-20 with every table on the 4 x 4 sub-grid (the libraries of
commit 6547f56), missed at these points; until the growth by interval, each of these tables took the
kit's 7-point index at its corner:

| corner | table | point (ps) | searched (ps) | written (ps) | error (ps) |
|---|---|---|---|---|---|
| tt_25c | hold_rising fall_constraint | 160, 160 | 26.55 | 24.36 | +2.19 |
| tt_25c | min_pulse_width fall_constraint when D | 160 | 48.42 | 46.17 | +2.25 |
| tt_25c | min_pulse_width rise_constraint when !D | 160 | 43.16 | 40.47 | +2.69 |
| tt_25c | min_pulse_width fall_constraint when !D | 160 | 50.34 | 48.28 | +2.06 |
| eol_125c | setup_rising fall_constraint | 10, 160 | -16.91 | -14.66 | -2.25 |
| eol_125c | hold_rising fall_constraint | 160, 160 | 28.51 | 25.95 | +2.56 |
| eol_125c | min_pulse_width fall_constraint when D | 160 | 58.64 | 56.02 | +2.62 |
| eol_125c | min_pulse_width rise_constraint when !D | 160 | 46.71 | 43.96 | +2.75 |
| eol_125c | min_pulse_width fall_constraint when !D | 160 | 61.41 | 59.04 | +2.38 |

Every miss lies in the last interval of the clock slew (80 to 320 ps), where the pulse width and the
hold of a falling D bend most. Grown by interval, in the clean-clone CI run of commit 3de8e50, the
same nine tables gain one slew in one round and then pass (reports/sample.md): hold_rising
fall_constraint at both corners takes 160 ps on both axes; setup_rising fall_constraint at eol_125c
takes 10 ps on the D axis and 160 ps on the clock axis; the pulse-width tables rise_constraint when
!D, fall_constraint when D and fall_constraint when !D take 160 ps at both corners. Every other table
keeps the 4 x 4 or 4-point sub-grid. On the slews both indices hold, every constraint and
pulse-width entry of both corners' samples at 3de8e50 lies within 0.096 ps of the samples at
89ffe2f, inside the search's resolution of 0.1 ps (studies/common_entries.py, run on the two
commits' lib/samples).

## Timed paths (udalshift/check/paths.py)

`udalshift check paths` times a chain of three DFFHQNx2_ASAP7_75t_L (sta/designs/chain3.v) in OpenSTA
with the written Liberty of each corner and runs the same chain in ngspice. Each QN drives the next
D through a wire capacitor, and the clock is an ideal ramp of the stated slew (config/asap7.toml,
[checks.paths]). The path delay is taken from the launching CLK pin's 50% point to the capturing D
pin's 50% point, for a rising and a falling D, on both flop-to-flop paths. The ngspice chain is
built from the netlist that signoff simulates at that corner (the kit's .sp at tt_25c, the shifted
netlist at eol_125c), with the same capacitors and clock ramp. Every path must be within 10% of
ngspice. OpenSTA also writes SDF and reads it back, and the paths are timed again from it, with no
warning or error in its output.

## Mapping (udalshift/check/map.py)

`udalshift check map` has Yosys map a 4-bit LFSR (sta/designs/lfsr4.v) with dfflibmap on each written
Liberty and abc on the kit's shipped INVBUF and SIMPLE Liberty, read where the kit keeps them. It
passes when no generic cell is left and every flop of the mapped netlist is the written
DFFHQNx2_ASAP7_75t_L, as many as the RTL has. OpenSTA then reads the mapped netlist with the written
and the kit's Liberty and reports its worst path with no warning.

Yosys 0.69 runs ABC as one yosys-abc process that it keeps behind a pipe, and the two can wait on
each other for good: a clean-clone CI run of commit 443b1ab hung for 600 s in this check's synth.
Every ABC call therefore goes through sta/abc_wrapper.sh (`abc -exe`), which makes Yosys start one
ABC process a call and wait for it to exit, and synth runs with -noabc. The check refuses a script
that would start ABC any other way, before Yosys runs.

Yosys 0.69 hands abc a merged SCL of its -liberty files, and yosys-abc crashes on it. The
abc step is therefore given the INVBUF file alone, and its script (sta/map.abc) reads both kit files
with one read_lib, which ABC merges. OpenSTA warns (1212) on ten timing groups of the kit's SIMPLE
file that name an output as related pin (FAx1 and HAxp5); that one message is held off while that
one file is read, and our Liberty, the INVBUF file and the netlist are read with every message on.

## Sigma at unseen points (udalshift/check/sigma.py)

`udalshift check sigma` reads every LVF table back from the written Liberty of each shifted corner,
and takes a table left out from the sensitivity record, so that every table is judged. It demands the
delay tables and the sigma of each setup and hold table the library holds. Its points come from the
written index at check time by the gate's rule: the delay tables' points (two fifths of the first and
most curved interval, three fifths of the last) give the slews and loads of one deck, and every delay
table is judged at every slew and load of it. Each constraint table is judged at three fifths of the
logarithmic span of its last interval on both axes, a point that must lie off its index and off every
point make lib searched for that table.

The Monte Carlo samples come from the Milestone 2 sampler (seed root 20261219 with the cell, corner
and sample), one netlist a sample. Sample k runs the delay deck for k below 200, and a search of each
constraint point for k below 100. Each search starts at the mean-shift value (a search on the
mean-shift netlist) and steps out to one side by 3 ps, doubling, until a trial on the other side
closes the bracket. A sample that fails in ngspice stops the check. Each sample's answer is a bracket,
so the constraint point is judged on the estimate of the passing ends and on that of the failing ends.

Sigma at a point is estimated with a control variate. The control is the written model itself: the
slopes and curvatures interpolated at the point, Y_k = sum of a_i x_ik + c_i x_ik^2 on sample k's own
draws, whose sigma sigma_Y follows in closed form from the shift's moments (Sensitivity and sigma).
With s the samples' standard deviation and s_Y the control's over the same draws, the estimate is

    sigma_est = sigma_Y + s - s_Y

It holds for any control, right or wrong, because s - s_Y tends to sigma - sigma_Y; a control that
follows the samples takes out most of the draws' own scatter, which the plain s carries in full.
Its own standard error comes from the jackknife, each draw left out of s and s_Y together. The plain
standard error min(w, sigma_est)/sqrt(2(N - 1)), at the smaller of the written sigma w and the
estimate, sets the relative side of the bound, so w/sigma_est must lie between
1/(1 + 3/sqrt(2(N - 1))) and 1 + 3/sqrt(2(N - 1)): 0.869 to 1.150 at N = 200 and 0.824 to 1.213 at
N = 100 (tests/test_check_sigma.py::test_both_edges_of_the_ratio). A point is within when
|w - sigma_est| is at most 2 ps and at most 3 plain standard errors, and decided only when 3 of its
own standard errors lie within the same bound; a point that is not decided counts as a miss. The
rule, the draws and their counts are fixed before a run (config/asap7.toml, [checks.sigma]).

The chance that a table exactly right misses at a point takes the estimate's error as normal with its
jackknife standard error, P(|Z| > bound / own error); a table's chance is that of a miss at one or
more of its points. tests/test_sigma_decision.py runs the decision 200 times on made-up figures of
the sampler's shifts with a cubic and a product term that central differences do not see: at 27.6 ps
over 200 samples the estimates scatter by 0.167 ps against a mean jackknife error of 0.153 ps, at
11.0 ps over 100 samples by 0.103 against 0.080 ps, and a right table passes all 200 times while
tables 3 ps above and below fail all 200 times at both (the plain standard deviation passed the right
table 148 and 183 times).

At every point the check also gives the first-order sigma, the spread of its own draws projected on
the slopes (sum of a_i x_ik, with a_i interpolated at the point), and the measured mean shift
E[m] - m(mu) against the closed form sum of c_i (reports/sigma.md). A table that misses is left out
of the library ([characterise.sigma] left_out) and listed on signoff/pending by name with its
error. The check fails if a left-out table comes back within at every point, so that its row is
taken off.

The first run of this check on the 3 x 3 constraint grid (2026-12-20, the code of commit 7d40bbe
without its [characterise.sigma.grown] entries, judging on the samples' plain standard deviation) passed every delay and transition table at all 36 of
their points, and judged the constraint tables at 113.14 ps on both axes:

| table | written (ps) | Monte Carlo (ps) | w/s | standard error (ps) | projection (ps) | verdict |
|---|---|---|---|---|---|---|
| setup_rising ocv_sigma_rise_constraint | 3.155 | 2.784 | 1.133 | 0.198 | 2.824 | within |
| setup_rising ocv_sigma_fall_constraint | 3.640 | 2.862 | 1.272 | 0.203 | 2.793 | missed |
| hold_rising ocv_sigma_rise_constraint | 2.882 | 2.530 | 1.139 | 0.180 | 2.528 | within |
| hold_rising ocv_sigma_fall_constraint | 4.383 | 3.372 | 1.300 | 0.240 | 3.423 | missed |

The draws projected on the slopes interpolated at the point spread as the samples did, so the
transistors' slopes were right and the interpolation of sigma itself was not: sigma climbs steeply
towards 320 ps, and the norm of interpolated slopes lies below the interpolated norm where the
slopes change between grid points. The two fall tables then took the kit's point 160 ps on both axes
under a [characterise.sigma.grown] table written into the configuration after the check missed at
its own point, and the check's point moved with the grid, so the region of the first miss was judged
by nothing (design review, fourth round, finding 2). With those two tables grown, the check passed all
40 points in the clean-clone CI run of commit c0a2d2c, with the four constraint tables 1.133 to 1.172
times Monte Carlo. That table is gone: the configuration refuses it, and the sigma grid now grows by
the rule under Sensitivity and sigma, on refinement points that the check never uses.

On the committed eol_125c sample, on the grids grown by that rule, the check passes 83 of 83 points
of the written tables (reports/sigma.md names its run). The jackknife puts the estimates' own
standard errors at 0.005 to 0.21 ps; the largest error is -0.686 ps, ocv_sigma_rise_transition at
(6.6, 69.84) ps against an estimate of 32.52 +- 0.21 ps, and the largest share of a bound 0.49,
ocv_sigma_cell_fall at (6.6, 1.9) ps. The largest chance that a right table misses is 8.5e-10,
ocv_sigma_cell_fall's. On the same draws the plain standard deviation gives 34.48 ps at that
rise-transition point and 9.66 ps for hold_rising ocv_sigma_fall_constraint at (242.51, 242.51) ps,
whose estimate is 11.57 +- 0.07 ps against the written 11.89 ps: those draws spread along the
slopes less or more than the shifts do (M15's 100 draws have a standard deviation of 0.851 of its
sigma), and the control takes that out. hold_rising ocv_sigma_rise_constraint, left out by its grid's
refinement (Sensitivity and sigma), is within at its point too (+0.020 ps).
