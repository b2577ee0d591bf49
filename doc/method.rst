Setup and hold method
=====================

1 Design
--------
kerf takes setup and hold where the clock-to-Q delay has risen 10% over its minimum,
and reports the point where the flop stops latching and the point of least data-to-Q
delay beside it. The method follows the CMPE 315 Lab, Lab Assignment #4, report
requirements 3 to 5: the data-to-clock time is swept coarsely, then finely around the
failure, and each boundary is bisected to 1 ps.

Every constraint point of a cell and corner advances through the phases of the search
together. Python plans the runs of a round, one batch ngspice session runs them with
``alter`` on the sources, and each run writes a raw file that holds only the clock,
data and Q.

kerf__dfnnand_1 took its two-phase clock (section 8) at commit cfae299. The studies of
sections 3 to 7 that name earlier commits measured its netlist before that, with the
master's NAND gates on CLK_N itself. Its present figures are those of the comparison
of histories in section 3, the cost of section 5 and the survey of section 7 that name
commit cfae299, and reports/kerf__dfnnand_1.rst.

2 Definitions
-------------
The figures are defined below. Times are taken at the thresholds of the kit's tt
Liberty header (50% today).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - t_dc, t_cd
     - data edge to active clock edge, for setup; active clock edge to data edge, for
       hold
   * - t_cq,min
     - t_cq with data changed at t_far before the edge; t_far doubles from 1 ns until
       t_cq moves by less than 0.1%
   * - setup, hold
     - the t_dc (t_cd) nearest the failure at which t_cq is 1.10 × t_cq,min; the
       Liberty value
   * - failing t_dc, t_cd
     - the largest value at which the cell does not latch, to 1 ps
   * - setup 2, hold 2
     - the value of least t_dq = t_dc + t_cq, to 1 ps

A run latches when Q ends within 10% of the target rail 4 × t_cq,min after the clock
edge and never crosses 50% again after its first crossing (4 ns after the edge at the
far point, where t_cq,min is not known yet).

3 Stimulus
----------
A run starts from its definition's state with no initialising clock edges, unless its
cell is searched under the clocked histories at the end of this section. cells.toml
names the storage nodes of each flop and whether each follows Q or its complement
(``s`` and ``sb`` in kerf__dfntg_1). Ideal switches hold them at the levels that put Q
at the opposite of the stored value through the operating point and release them at
20 ps. The clock sits at its inactive level from the start, so the master is open and
the operating point settles it on D. Setup runs start D at the old value; hold runs
start D at the stored value and move it back t_cd after the edge. No source moves
before 50 ps.

Every run checks Q where the active clock ramp starts. Q more than 10% of the swing
away from the opposite rail is an error that names the point, never a failed latch.

Inputs are straight ramps. A Liberty transition S becomes a full-swing ramp of
S × slew_derate / (upper − lower threshold), which is S / 0.6 with the kit's header.

A flop in a design is clocked every cycle, so its tables must hold after earlier
edges as well as from the preset start. Two clocked histories can come before the
measured edge. In both, the storage nodes are preset to the opposite of the value that
the measured edge stores, an active edge stores that value with D at it, and the clock
opens the cell again 1 ns after its ramp ends. In the cycle history D then moves to
its value before the measured ramps (the old value for setup, unchanged, and the held
value for hold) and stays there. In the toggled history D makes one more pulse to the
other value and back in the open phase. Every history ramp takes the point's own clock
and data transitions, 1 ns separates each ramp from the next, and the measured edge
comes at least 4 ns after the earlier active edge.

``kerf histories CELL --corner C`` runs the full search of every constraint table of a
flop or latch at the reference point and at the four corners of the grid, under the
preset start and both histories, and writes results/C/CELL.histories.json. Where a
history moves t_cq,min (t_dq,min) or the constraint by more than 0.25 ps, every
constraint point of that cell and corner is searched under all three, each result
keeps the figures of every history, and the Liberty takes the greatest constraint
(kerf/library.py). The failing value and setup 2 are not compared, because they are
found only to 1 ps. ``make library`` runs the comparison before the cell's target.
The comparisons of commit a73bc62 (``make library``) for kerf__dfntg_1 and
kerf__dlxtg_1, and of commit cfae299 (``kerf histories``) for kerf__dfnnand_1, gave the
largest moves below, each against the preset start, cycle history first, then
toggled. Each comparison spent 700 to 2740 CPU-s (the cost field of its file).

.. list-table::
   :header-rows: 1
   :widths: 24 10 33 33

   * - Cell
     - Corner
     - t_cq,min or t_dq,min (ps)
     - Setup or hold (ps)
   * - kerf__dfntg_1
     - tt
     - −0.003, +0.001
     - +0.007, −0.015
   * - kerf__dfntg_1
     - ss
     - −0.001, −0.001
     - +0.014, +0.004
   * - kerf__dfnnand_1
     - tt
     - −3.539, −3.421
     - +3.715, +2.607
   * - kerf__dfnnand_1
     - ss
     - −5.085, −4.803
     - +4.856, +3.870
   * - kerf__dlxtg_1
     - tt
     - −0.009, +0.008
     - +0.010, −0.011
   * - kerf__dlxtg_1
     - ss
     - −0.001, −0.003
     - +0.001, +0.003

kerf__dfnnand_1 is searched under the three starts at both corners, and the others
from the preset start alone. Its largest moves lie at the 1.5 ns clock transition of
the grid (setup fall_constraint, and at ss hold fall_constraint and setup
rise_constraint), not at the reference point. After a clock cycle the flop is up to
5.1 ps faster and its constraints up to 4.9 ps larger. The likely cause is the node
between the series n-channel devices of each of its ten NAND gates, which floats
while the lower device is off and keeps the charge of the last edges; it was not
traced node by node.

Recovery has a history of its own. Its preset start holds RESET_B low from the
operating point, so the flop has been in reset for ever. In the pulse history the
storage nodes are preset to a stored 1 with RESET_B high, RESET_B falls on the point's
own ramp from 50 ps, and the measured release follows 1 ns or more after that ramp,
so the reset has cleared Q before the run checks it. Setup and hold of a flop with a
reset take the cycle and toggled histories with RESET_B held high.

Each kind of constraint is decided alone: a kind whose histories agree within 0.25 ps
keeps the preset start although another kind of the same cell takes the greatest
(greatest_kinds in the comparison file, kerf/histories.py). On kerf__dfrtntg_1 the
pulse history moves recovery by −0.32 to −0.85 ps at tt and −0.92 to −2.26 ps at ss,
always below the preset value, while setup and hold move by 0.035 ps at most under
either clocked history and t_cq,min by 0.015 ps at most. So its 100 recovery points a
corner are searched under the preset start and the pulse history and take the
greater, and its 400 setup and hold points run from the preset start alone, a third
of the searches that a choice for the whole cell would run. The comparisons ran at
commit 2643fb1 with the code of that commit before it was committed, spending 2573.5
CPU-s (tt) and 2735.7 CPU-s (ss) for 70 searches each; the committed files were
written again at 2643fb1 from the cache, so their cost fields read 0. The likely
cause of the move is the node between the series n-channel devices of the data
input's NAND gate, which RESET_B low leaves connected through the conducting D device
to the gate's output and charging towards it, long after a reset starts; it was not
traced node by node.

Its history runs are clocked, not preset. A preset would need the voltage of every
internal node at the end of each history, which depends on the sequence, the
transitions and the corner, from a run of its own for each point, and the measured
edge comes 1 ns or more after the history's last ramp, a stretch that a preset run
would still have to simulate at the point's step so that the floating node leaks as
it does after the history. Clocking reproduces the history by construction. Twelve
runs of kerf__dfnnand_1 at ss (the netlist before commit cfae299, setup rise, 0.1 ns
clock and data, one session each, while builds shared the machine) cost the CPU-s a
run below.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Maximum step
     - Preset
     - Cycle
     - Toggled
   * - 10 ps (sweep)
     - 0.147
     - 0.332
     - 0.468
   * - 1 ps (decisive)
     - 0.339
     - 1.708
     - 1.963

4 Search
--------
The full search below runs at the first point of each table (the 0.01 ns clock and
data transition), at the reference points, in ``kerf characterise --point`` and
wherever a warm start falls back. Every other grid point starts from its solved
neighbours, as the end of this section describes. The phases of the full search of one
point are given below. The setup and hold cases that store the same value share their
far runs, and any run that two points ask for in one round is simulated once.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Phase
     - Runs
   * - far point
     - t_far of 1 and 2 ns, then up to 16 ns while t_cq still moves
   * - coarse sweep
     - 8 values from t_far down to −(clock transition + data transition + t_cq,min)
   * - fine sweep
     - 6 values from one coarse step above the last coarse value under the pushout
       bound to the first failing coarse value; widened once by a coarse step if a
       bracket is missing or the least t_dq sits at the far end. Pass and fail may
       change only once along it
   * - bisection
     - the failing bracket and the pushout bracket halved to 1 ps, at most 12 rounds
   * - least t_dq
     - a Brent minimiser to 1 ps, at most 16 runs, beside the bisection
   * - decisive runs
     - the far point, then both ends of each final bracket and the least-t_dq point,
       again at a 1 ps maximum step; a bracket whose end changes its outcome there
       moves by its own width, at most 4 times

The far point, sweeps, bisection and minimiser run at a 10 ps maximum step, and the
figures are taken from the decisive runs at 1 ps. t_cq,min and the 10% bound come
from the decisive far run, the failing value from the decisive failing bracket, and
setup from the decisive pushout bracket.

The minimiser's span runs from the failing fine value to the first fine value above
the least fine t_dq. A failing run counts as an infinite t_dq, so the span may start
on the failing side and the minimiser needs no bisected bracket first. A least t_dq
that is no lower than the passing end of the failing bracket's t_dq, or lies within
1 ps of the top of the span, is an error, as is a count limit that is reached. Setup
is interpolated between the two runs of the final pushout bracket.

A transparent latch (kerf__dlxtg_1) moves Q while GATE is high, so its closing edge
moves nothing and t_cq does not exist. Its points run the same phases on the D-to-Q
path instead, with the figures below. GATE's falling edge takes the place of the
active clock edge, and the Liberty tables keep the flop's mapping of cases.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Latch definition
   * - t_dq,min
     - t_dq, from D's 50% point to Q's, with D changed t_far before the closing edge
   * - setup
     - the t_dc nearest the failure at which t_dq is 1.10 × t_dq,min
   * - failing t_dc
     - the largest t_dc at which Q does not take the new value and keep it 4 × t_dq,min
       after the closing edge
   * - hold
     - the t_cd at which a data change after the closing edge moves the held Q by 10%
       of the swing, interpolated in the final bracket
   * - failing t_cd
     - the largest t_cd at which Q does not end within 10% of the held value, or
       crosses 50% on the way
   * - least t_dq
     - the least t_dq of the search's runs and its t_dc

Setup runs start with Q at the old value and check it where the data ramp starts.
Hold runs start with Q at the held value, the storage nodes preset to it, and check it
where the earlier of the two ramps starts. The far runs of a hold point are the setup
runs that store the same value, which give t_dq,min for the window and the coarse
span. No minimiser runs, because t_dq is flat across the open phase. In the results
that ``kerf characterise kerf__dlxtg_1 --corner tt_025C_1v80`` wrote at commit 76a2fe2,
latching 1 at the reference point, t_dq is 163.34 ps at every run from 650 ps down to
244 ps before the closing edge and 163.58 ps at 109 ps, then rises to 180.8 ps at
20.7 ps and 391 ps at 1.7 ps, just above the failing t_dc of 1.2 ps.

The warm start (kerf/measure/warm.py, kerf/measure/solver.py) indexes the points of a
table (i, j) by clock and data transition. A point starts once the neighbours that
predict it have closed their failing and pushout brackets at the sweep step, so the
points are solved in waves of rising i + j, and the waves of every table of a cell and
corner share rounds. The failing value F, the gap G from it to setup or hold, and the
lead L from it to the least t_dq are predicted from the neighbours' sweep-step figures
by the predictors below.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Predictor
     - Value
     - Used at
   * - plane
     - f(i−1, j) + f(i, j−1) − f(i−1, j−1)
     - i and j from 1
   * - line
     - through the two previous points of the first row or column, against the
       transition
     - (0, j) and (i, 0) from 2
   * - nearest
     - f(0, 0)
     - (0, 1) and (1, 0)
   * - offset
     - L alone: the point's own G plus L − G of the nearest point of the table whose
       least t_dq is known
     - where a neighbour's least t_dq is not known yet

L is predicted once the point's own brackets are closed, by the plane, line or nearest
point where the neighbours' least t_dq is known and by the offset otherwise, so no
wave waits for the least t_dq of the one before. The margin of a prediction is the
largest error that the same predictor made at those neighbours, at least 0.5 ps. Where
no neighbour has one, the default below holds: the 90th percentile of the predictor's
error over the committed tables of the three sequential cells at both corners
(replay_margins, on the results of commit 45923ff; L over the two flops alone, since
a latch's least t_dq lies anywhere in its open phase).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Predictor
     - F (ps)
     - G (ps)
     - L (ps)
   * - plane
     - 1.5
     - 1.0
     - 1.2
   * - line
     - 14.1
     - 2.2
     - 2.9
   * - nearest
     - 18.2
     - 3.0
     - 4.0
   * - offset
     -
     -
     - 2.7

The first round of a warm point runs a straddle of two runs 1 ps apart at F and another
at F + G, two probes at F ± (its margin + 1 ps), and three values spaced evenly in
ln(x − F) between F + G plus both margins and t_far, which show a failing window above
the lead. From then on the failure and the pushout crossing nearest it are each closed
to 1 ps. The failure is estimated where the lowest latching run's pushout
(t_cq / t_cq,min − 1, or a latch hold run's disturbance) lies on a neighbour's curve
of the same figure against x − F, and the crossing at the failure plus G, moved by a
secant step in ln(x − F) through the runs about the bound where that lies outside
them. A straddle whose runs fall on one side, with the other side not known yet, is a
miss, after which the search steps out from its nearer run by 1, 2 and 4 ps, or
straddles the new estimate where that lies further out; step-outs that fall on one
side are a miss too. A bracket known on both sides gets one straddle at the estimate
where it is wider than 4 ps, and is bisected after that. Once the brackets are closed,
a run is made at F + L, and Brent's minimiser finds the least t_dq to 1 ps over
F + L ± (2 × the margin of L + 2 ps), no lower than the failing runs. A least at the
top of that span, or at its foot where no failing run bounds it, moves the span there,
at most twice.

A point whose failure or crossing misses three times, or whose least t_dq meets an end
of its span a third time, falls back to the full search and keeps every run it has
made. A point one of whose neighbours fell back, stopped with an error or holds a
figure that is not a finite number runs the full search from its first round. Every
run of a point, warm or not, counts in one alternation check over the whole point:
latching and failing may change only once along x, or the point stops with an error
that names it. A point that stops leaves the other points running, and the command
ends with an error that names each point stopped, writing no results file.

ngspice can stall part-way through a transient ("timestep too small" at a ramp's
corner, trouble with the data source's branch). It happened once in the first round of
kerf__dfnnand_1 at tt under the cycle history, on the far run at a 0.375 ns clock and
0.01 ns data, where the data ramp starts at 3.6125 ns; the run stalls there alone as
well, and again with its whole stimulus 1.3 ps later, but not at a 0.97 or 0.99 ps
maximum step. A session therefore hands back such a run, which it names by the raw
file that ends at the stall, and the run is simulated once more at 0.97 of its maximum
step. A second stall stops its point with an error (tests/test_session.py).

The latch keeps its sweep runs above setup, so its t_dq,min rule is unchanged: the
coarse values above the predicted setup and both margins run in the first round, and
the fine values that the full search would space from the coarse ones, down to the
first failing coarse value, run where they lie above setup. It has no log-spaced runs
and no minimiser. Only its brackets start warm.

The decisive runs are those of the full search, with two changes. A flop's decisive
far run is shared by every point of a table row that stores the same value (setup
rise_constraint and hold fall_constraint, or setup fall_constraint and hold
rise_constraint, at one clock transition): it runs at the row's first data transition
and the greatest t_far of the row's points, once every one of them knows its t_far.
Its result records that run as ``far_shared``, and ``t_far`` stays the point's own.
The far, pushout and least-t_dq decisive runs of a flop end 2.5 × t_cq,min after the
edge instead of 4 × (section 5).

The planned runs of a round depend on nothing but the outcomes, so a build with any
number of workers gives the same results file but for its budget
(tests/test_warm.py). A round is split over the workers in sessions of at least
10 runs.

5 Cost
------
Each deck includes the corner's section of libs.tech/combined/sky130.lib.spice as its
own lines, with the section's include paths made absolute. Loading the models that
way takes about 0.4 CPU-s a session. The .lib statement of the same section took
about 9.5 CPU-s, because ngspice reads the whole library for it, and gives the same
t_cq to 1e-6 ps (tests/test_session.py). A round is split over the workers as long as
each session keeps 20 runs, so loading stays under a tenth of a session's CPU. Several
cell and corner targets fill the machine under ``make -jN``, sharing make's job slots,
one for each ngspice process.

The sweep sizes were set while loading still cost 9.5 CPU-s a session, by searching
the 40 points of the 3 by 3 constraint index of kerf__dfntg_1 at tt_025C_1v80 with
each pair of sizes below, each from an empty cache of its own, with throwaway scripts
outside the project on the working tree of commit 16d521e (seven searches shared the
8-core machine, which raises CPU-s a little). The table gives the figures of each.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 16 16

   * - Coarse
     - Fine
     - Transients a point
     - Rounds
     - CPU-s a point
   * - 6
     - 6
     - 33.4
     - 17
     - 9.75
   * - 6
     - 8
     - 33.6
     - 16
     - 9.61
   * - 8
     - 6
     - 33.6
     - 15
     - 9.42
   * - 8
     - 8
     - 34.7
     - 15
     - 9.60
   * - 10
     - 10
     - 36.8
     - 14
     - 9.74
   * - 12
     - 8
     - 37.0
     - 14
     - 10.43

Eight coarse and six fine values are used. ``make -j8 library`` from an empty cache at
commit b860f21 spent 7.0 CPU-s a constraint point at tt_025C_1v80 and 7.4 at
ss_125C_1v60, over the 260 points of the 8 by 8 index, with 33.0 and 33.9 transients
and 0.42 and 0.43 sessions a point.

On the 9 by 9 index (328 points a cell and corner), ``make -j6`` held to six cores
by taskset, building the two flops and the latch at both corners at once from an
empty cache at commit cec725e, spent the CPU-seconds a point below (reports/CELL.rst,
section 3). The latch runs no minimiser,
and its runs end 4 × t_dq,min after the closing edge.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Cell
     - Corner
     - CPU-s a point
     - Transients a point
   * - kerf__dfntg_1
     - tt
     - 5.57
     - 33.0
   * - kerf__dfntg_1
     - ss
     - 5.89
     - 33.9
   * - kerf__dfnnand_1
     - tt
     - 7.93
     - 31.2
   * - kerf__dfnnand_1
     - ss
     - 9.14
     - 33.9
   * - kerf__dlxtg_1
     - tt
     - 2.73
     - 25.4
   * - kerf__dlxtg_1
     - ss
     - 2.90
     - 25.9

The committed results were written again from an empty cache at commit 58b1d5a, which
renamed two keys of the results files, by ``make -j8`` with all twelve cell and corner
targets. Every figure but the cost came out equal, and the Liberty files did not
change. That run spent 5.18 and 5.52 CPU-s a point on kerf__dfntg_1, 7.57 and 8.90 on
kerf__dfnnand_1 and 2.44 and 2.57 on kerf__dlxtg_1 (tt and ss).

With the decisive runs at 1 ps (commit cccd477), ``make -j8 library`` from an empty
cache rebuilt the two flops and the latch at both corners, the latch's two targets
with two workers each beside it, so twelve ngspice processes shared the eight cores.
The table gives the CPU-seconds and transients of a constraint point before (the
results of commit 94e947c) and after. A 1 ps transient costs four to six times a
10 ps one (below), so five or six decisive runs double the cost of a point, and
kerf__dfnnand_1 at tt passes the 10 CPU-s target.

.. list-table::
   :header-rows: 1
   :widths: 26 14 20 20 20

   * - Cell
     - Corner
     - CPU-s a point, before
     - CPU-s a point, after
     - Transients a point, after
   * - kerf__dfntg_1
     - tt
     - 5.18
     - 10.65
     - 38.6
   * - kerf__dfntg_1
     - ss
     - 5.52
     - 12.01
     - 39.4
   * - kerf__dfnnand_1
     - tt
     - 7.57
     - 15.03
     - 35.6
   * - kerf__dfnnand_1
     - ss
     - 8.90
     - 18.16
     - 38.8
   * - kerf__dlxtg_1
     - tt
     - 2.44
     - 5.57
     - 30.5
   * - kerf__dlxtg_1
     - ss
     - 2.57
     - 6.50
     - 31.0

The cost of each kind of decisive run was measured with a throwaway script outside
the project on the code and results of commit 45923ff: at six grid points of each table
((0, 0), (0, 8), (2, 6), (4, 4), (8, 0) and (8, 8)), each kind of run of the committed
search was run again, 24 runs a session, at a 1 ps and a 10 ps maximum step and with
the window at 4 and at 2.5 × t_cq,min, the six cells and corners side by side on the
8-core machine. The table gives the range over the six cells and corners of the
CPU-seconds a run at 1 ps with the 4 × window, net of 0.4 CPU-s of model loading a
session, and what the shorter window moved.

.. list-table::
   :header-rows: 1
   :widths: 22 18 16 44

   * - Decisive run
     - CPU-s a run at 1 ps
     - At 10 ps
     - 2.5 × window against 4 ×
   * - far
     - 0.79 to 2.28
     - 0.15 to 0.40
     - t_cq equal; no outcome changed; 8 to 17% cheaper
   * - failing end of the failing bracket
     - 0.46 to 1.09
     - 0.08 to 0.19
     - t_cq equal; no outcome changed
   * - passing end of the failing bracket
     - 0.41 to 0.83
     - 0.09 to 0.23
     - up to 9 runs of 24 a cell and corner no longer latch (t_cq passes
       2.5 × t_cq,min just above the failure)
   * - pushout bracket ends
     - 0.35 to 0.97
     - 0.08 to 0.23
     - t_cq equal; no outcome changed on the flops, one of 24 on the latch at each
       corner
   * - least-t_dq point
     - 0.57 to 0.89
     - 0.07 to 0.20
     - t_cq equal; no outcome changed (12 runs on the latch)

Away from the far run the shorter window's saving scattered from −8% to 36% between
cells, within the spread of CPU time on the shared machine. The far run is the
dearest, because it runs t_far (2 to 8 ns) before the edge at 1 ps.
At 10 ps it gives a t_cq,min up to 0.124 ps away from 1 ps (kerf__dfnnand_1 at ss), so
it stays a decisive run, and one far run now serves a table row. The 2.5 × window is
taken for a flop's far, pushout and least-t_dq decisive runs, where it moved no t_cq
and no outcome; the failing bracket and every latch run keep 4 ×.

``make -j8`` rebuilt every cell at both corners with the warm start from an empty cache,
the six targets of the two flops and the latch side by side on the 8-core machine (the
flops at commit a06cbdc, the latch again at commit 7899eee after its least t_dq was
given the full search's halvings). The table gives the CPU-seconds and transients of a
constraint point, before (the results of commit 45923ff) and after, with the decisive
runs apart. The decisive transients before are those that each point counts, so a far
run that a setup point and a hold point shared counts twice. Model loading is counted
with the runs of its session.

.. list-table::
   :header-rows: 1
   :widths: 18 8 16 22 14 22

   * - Cell
     - Corner
     - CPU-s a point, before
     - CPU-s a point, after: decisive + rest
     - Transients, before (decisive)
     - Transients, after: decisive + rest
   * - kerf__dfntg_1
     - tt
     - 10.65
     - 4.88 = 2.36 + 2.52
     - 38.6 (6.1)
     - 23.5 = 5.1 + 18.4
   * - kerf__dfntg_1
     - ss
     - 12.01
     - 5.47 = 2.84 + 2.63
     - 39.4 (6.1)
     - 23.9 = 5.2 + 18.8
   * - kerf__dfnnand_1
     - tt
     - 15.03
     - 6.16 = 2.62 + 3.54
     - 35.6 (5.0)
     - 21.9 = 4.1 + 17.8
   * - kerf__dfnnand_1
     - ss
     - 18.16
     - 7.56 = 3.32 + 4.24
     - 38.8 (5.4)
     - 24.0 = 4.5 + 19.5
   * - kerf__dlxtg_1
     - tt
     - 5.57
     - 3.67 = 2.03 + 1.64
     - 30.5 (5.6)
     - 21.7 = 5.1 + 16.6
   * - kerf__dlxtg_1
     - ss
     - 6.50
     - 4.13 = 2.47 + 1.66
     - 31.0 (5.7)
     - 21.9 = 5.2 + 16.8

Every cell and corner is under the 10 CPU-s target. The rounds rose from 15 to 21 a
cell and corner to 84 to 130, and the sessions from 0.41 to 2.1 to 2.8 a point, about
1 CPU-s a point of model loading, because the waves follow each other and a round is
split down to 10 sweep runs or 3 decisive runs a session.

CPU time on this machine depends on what else runs beside it, so the build before and
the build after do not isolate the warm start. Throwaway scripts outside the project
therefore searched every point of each cell and corner twice at commit f600815, with
the full search and with the warm start, each from an empty cache of its own, with
6 workers held to six cores by taskset and the other two cores idle. The table gives
the CPU-seconds a constraint point of each, decisive runs and the rest.

.. list-table::
   :header-rows: 1
   :widths: 20 8 26 26 20

   * - Cell
     - Corner
     - Full search: decisive + rest
     - Warm start: decisive + rest
     - Full over warm
   * - kerf__dfntg_1
     - tt
     - 6.67 = 2.53 + 4.14
     - 5.17 = 2.57 + 2.61
     - 1.29
   * - kerf__dfntg_1
     - ss
     - 7.20 = 2.83 + 4.36
     - 5.67 = 2.99 + 2.68
     - 1.27
   * - kerf__dfnnand_1
     - tt
     - 8.55 = 3.12 + 5.43
     - 6.91 = 3.02 + 3.89
     - 1.24
   * - kerf__dfnnand_1
     - ss
     - 10.03 = 4.03 + 6.00
     - 8.11 = 3.67 + 4.44
     - 1.24
   * - kerf__dlxtg_1
     - tt
     - 3.50 = 1.63 + 1.87
     - 3.79 = 2.17 + 1.61
     - 0.92
   * - kerf__dlxtg_1
     - ss
     - 3.98 = 1.88 + 2.11
     - 4.09 = 2.52 + 1.57
     - 0.97

The warm start saves about a fifth of a flop's CPU time (19 to 22%), all of it in the
runs before the decisive ones, which fall from 31 to 34 transients a point to 18 to 20.
The full search in the same conditions cost 6.7 to 10.0 CPU-s a flop point, against
10.65 to 18.16 in the build of commit 45923ff, in which twelve ngspice processes shared
the eight cores. On the latch the warm start costs 3 to 8% more than the full search:
its runs before the decisive ones fall from 25 and 26 a point to 17 and cost 0.26 and
0.54 CPU-s less (tt, ss), but its decisive runs, five a point either way, go in 380
and 373 sessions instead of 21 and 24, whose model loading adds 0.54 and 0.64 CPU-s a
point. The decisive-run split
of this table counts that loading with the decisive runs.

A warm point runs 16 to 20 transients before its decisive runs, counting its own far
runs; the first point of each table and the reference points run the full search.
Points that ran the full search, by cause, are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Cell
     - Corner
     - Full searches
   * - kerf__dfntg_1, kerf__dlxtg_1
     - tt, ss
     - 8 of 328: the first point of each table (4) and the reference points (4)
   * - kerf__dfnnand_1
     - tt
     - 8 of 328, as above
   * - kerf__dfnnand_1
     - ss
     - 13 of 328: as above, one point whose failing straddles missed three times
       (hold_falling, a point of the first column), and the four points that start
       from it

The 10 by 10 index and the starting histories (sections 3 and 7) were built by
``make`` from a cache that held the runs of the earlier builds, kerf__dfntg_1 and
kerf__dlxtg_1 at commit a73bc62 and kerf__dfnnand_1 at commit 841998a, each target with
8 workers while up to 14 ngspice processes shared the 8 cores. The table gives the
CPU-seconds and transients of a constraint point before (the build of the first table
above) and after.

.. list-table::
   :header-rows: 1
   :widths: 20 10 16 16 18 20

   * - Cell
     - Corner
     - CPU-s a point, before
     - CPU-s a point, after
     - Transients a point, after
     - Searches a point
   * - kerf__dfntg_1
     - tt
     - 4.88
     - 4.92
     - 22.1
     - 1
   * - kerf__dfntg_1
     - ss
     - 5.47
     - 5.64
     - 22.5
     - 1
   * - kerf__dfnnand_1
     - tt
     - 6.16
     - 40.65
     - 59.6
     - 3
   * - kerf__dfnnand_1
     - ss
     - 7.56
     - 46.73
     - 67.7
     - 3
   * - kerf__dlxtg_1
     - tt
     - 3.67
     - 2.45
     - 13.9
     - 1
   * - kerf__dlxtg_1
     - ss
     - 4.13
     - 2.89
     - 14.1
     - 1

kerf__dfnnand_1 searches every point from the preset start and after both histories,
and a clocked run costs 2.3 to 3.2 times a preset run at the sweep step and 5.0 to 5.8
times at the decisive step (section 3). With its two-phase clock (48 devices against
36 before), ``kerf characterise`` at commit cfae299 from an empty cache, 4 workers at
each corner and the two corners side by side on the 8 cores, spent 82.14 CPU-s and
63.1 transients a point at tt and 85.25 CPU-s and 63.6 transients at ss, eight times
the 10 CPU-s target. That figure stands on signoff/pending. A run found in the cache costs nothing,
so a figure after can be low. The latch's build at tt simulated 5618 transients, where
the CI sample, the same cell and corner from an empty cache with 2 workers held to two
cores, simulated 8524 and spent 3.14 CPU-s a point at commit 841998a with the same
results.

The same throwaway runs of commit 16d521e measured what each
change of the stimulus saves and moves, at the reference point (100 ps transitions)
at tt_025C_1v80 unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Change
     - Saving
     - Move
   * - no initialising edges
     - 0.38 to 0.19 CPU-s a setup transient, 0.48 to 0.16 a hold transient
     - t_cq within 0.06 ps over 12 setup and 12 hold values from 0.7 to 23 ps above
       the failure; 0.25 ps at 0.6 ps above it, where the step alone moves t_cq by
       2.8 ps
   * - window 4 to 2.5 × t_cq,min (not taken)
     - about 0.04 CPU-s a transient at 0.01 ns transitions
     - the failing value of ss_125C_1v60 hold_falling rise_constraint at a 0.01 ns
       clock and 1.5 ns data transition by 2 ps, because t_cq passes 2.3 × t_cq,min
       1 ps above the failure there; the window stays at 4 × t_cq,min
   * - far point shared, 8 coarse and 6 fine values, minimiser beside the bisection
     - 55 to 33.6 transients a point, 0.38 sessions a point
     - see section 6

6 Accuracy of the search
------------------------
A transient gives the same t_cq within 0.01 ps whichever run came before it in the
session, and within 0.1 ps of the same point in a session of its own. The 10 ps
maximum step holds t_cq within 0.1 ps of a 1 ps step away from the failure. Within
3 ps of the failing point it does not: it moves t_cq by 0.77 ps 1.1 ps above the
failure and by 2.84 ps 0.6 ps above it on kerf__dfntg_1 (tests/test_session.py).
There t_cq is so steep that a 0.5 ps step still moves it against 1 ps (391.78 ps at
1 ps and 389.98 ps at 0.5 ps, 1.7 ps above the failure of kerf__dlxtg_1 at tt, in a
throwaway run outside the project on the committed results of commit 94e947c), so the
step is judged by the figures that it moves, not by t_cq.

``kerf steps`` (``make steps``) runs the search of the four reference points of each
flop and latch at both corners three times, each from an empty cache of its own: with
every run at a 10 ps step, with every run at 1 ps, and as characterisation runs it,
with the decisive runs at 1 ps. The failing value is found only to the 1 ps of its
bracket, so the study bisects the failing boundary again to 0.01 ps at 10 ps and at
1 ps, starting from the 1 ps search's bracket. The table gives the largest moves
against the 1 ps search over the 24 points, from results/bench/steps.json, written at
commit ad2cb4f with six workers.

.. list-table::
   :header-rows: 1
   :widths: 28 22 22 28

   * - Figure
     - 10 ps throughout
     - Decisive runs at 1 ps
     - Largest move at 10 ps
   * - failing boundary
     - 0.035 ps
     - 0 (every decisive bracket holds the 1 ps boundary)
     - kerf__dfntg_1 hold_falling rise_constraint, ss
   * - setup, hold
     - 0.095 ps
     - 0.017 ps
     - kerf__dlxtg_1 setup_falling rise_constraint, ss
   * - least t_dq
     - 0.108 ps
     - 0.015 ps
     - kerf__dlxtg_1 setup_falling fall_constraint, ss

At a 10 ps step, one figure of 24 passes 0.1 ps and two more reach 0.095 ps, so every
cell takes the decisive runs, although the grid away from the reference points was
not studied. The decisive runs cost 5.9 transients a point at 1 ps on average (at
most 7, where a bracket moved). In the study they raised the CPU-seconds of a
reference point from 7.24 to 11.30 (the 1 ps search took 21.24); the cost over the
whole grid is given in section 5. tests/test_session.py checks at the committed setup
and failing points of the reference case (setup rise_constraint) of each flop and
latch at both corners that the decisive step gives t_cq within 0.1 ps of a 0.5 ps step
at setup, and the same outcome as 0.5 ps on both sides of the failing value.

Over the whole grid the decisive runs moved the committed figures by more than the
reference points showed. The table gives the largest moves of the results rebuilt at
commit cccd477 against those of commit 94e947c, over the 328 points of each cell and
corner (tt, ss), and how many points moved past 0.1 ps. The failing value moved by up
to 1 ps at 5 to 28 points a cell and corner, because the decisive far run shifts the
sweeps and so the 1 ps lattice on which the failing bracket ends; that is its
resolution, not a move of the boundary.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - kerf__dfntg_1
     - kerf__dfnnand_1
     - kerf__dlxtg_1
   * - setup, hold
     - 0.27, 0.25 ps (23, 38 points)
     - 0.38, 0.17 ps (8, 4)
     - 0.20, 0.21 ps (24, 39)
   * - t_cq,min or t_dq,min
     - 0.06, 0.08 ps (0, 0)
     - 0.04, 0.12 ps (0, 28)
     - 0.05, 0.15 ps (0, 38)
   * - least t_dq
     - 0.31, 0.31 ps (33, 47)
     - 0.07, 0.17 ps (0, 63)
     - 0.06, 0.18 ps (0, 16)

The warm start moved the committed figures as the table below gives: the largest move
of the results rebuilt at commits a06cbdc and 7899eee against those of commit 45923ff
over the 328 points of each cell and corner (tt, ss), and how many points moved past
0.1 ps.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure
     - kerf__dfntg_1
     - kerf__dfnnand_1
     - kerf__dlxtg_1
   * - failing value
     - 0.92, 0.99 ps (244, 247)
     - 0.92, 0.93 ps (232, 233)
     - 0.87, 0.91 ps (246, 237)
   * - setup, hold
     - 0.07, 0.03 ps (0, 0)
     - 0.71, 0.56 ps (136, 72)
     - 0.01, 0.01 ps (0, 0)
   * - t_cq,min or t_dq,min
     - 0.03, 0.00 ps (0, 0)
     - 0.14, 0.59 ps (16, 178)
     - 0.00, 0.00 ps (0, 0)
   * - least t_dq
     - 0.05, 0.10 ps (0, 0)
     - 0.08, 0.08 ps (0, 0)
     - 0.20, 1.02 ps (2, 1)

No setup or hold moved by 1 ps or more, so no point is a miss and no cell keeps the full
search. Every failing bracket of the rebuild overlaps the committed one: the failing
value is the failing end of a 1 ps bracket, which the warm straddles place on another
lattice than the bisection. The same holds for setup at the 150 (tt) and 71 (ss) points
of kerf__dfnnand_1 whose pushout crossing lies inside the failing bracket, where setup
is the bracket's passing end; 107 and 37 of its points that moved past 0.1 ps are of
that kind. Its t_cq,min moved because a row's shared far run takes the greatest t_far
of the row: at ss its points found t_far of 2, 4 or 8 ns, and their own t_cq,min
differed by up to 0.57 ps within a row. The latch's least t_dq is the least t_dq of
its runs, and at 3 points the full search had made a run nearer the bottom of the dip
than the warm start's runs.

On synthetic regeneration curves the search gives the same setup as the search
before this method within 0.004 ps (tests/test_search.py). The table below gives the
largest moves of the results that ``make -j8 library`` wrote from an empty cache at
commit 7edbbe5, against those written at commit 3434a53, over the 40 points of each
corner.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Figure
     - tt
     - ss
     - Points beyond 0.1 ps (setup, hold), 1 ps (failing) or 0.5 ps (least t_dq)
   * - setup, hold
     - 3.88 ps
     - 11.57 ps
     - setup_falling at a 0.01 ns clock: tt both tables at 0.5 ns data; ss both
       tables at 0.5 ns data, rise_constraint at 1.5 ns (−0.13 ps), fall_constraint at
       0.01 ns (+0.20 ps)
   * - failing value
     - 2.58 ps
     - 12.77 ps
     - setup_falling at a 0.01 ns clock and 0.5 ns data
   * - least t_dq
     - 4.25 ps
     - 11.24 ps
     - the same points, and 3 (tt) and 7 (ss) others, each lower than before by
       0.52 to 1.10 ps
   * - setup 2, hold 2
     - 4.99 ps
     - 9.76 ps
     - not bounded; the curve sweep missed the least t_dq by up to 4 ps

The moves beyond the bounds lie at a 0.01 ns clock transition, or are lower least
t_dq that the minimiser found. At a 0.01 ns clock the first stimulus gave the master
0.3 ns after its initialising edges to settle before the active edge, and started the
data ramp earlier whenever half the ramp plus t_dc exceeded that time, so the master
opened onto a data input already part way through its swing. A run of the first
stimulus with 1 ns to settle gives the new stimulus's t_cq within 0.015 ps at a
0.01 ns clock and 0.5 ns data (tt) and at a 0.01 ns clock and data (ss), where the
first stimulus was up to 9.5 ps (tt) and 0.35 ps (ss) away. The other two points at a
0.01 ns clock were not run that way. Where the least t_dq moved by more than 0.5 ps
elsewhere, the minimiser found a lower t_dq than the 16 curve-sweep values had.

7 Grids
-------
Delay and transition tables use the CLK_N-to-Q cell_rise index of the kit's
sky130_fd_sc_hd__dfrtn_1 with the midpoint of every interval added (13 by 13).
Constraint tables start from the index of its D setup_falling table (0.01, 0.5 and
1.5 ns on both axes). The kit's lu_table_template groups hold placeholder indexes, so
the axes are read from these named tables.

The 3 by 3 constraint index missed the off-grid bound of section 8 at the points
below. They were found by ``kerf verify offgrid kerf__dfntg_1 --every`` at both
corners, with the code of commit be38ece on the library of commit 1170f6a, at the
midpoint of every pair of index intervals (16 points a corner). Times are in ps.

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 12 12 12 12

   * - Corner
     - Table
     - Clock, data (ns)
     - Table
     - Direct
     - Error
     - Allowed
   * - tt
     - setup_falling fall_constraint
     - 1.0, 0.255
     - −56.32
     - −47.53
     - 8.79
     - 2.38
   * - tt
     - hold_falling fall_constraint
     - 1.0, 0.255
     - 75.46
     - 64.20
     - 11.26
     - 3.21
   * - tt
     - hold_falling rise_constraint
     - 0.255, 1.0
     - 43.83
     - 50.11
     - 6.28
     - 2.51
   * - tt
     - hold_falling fall_constraint
     - 0.255, 0.255
     - −50.62
     - −54.30
     - 3.68
     - 2.72
   * - tt
     - setup_falling rise_constraint
     - 0.255, 1.0
     - 39.26
     - 33.41
     - 5.85
     - 5.00
   * - ss
     - hold_falling fall_constraint
     - 1.0, 0.255
     - 5.89
     - −3.19
     - 9.07
     - 5.00
   * - ss
     - setup_falling rise_constraint
     - 1.0, 1.0
     - −39.96
     - −44.07
     - 4.12
     - 2.20
   * - ss
     - hold_falling rise_constraint
     - 0.255, 1.0
     - −49.28
     - −45.94
     - 3.34
     - 2.30
   * - ss
     - setup_falling fall_constraint
     - 1.0, 0.255
     - 18.81
     - 25.58
     - 6.77
     - 5.00

Every miss lies in the lowest interval of one axis or in the last interval of both, so
0.1 and 0.25 ns were added below 0.5 ns on both axes, and 1.0 ns in the last interval.
On that 6 by 6 index the same bench at all 100 midpoints of each corner (``make
library`` at commit fddd004) gave a worst ratio of 0.98 at tt and one miss at ss:
setup_falling rise_constraint at a 0.75 ns clock and 1.25 ns data, 3.38 ps off where
2.50 ps is allowed (table 53.41 ps, direct 50.03 ps). The interval from 0.5 to 1.0 ns
of the clock axis bent by 3 to 5 ps at every data transition there, so 0.75 ns was
added on both axes. On the 7 by 7 index (144 midpoints a corner, ``make library`` at
commit a19af50) tt kept its worst ratio of 0.98 and ss missed at one point:
hold_falling fall_constraint at a 0.875 ns clock and 0.375 ns data, 2.96 ps off where
2.75 ps is allowed (table −52.05 ps, direct −55.00 ps). The data interval from 0.25 to
0.5 ns bent by 1.5 to 3 ps at every clock transition there, so 0.375 ns was added on
both axes. On the 8 by 8 index, kerf__dfntg_1 gave a worst ratio of 0.98 at tt and
0.65 at ss over 196 midpoints a corner (``make library`` at commit b860f21).

kerf__dfnnand_1, the gate-level flop, missed on the 8 by 8 index in its lowest
interval. ``kerf verify offgrid kerf__dfnnand_1 --every`` at tt, with the code of
commit 76a2fe2 on the results of commit fc6e899, found the four misses below, all at a
0.055 ns clock and data, and no other midpoint past a ratio of 0.79. Its setup falls
from 65.4 to 58.2 ps between the 0.01 and 0.1 ns clock transitions (latching 1, 0.01 ns
data) and rises again at 0.25 ns, so the surface is curved inside the lowest interval.
The offgrid bench of the same commit missed at ss at the same point (setup_falling
rise_constraint, table 111.07 ps, direct 104.36 ps, 6.71 ps where 5.22 ps is allowed).

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 12 12 14

   * - Table (tt)
     - Table
     - Direct
     - Error
     - Allowed
     - Ratio
   * - setup_falling rise_constraint
     - 72.66
     - 67.31
     - 5.35
     - 3.37
     - 1.59
   * - hold_falling rise_constraint
     - −65.80
     - −62.04
     - 3.76
     - 3.10
     - 1.21
   * - setup_falling fall_constraint
     - 120.25
     - 113.64
     - 6.61
     - 5.68
     - 1.16
   * - hold_falling fall_constraint
     - −113.13
     - −107.68
     - 5.45
     - 5.38
     - 1.01

0.05 ns was added on both axes for every cell. The constraint index is 0.01, 0.05,
0.1, 0.25, 0.375, 0.5, 0.75, 1.0 and 1.5 ns on both axes (9 by 9). On it, ``make
offgrid`` (the tt surveys at commit 4ba5782, the ss surveys at 39bf84e, on the results
of cec725e) found no midpoint past the bound among the 256 of each cell and corner.
The table gives the worst ratio of each, and reports/offgrid_CELL_CORNER.txt holds
every midpoint.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Corner
     - Worst ratio, at
   * - kerf__dfntg_1
     - tt
     - 0.85, setup_falling rise_constraint, 0.175 ns clock, 0.03 ns data
   * - kerf__dfntg_1
     - ss
     - 0.65, hold_falling fall_constraint, 0.175 ns clock, 0.075 ns data
   * - kerf__dfnnand_1
     - tt
     - 0.76, hold_falling rise_constraint, 0.03 ns clock and data
   * - kerf__dfnnand_1
     - ss
     - 0.52, setup_falling rise_constraint, 0.075 ns clock, 0.03 ns data
   * - kerf__dlxtg_1
     - tt
     - 0.99, hold_falling rise_constraint, 0.03 ns clock, 0.175 ns data
   * - kerf__dlxtg_1
     - ss
     - 0.89, setup_falling rise_constraint, 0.175 ns clock and data

The latch at tt has the least margin: 2.40 ps of error where 2.43 ps is allowed.

The midpoints found nothing, yet a check from outside the project, with its own decks
and search at random off-grid points, found two values past the bound among 168. One
was kerf__dlxtg_1 setup_falling rise_constraint at ss in the 0.1 to 0.25 ns interval
of both axes, 2.77 ps above the direct value, where that interval's centre had rated
0.89. The survey therefore chooses its point in each interval pair where the table's
bend predicts the largest error (section 8). ``kerf verify offgrid kerf__dlxtg_1
--corner ss_125C_1v60 --survey``, with the code of commit b07be92 on the library of
commit f600815 and every run after a clock cycle, found the two points below past the
bound and no other above 0.98 among 256.

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 12 12 12

   * - Table (ss)
     - Clock, data (ns)
     - Table
     - Direct
     - Error, allowed
     - Ratio
   * - setup_falling rise_constraint
     - 0.1375, 0.075
     - 44.33
     - 41.78
     - 2.55, 2.09
     - 1.22
   * - setup_falling rise_constraint
     - 0.15625, 0.11875
     - 50.80
     - 48.03
     - 2.77, 2.40
     - 1.15

The second is the point of the outside check. Both lie in the 0.1 to 0.25 ns interval
of the clock axis, where the value is just above the 40 ps at which the allowed error
falls from 5 ps to 5% of the value. The same survey of kerf__dfnnand_1 at tt (same code
and library) found one point past the bound, hold_falling rise_constraint at a 0.03 ns
clock and 0.015 ns data, table −52.32 ps against −49.27 ps direct, 3.06 ps where
2.46 ps is allowed (ratio 1.24). That is the other miss of the outside check, whose
starting-state part section 3 covers. 0.175 ns was added on both axes for every cell,
which splits the 0.1 to 0.25 ns interval (10 by 10).

On the 10 by 10 index, ``make offgrid`` found no point past the bound among the 324 of
each cell and corner of kerf__dfntg_1 and kerf__dlxtg_1. Those surveys ran with the
code of commit 841998a, every run after a clock cycle, on the results of commit
a73bc62. kerf__dfnnand_1 was surveyed with ``kerf verify offgrid --survey`` at commit
aadbdca on the results of commit cfae299, every point searched from the preset start
and after both clocked histories, the greatest taken (section 8), and found no point
past the bound among the 324 of each corner. The table gives the worst ratio of each,
and reports/offgrid_CELL_CORNER.txt holds every point.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Corner
     - Worst ratio, at
   * - kerf__dfntg_1
     - tt
     - 0.61, setup_falling rise_constraint, 0.240625 ns clock, 1.1875 ns data
   * - kerf__dfntg_1
     - ss
     - 0.75, setup_falling rise_constraint, 0.78125 ns clock, 1.25 ns data
   * - kerf__dfnnand_1
     - tt
     - 0.64, setup_falling fall_constraint, 0.03 ns clock, 0.128125 ns data
   * - kerf__dfnnand_1
     - ss
     - 0.77, hold_falling fall_constraint, 0.96875 ns clock, 1.1875 ns data
   * - kerf__dlxtg_1
     - tt
     - 0.64, setup_falling rise_constraint, 0.78125 ns clock, 1.25 ns data
   * - kerf__dlxtg_1
     - ss
     - 0.92, setup_falling rise_constraint, 1.1875 ns clock, 0.78125 ns data

The worst point of kerf__dfnnand_1 at ss is 1.70 ps above the direct value where
2.21 ps is allowed (table 45.88 ps; preset start 44.18 ps, cycle 41.79 ps, toggled
41.96 ps). At every survey point of hold_falling fall_constraint the preset start gives
the greatest value, at both corners, and at every point of setup_falling
fall_constraint the cycle history does. On the latch at ss, the
survey's point at a 0.1375 ns clock and 0.075 ns data, which missed at 1.22 before,
now rates 0.36 (table 42.51 ps, direct 41.75 ps), and no survey point of setup_falling
rise_constraint with a clock between 0.1 and 0.25 ns and data under 0.25 ns rates above
0.36.

8 Verification benches
----------------------
Two benches of each own flop and latch run under signoff at both corners, on signoff's header
and netlist with the kerf__inv_1 load netlist included by the bench. They share the
stimulus, the raw reader and the crossing code with characterisation, but not the
search. A third, the function bench, runs kerf__dfnnand_1 under device mismatch.

The off-grid bench (``kerf verify offgrid CELL``) reads each constraint table from
the merged Liberty of the corner and takes one fixed point a table off the grid:
setup_falling rise_constraint at the midpoint of the lowest interval of both axes,
fall_constraint at the midpoint of the last interval of both axes, hold_falling
rise_constraint at the lowest clock and last data interval, fall_constraint at
the last clock and lowest data interval, and recovery_falling rise_constraint at the
midpoint of the last interval of both axes. At each it looks the table up bilinearly
and finds the value directly. Where characterisation searched that kind of constraint
from the preset start alone, every run starts after a clock cycle of the bench's own
(the cycle history of section 3), never from characterisation's start. Where it
searched the kind under several histories (kerf__dfnnand_1's setup and hold, section
3), the Liberty takes the greatest over them, so the bench searches each point under
the same histories and takes the greatest direct value. A recovery point is searched
from a reset held from the operating point that must clear a preset 1 by itself and
from the 1 ns reset pulse, and takes the greater value, as the Liberty takes the
greater of the long reset and the pulse (section 10). Each search finds t_cq,min
from its own far point, whose runs double from 1 ns (4 ns or more for recovery) until
two latching runs agree, a bracket of ±50 ps about the looked-up value (widened up to
four times), and bisection of the 10% bound to 1 ps, with the latch's own bound in
latch mode. The error is allowed to be 5% of the direct value or 2 ps, whichever is
larger, and 5 ps where the direct value is under 40 ps in magnitude. The bench prints
the worst ratio of error to allowed error, which must not exceed 1.

The definition bench (``kerf verify definition CELL``) takes the grid point at a
0.1 ns clock and data transition of each table. A forward run 1 ps below the table
value must be past the bound (pushed out by 10%, disturbed by 10% for a latch hold, or
failed), and one 1 ps above it must store within the bound; a run 1 ps below the
committed failing value must fail, and one 1 ps above it must store. t_cq,min (t_dq,min)
comes from a far run of the bench's own. Its runs keep characterisation's start, and
where a cell is searched under the histories, that of the history whose value the
table took, with that history's failing value. It prints the number of runs that miss, which
must be 0.

A constraint table that misses a gate is left out of the written library until it
passes. cells/left_out.toml names it with its reason, signoff/pending lists it with its
measured figures, and both benches skip it with a line that names it. At commit dc07ff3
signoff's arcs check found kerf__dlxtg_1's setup_falling rise_constraint at ss, 117.7 ps
at a 0.01 ns clock and 0.1 ns data, working with under 1% push-out at 82.39 ps, 30%
short of it. signoff loads the latch's Q with 0.5 fF, where characterisation loads it
with four kerf__inv_1 inputs. Own runs with that load give t_dq of 244 ps far from the
edge, 268 ps at the table value and 347 ps at 82.39 ps, so the table holds for the load
it was searched with. A latch's setup by t_dq push-out depends on its output load, and the
table is left out until the load of the latch's constraint searches is settled. The
9 by 9 library had the same value at that point, and signoff's arcs check sampled other
points of it.

The function bench (``kerf verify function CELL``) runs a flop through every state of
its clock, D and Q, and three of it in a shift register, with every input ramp at the
Liberty's max_transition (1.5 ns from 20 to 80%, a straight ramp of 2.5 ns). In the
function run one input changes every 9.5 ns, along a walk that takes each of the 16
toggles of the eight states at least once (26 changes), and Q drives four kerf__inv_1
inputs. In the register the three flops share one clock net with an edge every
9.5 ns, each D is the previous Q, and the first D is driven by a kerf__inv_1 whose
input changes in the middle of the phase after each active edge, so that 16 bits pass
through. The last Q drives four kerf__inv_1 inputs. Q is judged in windows that run
from the start of one ramp to the start of the next. A window is wrong where Q ends
it more than 10% of the supply from its rail, or where Q must hold and moves more than
half the supply. The bench prints the wrong windows of each run and the largest move
of a holding Q as a share of the supply. signoff runs it on 16 mismatch samples at
each corner and allows no wrong window in any sample. Both runs take a 50 ps maximum
step, because they judge levels and not delays. ``signoff sim signoff/kerf.toml
function_kerf__dfnnand_1`` at commit cfae299 found no wrong window in any sample at
either corner. The largest move of a holding Q was 0.038 of the supply in the function
run and 0.067 in the shift register, both at tt.

kerf__dfnnand_1 clocks its master and slave from a two-phase clock of two
kerf__nand2_1 and two kerf__inv_1, in which each phase rises only after the other has
fallen. On a falling CLK_N the master closes one NAND delay before the slave opens, and
on a rising CLK_N the slave closes one NAND delay before the master opens, so the two
latches are never open together at either edge. A master that takes CLK_N through a
second inverter alone keeps the inactive edge clean but leaves both latches open
together on the active edge, where a late D then reaches Q after Q has switched, with
no push-out of t_cq for the hold search to find.

``make library`` runs the off-grid bench at one point in every pair of intervals of
both corners for each flop and latch (``kerf verify offgrid CELL --survey``) and writes
reports/offgrid_CELL_CORNER.txt. The point is chosen where the table's bend predicts
the largest error. A bicubic spline through the table (scipy's RectBivariateSpline,
interpolating) stands for the surface between its points. Each interval pair is
sampled on a lattice of eight parts an axis, and the point taken is the one where the
spline and the bilinear look-up differ most relative to the error allowed there. Of
lattice points within 1e-6 of the largest ratio, the one nearest the pair's centre is
taken, so a pair with no bend gives its centre. The survey prints the progress of its
rounds, and its report names the commit of the results that the tables were written
from, so a rerun on the same results writes the same file.

9 Faults
--------
Each fault below is a patch under tests/faults that signoff applies to a copy of the
project before the build shown, and each turned a passing item into a failing one as
given. The four took 50 s together in the whole signoff run of .ci/run on a clean
clone at commit 3287e1f, which gave the figures below. The latch carries the fault of
the swapped cases, because its latching 1 and latching 0 differ by 85 ps at the
reference point at tt.

.. list-table::
   :header-rows: 1
   :widths: 26 22 22 30

   * - Fault
     - Patched part
     - Build
     - Caught by
   * - picoseconds written as nanoseconds
     - kerf/library.py, time unit
     - make liberty
     - signoff arcs (kerf__inv_1 A to Y fall 6.3e5 ps against 2625 ps)
   * - pushout taken at the failing point
     - kerf/measure/search.py
     - one grid point (0.1 ns, setup rise) searched again; the definition bench
       checks the same point
     - definition_kerf__dfntg_1 (1 miss at tt)
   * - master gate n-device length doubled
     - cells/kerf__dfntg_1.spice
     - make netlists; the committed Liberty stays
     - offgrid_kerf__dfntg_1 (worst ratio 3.05 at tt, 4.49 at ss)
   * - latching 1 and latching 0 swapped
     - kerf/library.py, results to tables
     - make liberty
     - offgrid_kerf__dlxtg_1 (worst ratio 34.1 at tt, 47.0 at ss)

signoff arcs alone passed with the doubled gate length (46 of 46 items), because it
compares setup and hold only roughly.

10 The reset flop
-----------------
kerf__dfrtntg_1 is kerf__dfntg_1 with an asynchronous active-low reset. Three of the
flop's inverters are NAND2 gates on RESET_B: the data input (dn = !(D & RESET_B)), the
master's feedback (mf = !(mb & RESET_B)) and the slave's first stage
(sb = !(s & RESET_B)). While RESET_B is low, dn and mf are 1, so the master holds
m = 1 in both clock phases, and sb is 1, so Q = 0 whatever CLK_N and D do; the slave
node s follows mb = 0. Each NAND2 has its series n-channel devices at twice the
minimum width, as section 2 of the architecture gives, and the area estimate is 18 hd
sites. cells.toml gives the ff group clear = "!RESET_B", holds RESET_B high in the
CLK_N-to-Q arc and in setup and hold of D, and holds D at 1 in recovery.

Recovery is searched as setup is, with RESET_B in place of D: RESET_B is released
(rising) t_rc before the CLK_N falling edge with D held at 1, so that the edge moves
Q from 0 to 1. Recovery is the t_rc at which t_cq has risen 10% over t_cq,min, the
failing time the largest t_rc at which Q is not captured, and both go into the
results with setup 2 (the t_rc of least release-to-Q delay) and the gap. Every run
checks Q at 0 where the clock ramp starts. The far runs start at the larger of 4 ns
and the clock and RESET_B ramps together, and double at most four times until two
latching runs agree within 0.1%; a far run that does not latch leads to the next
doubling (design review, finding 18). The Liberty holds recovery_falling on RESET_B,
related to CLK_N, with a rise_constraint table alone.

The clear arc RESET_B to Q is run in each of the four levels of CLK_N and D. A fast
CLK_N edge stores 1 with RESET_B high, CLK_N and D take the side state's levels, and
RESET_B falls on the measured ramp; each run checks that Q left 1. Every state's
cell_fall and fall_transition tables stay in the results, and the Liberty takes the
greatest value at each table point (kerf/library.py, slowest_state), because signoff
judges a delay by the slowest side state that its arc allows. The arc is
positive_unate with timing_type clear.

The table gives the reference point (0.1 ns clock and RESET_B or D transitions, four
kerf__inv_1 loads) from the builds of commit 6b0e61e, in ps. Recovery lies 2.8 ps
(tt) and 4.6 ps (ss) above setup of D storing 1, the same path with the release in
the data input's NAND gate, and its gap from the failing time is 10.5 ps at tt and
22.5 ps at ss. The pulse history gave 11.85 ps (tt) and 46.48 ps (ss), so the Liberty
takes the preset values.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Case
     - Corner
     - t_cq,min
     - Failing time
     - Setup, hold or recovery
     - Gap
   * - setup, latching 1
     - tt
     - 282.78
     - −0.85
     - 9.77
     - 10.63
   * - setup, latching 0
     - tt
     - 240.85
     - 76.00
     - 83.60
     - 7.61
   * - hold, holding 0
     - tt
     - 240.85
     - 32.23
     - 45.86
     - 13.63
   * - hold, holding 1
     - tt
     - 282.78
     - −67.58
     - −61.06
     - 6.52
   * - recovery
     - tt
     - 282.79
     - 2.00
     - 12.53
     - 10.53
   * - setup, latching 1
     - ss
     - 408.73
     - 20.27
     - 43.28
     - 23.01
   * - setup, latching 0
     - ss
     - 351.73
     - 123.15
     - 138.79
     - 15.64
   * - hold, holding 0
     - ss
     - 351.73
     - 20.22
     - 42.67
     - 22.45
   * - hold, holding 1
     - ss
     - 408.73
     - −111.84
     - −102.08
     - 9.76
   * - recovery
     - ss
     - 408.73
     - 25.45
     - 47.91
     - 22.45

No recovery far run of either build failed to latch: every recovery point took
t_far at twice its first value (8, 8.33 or 10 ns), so finding 18's case does not
arise in this cell, whose release passes one NAND gate and the master before the
edge, against the kit's dfrtn_1 recovery of 1.18 ns at ss 100 C. The rule is held by
the synthetic tests of tests/test_reset.py.

The clear arc's side states differ by at most 8.14 ps (tt) and 7.22 ps (ss) over the
whole table, and by 0.2 ps (tt) and 1.0 ps (ss) at a 0.053 ns RESET_B transition and
the first load, where CLK_N low is the slower state.

The two builds of commit 6b0e61e ran from an empty cache side by side on the 8 cores,
with 8 workers each. The table gives their cost. A constraint point costs 15.03 CPU-s
at tt and 16.29 at ss, over the 10 CPU-s target, and stands on signoff/pending; 606
searches cover the 505 points, the 101 recovery points under two histories.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Wall s
     - CPU-s
     - Constraint CPU-s
     - Sweep CPU-s
     - Decisive CPU-s
     - Transients
   * - tt
     - 2824.7
     - 8768.5
     - 7588.6
     - 3903.4
     - 3685.1
     - 14356
   * - ss
     - 2817.2
     - 9380.8
     - 8226.6
     - 3875.8
     - 4350.8
     - 14218

Of the 606 searches, 592 (tt) and 594 (ss) started warm; the full searches were the
six reference points, the six first points of the tables and, at tt, two points whose
least t_dq lay at an end of its span three times. A results file rebuilt from the
cache of a stopped build at tt held the same numbers as the build from an empty cache,
budget apart.

The off-grid survey of the 10 by 10 tables at tt (from the build of commit 6b0e61e,
with a 1 ns reset pulse as the start of its recovery runs) found recovery 2.06 times
its bound in the last RESET_B interval, 1.0 to 1.5 ns: at a 0.147 ns clock and 1.25
ns RESET_B transition the table gave 68.54 ps and the direct search 62.14 ps, where
setup and hold stayed within 0.56 of the bound. The recovery arc therefore took
1.25 ns on its RESET_B axis (added_index in cells.toml), a table of 10 by 11 under a
template of its own, which every library header declares, while setup and hold keep
the 10 by 10 index. The rebuild of commit 9d38a88 took its setup, hold, CLK_N-to-Q and
clear runs from the cache of the builds of commit 6b0e61e and gave the same tables for
them.

The survey of the rebuilt tables, still with the pulse alone, missed by 1.37 (tt) and
1.77 (ss) of the bound, the table above the direct value by up to 2.8 ps (tt) and
3.8 ps (ss) at values near ±40 ps, where 2 ps is allowed. The twelve worst points at
ss searched again from the preset start gave 0.63 of the bound, so the miss lay in the
start, not in the interpolation. Recovery grows with the time that RESET_B has been
low. At ss, at a 0.625 ns clock and a 0.719 ns RESET_B transition, a reset pulse of
1 ns gives −42.76 ps, one of 10 ns −41.91 ps and one of 40 ns −41.46 ps, and a reset
held from the operating point −40.25 ps, the preset value. The likely cause is the
node of section 3 inside the data input's NAND gate, which charges over tens of
nanoseconds. The Liberty takes the greatest over the histories, the long reset, so the
off-grid bench searches each recovery point both from a reset held from the operating
point (the held start: the storage nodes preset to a stored 1, which the reset must
clear before the release) and from the 1 ns pulse, and takes the greater.

With the held start, the survey of the 10 by 11 tables passed at ss (0.76 of the
bound, in hold rise_constraint) and missed once at tt: recovery at a 0.2125 ns clock
and 1.406 ns RESET_B transition, table 43.75 ps, direct 41.56 ps, 1.05 of the bound,
with errors of 2.2 to 2.7 ps across the 1.25 to 1.5 ns interval. So 1.375 ns was added
as well, and recovery is 10 by 12 (template kerf_constraint_10_12). The rebuild of
commit 5cf0827 again took every other run from the cache; its results' cost fields
count only the runs simulated for the new recovery points (705.5 CPU-s at tt, 641.7 at
ss), and the cost of the cell is that of the builds of commit 6b0e61e above.

The surveys of the committed tables (``make offgrid``, results of commit 5cf0827) give
worst ratios of 0.614 at tt (recovery at a 0.2125 ns clock and 1.4375 ns RESET_B
transition, table 44.83 ps against 43.50 ps) and 0.759 at ss (hold rise_constraint at
a 0.109 ns clock and 1.1875 ns data transition, table −38.77 ps against −40.30 ps);
recovery's worst is 0.613 at tt and 0.637 at ss. In a whole signoff run on this
machine with the results of commit 5cf0827 and their Liberty, the offgrid bench of the cell gave 0.4462 at its fixed points
and the definition bench no miss at either corner, and signoff's arcs check passed
every item of the cell at both corners, its largest error 3.18 ps (0.37%) on the
CLK_N-to-Q cell_fall at ss. signoff's liberty check notes no missing removal or
minimum pulse width for the cell; both wait for the next release and stand on
signoff/pending.
