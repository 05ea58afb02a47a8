=================
spipwl CPU budget
=================

1. Aim
======

A CI run of spipwl aims at 30 minutes on eight cores and 240 CPU minutes in
all. A later machine may have two cores against CI's 120-minute limit, so
the CPU total is the figure that must hold. Every corner, every mismatch
sample and every rerun of a planted fault counts, and a [[fault]] reruns its
row at every corner.

The CPU figures below are user plus system seconds of ngspice. The job runner
of the command benches (measure/jobs.tcl) runs its queue in the foreground
through xargs and /usr/bin/time, so every ngspice run is waited for, its time
reaches the rusage of signoff and of .ci/run, and each bench prints the CPU
seconds of each run. .ci/run prints the CPU minutes of the whole run at its
end from bash's ``times``.

2. Rates
========

The predictions are built from the costs of one microsecond of transient at
tt, measured on this machine with the 2 ns maximum step of the command
benches, which was the fastest setting tried (4 ns took 237 s and 1 ns 323 s
for a 1.5 us deck that took 248 to 267 s at 2 ns).

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Netlist
     - CPU s per us
     - Source
   * - adc_core with the transistor sequencer (978 transistors)
     - 172
     - 248 to 267 s for 1.5 us at tt
   * - analog path with bench-driven controls
     - 60
     - 90 s for 1.5 us at tt
   * - adc_core with the sequencer in Icarus through d_cosim
     - 122
     - 220 s for 1.8 us at tt, the RTL with 0.3 ns bridges

The other corners are taken at the tt rate until measured, and the extracted
mdac_core is taken as 15 % dearer than its schematic.

3. Predicted table
==================

The table below was written before the levers of section 4 were built. The
present column holds the benches as they stood after the first circuit (with
the startup judged at 4 us after the ramp), and the planned column holds them
with the levers of section 4. Parts of the next issue are estimates.

.. list-table::
   :header-rows: 1
   :widths: 26 34 10 10 20

   * - Bench
     - Runs counted
     - Present (CPU min)
     - Planned (CPU min)
     - Lever
   * - convert, stage pattern
     - 3 corners x 4 runs of 3.2 us, analog path
     - 36
     - 32
     - 2 runs of 32 points, so the 6 settling clocks are paid twice a corner
   * - convert, conversions
     - 3 corners x 4 runs of 3.25 us, whole converter
     - 112
     - 64
     - sequencer in Icarus (122 s per us), 4 levels a run
   * - offset
     - 30 samples at tt, 1.36 us, analog path
     - 81
     - 51
     - deck ends after the first two amplify phases (0.86 us)
   * - startup
     - 3 corners x 5.1 us, whole converter on transistors
     - 44
     - 44
     - judged 4 us after the ramp (was 11 us, 95 CPU min)
   * - loop
     - 3 corners, ac and dc of mdac_core
     - 1
     - 1
     -
   * - frontend, with the planted switch fault
     - 3 corners, and 3 corners again for the fault
     - 0.3
     - 0.3
     -
   * - comparator
     - 3 corners
     - 6
     - 6
     -
   * - clkgen
     - 3 corners, 1.3 us of kit cells at 0.1 ns steps
     - 12
     - 12
     -
   * - sequencer
     - Icarus, no corner
     - 0.1
     - 0.1
     -
   * - comparator threshold under mismatch
     - 30 samples on a short deck
     - 6
     - 6
     - new row, estimate
   * - extracted mdac_core
     - convert, offset, startup and loop on the extraction
     - 32
     - 29
     - estimate, 15 % of those benches
   * - mdac_core layout
     - DRC, LVS, extraction and one row
     - 3
     - 3
     - estimate
   * - model (next issue)
     - 3 corners, block simulations and Icarus
     - 15
     - 15
     - 5 CPU min a corner in the plan
   * - logic (next issue)
     - Icarus, no corner
     - 1
     - 1
     - estimate
   * - flow (next issue)
     - OpenROAD, no corner
     - 15
     - 15
     - the plan's figure
   * - three more faults
     - model fault at 3 corners (15), layout fault (2), logic fault (1)
     - 18
     - 18
     - estimate
   * - build, tests and signoff's own work
     - xschem, Yosys, Icarus, tcltest, kit loading
     - 5
     - 5
     - estimate
   * - Total
     -
     - 388
     - 303
     -

The planned total is still about 60 CPU minutes over the aim. The rates of
the co-simulated converter and of the offset deck are the least certain
entries, and the measured table of section 5 replaces them.

4. Levers
=========

The levers below shorten the runs without easing a limit or dropping a
corner, sample or level.

Sequencer in Icarus
   The conversions of the convert bench run the synthesised gate netlist of
   the sequencer in Icarus through ngspice's d_cosim. Every input reaches the
   logic through a kit buf_1 and every output leaves through an inv_1 pair
   (inv_1 and clkinv_1 for track), the output stage of the cells that drive
   these nets in the gate netlist, so no bridge drives a switch gate. The
   startup bench keeps the transistor sequencer, so power-up and reset stay
   on transistors. ``make cosim-check`` runs the convert bench at tt with
   both sequencers and compares every raw code.

Offset on two amplify phases
   The offset bench reads stage A's residue after the first amplify phase and
   stage B's after the second, at 0 V, and refers them to the input with the
   stage gains measured in the same run from a frame at 40 mV. The converter
   offset is 1.332 dA + 0.664 dB, the weights of stage A's five and stage B's
   four cycles.

Truncation tolerance
   ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device. The
   decks set xtrtol to 7, so the co-simulated conversions take the steps of
   the transistor decks.

Levels and points a run
   Each run of the convert bench pays for its own start (0.5 us of reset and
   start, and the settling clocks of the stage pattern), so fewer, longer
   runs cost less in all. A conversion run stops 0.35 frames after its last
   level instead of 0.75, and the conversion runs are queued first.

5. Measured table
=================

The runs below were made on this machine with ``signoff sim`` on the
schematic of mdac_core, while other work shared the cores, so a figure may
move by about 10 % from run to run. CPU is the user plus system time of the
ngspice runs that each bench prints. The column for the CI run is filled from
the closing line of .ci/run.

.. list-table::
   :header-rows: 1
   :widths: 34 30 12 12 12

   * - Bench and runs
     - Corner
     - Planned (CPU min)
     - Measured (CPU min)
     - CI run (CPU min)
   * - convert as landed: 4 stage runs, 4 conversion runs of 2 levels,
       transistor sequencer
     - tt (stage 681 s, conversions 1885 s)
     - 49.3
     - 42.8
     -
   * - convert: 2 stage runs, 2 conversion runs of 4 levels, transistor
       sequencer
     - tt (stage 558 s, conversions 1515 s)
     -
     - 34.6
     -
   * - convert: 2 stage runs, 2 conversion runs of 4 levels, sequencer in
       Icarus
     - tt (stage 586 s, conversions 634 s)
     - 32
     - 20.3
     -
   * -
     - ss_cold (stage 523 s, conversions 534 s)
     - 32
     - 17.6
     -
   * -
     - ff_hot (stage 446 s, conversions 467 s)
     - 32
     - 15.2
     -
   * - offset as landed: one frame of nine cycles after four clocks
     - tt, one sample (49.5 s)
     - 2.7 a sample
     - 0.83 a sample
     -
   * - offset: step frame, then zero frame after eight clocks
     - tt, 30 samples (1731 s, 44 to 78 s a sample)
     - 51
     - 28.8
     -
   * - build and tests (make all, make test, without ngspice)
     - none
     - 1
     - 0.06
     -

The conversions cost 157 CPU s per us of transient with the transistor
sequencer and 65 s per us with the sequencer in Icarus at tt, so the
co-simulated run of the convert bench takes 20.3 CPU minutes where the
transistor run of the same levels takes 34.6. The three corners of the
convert bench together take 53 CPU minutes against the 96 planned.

The landed offset deck cost 49.5 CPU s a sample, not the 2.7 minutes of the
predicted table, which was a wall time of a loaded CI run. The new deck costs
58 s a sample on average, because the zero frame now comes after eight
clocks instead of four. At four clocks the stage offsets of a sample were still
moving by up to 0.1 mV (sample 2: 2.248 mV for stage B against 2.154 mV at
eight clocks and 2.148 mV at twelve), so the landed figure carried that error
as well as the 1 % of the gain taken as 2. Over the 30 samples the sigma of
the converter offset is 2.470 mV (the landed deck gave 2.47 mV), with mean
stage gains of 1.9924 (A) and 1.9927 (B).

With the measured convert and offset figures and the other entries as
predicted, the total comes to about 227 CPU minutes, under the aim. On two
cores that is still close to CI's 120-minute limit. The
startup bench, the clock generator, the extraction and the next issue's
parts are still estimates, and the CI run decides.

6. Counting
===========

The job runner's fix was checked on a small deck before any bench used it.
Two RC decks of about 5 CPU s each, run through measure/jobs.tcl under
``bash -c 'time tclsh ...'``, showed 0.001 s of user time with the landed
runner, which started ngspice in the background, and 15.5 s with the new one.

signoff counts the commands of its benches. ``/usr/bin/time signoff sim`` of
the landed convert bench at tt reported 2571 CPU s against the 2565 s that the
bench's own ngspice runs printed, and of two offset samples 112 s against
110 s.

The closing line of .ci/run was checked on a subset of CI (the two RC decks
through the job runner and ``signoff sim`` of the frontend bench). It printed
0.3 CPU minutes, and bash's ``time`` around the same script gave 18.7 s of
user and 0.4 s of system time.

7. Sequencer comparison
=======================

The convert bench was run at tt with the transistor sequencer and with the
sequencer in Icarus, both in two conversion runs of four levels, through the
same two ``signoff sim`` commands that ``make cosim-check`` runs. Every raw
code agreed, as the table below shows. The codes also agreed with
the landed run of two levels a run.

.. list-table::
   :header-rows: 1
   :widths: 12 20 22 22 12 12

   * - Level
     - Input (V)
     - Raw, transistor
     - Raw, Icarus
     - Code
     - Error (LSB)
   * - 1
     - -0.5500
     - 2accc
     - 2accc
     - 42
     - 0
   * - 2
     - -0.3929
     - 2cc01
     - 2cc01
     - 176
     - 0
   * - 3
     - -0.2357
     - 3230c
     - 3230c
     - 311
     - +1
   * - 4
     - -0.0786
     - 0c032
     - 0c032
     - 444
     - 0
   * - 5
     - +0.0786
     - 12043
     - 12043
     - 579
     - 0
   * - 6
     - +0.2357
     - 424c8
     - 424c8
     - 712
     - -1
   * - 7
     - +0.3929
     - 53200
     - 53200
     - 847
     - 0
   * - 8
     - +0.5500
     - 55333
     - 55333
     - 981
     - 0

Power while converting was 0.491 mW in both runs, and the stage fit was the
same to the printed digits. The comparison holds for the circuit that it ran
on, so ``make cosim-check`` is repeated after any change to the sequencer,
the clock generator, the front end or the stages.

Before that run, the sequencer alone was run on both netlists for 3 us with
random comparator decisions at tt. Every output agreed at every half period.
The done edge of the co-simulated netlist came 2.1 ns after the transistor
one with d_cosim's default output delay of 1 ns and the kit models' unit
delay of 1 ns, and 0.38 ns after it with a 1 ps output delay and a 0.3 ns
unit delay, which the bench uses.

8. CI run
=========

.ci/run on a clean clone of commit 97819c4, with an empty HOME, counted 259.7
CPU minutes (user 258.3, system 1.4) and took 46.2 minutes on eight cores,
by its closing line. The table below splits it as the benches of that run
printed it. Both totals are over the aim and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Bench
     - Predicted (CPU min)
     - CI run (CPU min)
   * - convert, three corners, extracted core
     - 53 (section 5) plus 15 % for the extraction
     - 126.7 (41.6 tt, 46.3 ss_cold, 38.7 ff_hot)
   * - offset, 30 samples, extracted core
     - 28.8 plus 15 %
     - 65.8
   * - startup, three corners, transistor sequencer
     - 44
     - about 49 (wall time of three one-thread runs)
   * - every other bench, build, tests and the drawn core's configuration
     - 25
     - about 18 (the remainder of the total)

The convert and offset runs cost about twice their measured rates of section
5. Those were measured on the schematic core, with six settling clocks, and
while fewer runs shared the machine. In the CI run, the three convert corners
(four ngspice runs each) and the offset samples ran together, and the startup
bench started only after convert had ended, so its three runs of 15 to 18
minutes set the end of the run.

The run was repeated on commit c7f845b, after the layout change of design
failure note 25 and the path fix of note 26. It counted 221.4 CPU minutes
(user 220.2, system 1.2) and took 60.5 minutes, with place-and-route and
model runs of the next parts sharing the machine (load average near 20). The
benches printed 103.6 CPU minutes for convert (34.2 tt, 37.5 ss_cold, 31.9
ff_hot) and 55.0 for the 30 offset samples, so the convert and offset rates
were lower than in the run above although the machine was busier. The total
is inside the aim; the wall time is over it and stands in signoff/pending.

The comparison was repeated on the circuit of commit 97819c4, with the drawn
core and the front-end drivers. The convert bench ran at tt with the
transistor sequencer outside CI (51.6 CPU minutes), and its raw codes were
compared by scripts/compare_raw.tcl with those of the co-simulated convert
bench of the CI run of that commit (41.6 CPU minutes). All eight agreed
(2acc9, 2c200, 24309, 02033, 12043, 424c9, 53201 and 55308).


9. Model, logic and flow
========================

The model bench, the logic bench and the logic fault joined CI at commit
7b409d4. .ci/run on a clean clone of that commit counted 271.0 CPU minutes
(user 269.6, system 1.4) and took 47.8 minutes. `make flow` ran on the same
tree for the first half of that run. The table below sets the benches of the
run against the predicted table of section 3.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Bench
     - Predicted (CPU min)
     - Run of 7b409d4 (CPU min)
   * - convert, three corners
     - 148
     - 106.1 (35.1 tt, 38.1 ss_cold, 32.9 ff_hot)
   * - offset, 30 samples
     - 81
     - 48.0
   * - model, three corners
     - 15
     - 60.3 (20.4 tt, 19.5 ss_cold, 20.5 ff_hot)
   * - logic and the logic fault's rerun
     - 2
     - about 9 (4.5 a run, outside CI)
   * - flow
     - 15
     - not in CI; 62.7 in `make flow`

The model bench is four times its plan. Its 64-point residue on one
transistor stage takes about 5 CPU minutes a corner, and each of its four
ring runs in Icarus 1.5 to 3.5 minutes, most of it spent on calibrations
that the 400000-clock limit ends (design failure note 28). The flow takes
62.7 CPU minutes, most of them in detailed routing, and runs as `make flow`.
A rerun of the whole model bench at three corners for the planted ladder
fault would have cost about 50 CPU minutes more, so the fault is aimed at
the nominal model bench of section 10 instead.

10. Nominal model bench
=======================

The model bench run as ``tclsh benches/model.tcl nominal`` (bench
model_nominal) simulates the blocks of the nominal stage set alone, skips
the transistor residue, and runs the ring of that set with calibration. Its
row sndr_nominal is held at tt only, and the planted ladder fault reruns
that row alone. CI therefore pays two runs at tt, one for the row and one
for the fault.

The runs below were made with ``signoff sim signoff/spipwl.toml
model_nominal --corner tt`` and one ngspice run at a time
(SPIPWL_JOBS=1), the clean and the faulted run of each tree side by side.
CPU is the figure that the bench prints (ngspice and Icarus).

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 14 28

   * - Tree
     - CPU (min)
     - Ring (CPU s)
     - sndr_db
     - Calibration
   * - 954026a
     - 5.27
     - 225.8
     - 58.87
     - unfinished at 400000 clocks
   * - 954026a with the ladder fault
     - 4.92
     - 208.1
     - 21.39
     - unfinished at 400000 clocks
   * - 954026a with the changes of d254f29
     - 2.74
     - 92.9
     - 58.54
     - ended after 107918 clocks
   * - 954026a with the changes of d254f29 and the ladder fault
     - 7.39
     - 372.5
     - 22.24
     - cal_fail after 4096 evaluations

The block decks take about 1.5 CPU minutes a run and the ring the rest. The
two runs add about 10 CPU minutes to CI with either calibration unit. The
faulted ring costs most under the unit of d254f29, because its search runs
to the last evaluation.


11. Matrix solver
=================

The transient decks of the convert and offset benches run on the KLU solver
of ngspice (``option klu`` in the control block), where they ran on its
sparse solver. Nothing else in the decks changed. The model bench's residue,
the loop bench and every .noise deck keep the sparse solver, because KLU
breaks .noise and the model residue has not been compared on both solvers.

The conversion run 0 at tt on KLU spent 78 % of its analysis time loading the
matrix (the device models), 10 % factoring it and 3 % solving it, by
ngspice's ``rusage``, for 5861 equations and 6671 time points, of which 875
were rejected. Reading and expanding the deck took 9 s of each run. The
sparse runs were made without ``rusage``, so their split is not known.

The table below compares the runs on commit 23f5d67 with the same decks on
KLU. The convert runs were made with ``signoff sim`` at tt and ss_cold with
two ngspice runs at a time. The tt runs on KLU were the decks of the sparse
run with the solver line and a ``rusage`` line added, and without the latter
they are the decks that the bench now writes.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Bench and runs
     - Corner
     - Sparse (CPU s)
     - KLU (CPU s)
     - Saving
   * - convert, stage runs 0 and 1
     - tt
     - 501, 495
     - 322, 325
     - 35 %
   * - convert, conversion runs 0 and 1
     - tt
     - 490, 492
     - 295, 301
     - 39 %
   * - convert, whole bench
     - tt
     - 1978 (32.96 min)
     - 1243 (20.71 min)
     - 37 %
   * - convert, stage runs 0 and 1
     - ss_cold
     - 567, 565
     - 376, 367
     - 34 %
   * - convert, conversion runs 0 and 1
     - ss_cold
     - 521, 521
     - 330, 330
     - 37 %
   * - convert, whole bench
     - ss_cold
     - 2174 (36.24 min)
     - 1402 (23.37 min)
     - 36 %
   * - offset, samples 1 and 2
     - tt
     - 107.2, 107.0
     - 69.8, 69.4
     - 35 %

Every figure that the convert bench prints was the same on both solvers to
its printed digits, at tt and at ss_cold: the stage gains, offsets and fit
residuals, the raw code and error of each of the eight levels, error_lsb and
power_mw. At tt the 64 stage residues moved by at most 1.7 uV, read from the
two runs' tables, and at ss_cold by at most 0.04 uV. The offset bench, run
with ``signoff sim --samples 2`` at tt, printed the same four residues, gains
and offsets for both samples on both solvers.

If the savings of this table hold at ff_hot and under CI's load, the three
convert corners of the CI run of 7b409d4 (106.1 CPU minutes) come to about
67, and its 30 offset samples (48.0) to about 31, about 56 CPU minutes
less in all. ff_hot and a CI run on KLU have not been run.


12. CI run of 9a04537
=====================

.ci/run on a clean clone of commit 9a04537 with an empty HOME counted 266.1
CPU minutes (user 263.9, system 2.1) and took 62.8 minutes. Two runs of the
flow outside CI shared the eight cores for its first half. The table below
gives the CPU that each command bench printed in that run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Bench
     - Predicted (CPU min)
     - Run of 9a04537 (CPU min)
   * - convert, three corners, KLU
     - 148
     - 65.8 (21.7 tt, 24.0 ss_cold, 20.1 ff_hot)
   * - offset, 30 samples, KLU
     - 81
     - 37.3
   * - model, three corners
     - 15
     - 68.3 (23.4 tt, 21.6 ss_cold, 23.3 ff_hot)
   * - model_nominal and the ladder fault's rerun, tt
     - not predicted
     - 4.2 for the row; the rerun is inside the 389 s of the faults step
   * - flow
     - 15
     - not in CI; 51.3 in benches/flow.tcl on 610fb1b

The model bench grew by about 8 CPU minutes over the run of 7b409d4 because
every calibration now runs to its end: each of the twelve ring runs took
about 160 CPU s in ring runs outside the bench, most of it in the search. The
convert and offset benches lost 40 and 11 CPU minutes to the KLU solver.

13. CI run of e732ba8
=====================

.ci/run on a clean clone of commit e732ba8 with an empty HOME counted 174.9
CPU minutes (user 173.0, system 1.9) and took 25.8 minutes on eight cores,
with no other work on the machine. The spec step of signoff/spipwl.toml took
1400 s of wall time and its faults step 123 s. The table below gives the CPU
that each command bench printed in that run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Bench
     - Predicted (CPU min)
     - Run of e732ba8 (CPU min)
   * - convert, three corners, KLU
     - 148
     - 46.5 (15.5 tt, 16.2 ss_cold, 14.8 ff_hot)
   * - offset, 30 samples, KLU
     - 81
     - 22.1
   * - model, three corners
     - 15
     - 47.4 (15.6 tt, 15.8 ss_cold, 16.0 ff_hot)
   * - model_nominal, tt
     - not predicted
     - 2.3; the ladder fault's rerun is inside the 123 s of the faults step
   * - flow
     - 15
     - 17.5
   * - logic
     - 1
     - not printed by the bench; 5.4 to 6.0 in runs outside CI
   * - faults step of signoff/spipwl.toml (switch fault at three corners,
       ladder fault on model_nominal, logic fault)
     - 18
     - 123 s of wall time for the three

Against the run of 9a04537 the model bench has a ramp of 64 conversions a
code (design failure note 35), the clock generator has RC delay lines (note
37) and the flow has joined CI. The per-bench figures of the two runs were
taken on different machines of the same kind, and a machine shared with
other work counts more CPU for the same run, so they do not compare bench
by bench. The whole run is now within the 240 CPU minutes and 30 minutes
aimed at, with about 14 % and 16 % to spare.

14. CI run of 7a35be1
=====================

.ci/run on a clean clone of commit 7a35be1, which has the circuit of
e732ba8, gave the same value for every figure of both configurations and
counted 114.2 CPU minutes (user 113.0, system 1.3) in 18.0 minutes on eight
cores. The benches printed 9.9, 10.4 and 9.6 CPU minutes for convert at tt,
ss_cold and ff_hot, 9.9, 10.0 and 10.0 for the model, 11.8 for the 30
offset samples, 13.5 for the flow and 1.9 for model_nominal, about two
thirds of the figures of section 13. The same work on two machines of the
same kind thus counted 114 and 175 CPU minutes. Both are within the 240
aimed at, the slower with 14 % to spare.


15. Predicted for four corners
==============================

The fourth locked corner, ss_hot, adds one run of every bench that holds a
corner. The prediction below scales the bench figures of the CI run of
7a35be1 (section 14), a quiet machine, and adds the parts that the calibration
work brings: two floor rings a corner on stages free of error, and training
frames of thirteen cycles, whose ring runs took 82 to 122 CPU s against 83 to
109 s before. The startup deck prints no CPU figure, so its row is taken from
runs outside CI (5.5 to 10 wall minutes a corner with three runs sharing the
machine).

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Bench
     - Three corners, run of 7a35be1 (CPU min)
     - Four corners, predicted (CPU min)
   * - convert
     - 29.9
     - 40
   * - model (four sets and, from now, two floor rings a corner)
     - 29.9
     - 54
   * - offset, 30 samples at tt
     - 11.8
     - 12
   * - startup
     - about 24
     - 32
   * - loop, frontend, comparator, comparator_mismatch, clkgen
     - about 8
     - 11
   * - model_nominal, logic, sequencer
     - about 8
     - 9
   * - flow
     - 13.5
     - 14
   * - faults (switch fault at every corner, ladder and logic faults)
     - about 4
     - 6
   * - build, tests and signoff/mdac_core.toml
     - about 5
     - 5
   * - whole run
     - 114.2
     - 183

The prediction keeps the run within the 240 CPU minutes aimed at. The model
bench now runs its rings in parallel, so its wall time at a corner is about
that of its block decks and two rings, and the run should stay near 25
minutes on eight cores.

16. CI run of 7d450f7, four corners
===================================

.ci/run on a clean clone of commit 7d450f7 with an empty HOME counted 197.9
CPU minutes (user 196.0, system 1.9) and took 30.9 minutes on eight cores,
with no other simulation on the machine. The spec step of
signoff/spipwl.toml took 1646 s of wall time and its faults step 185 s. The
table below sets the CPU that each command bench printed in that run beside
the prediction of section 15.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Bench
     - Predicted (CPU min)
     - Run of 7d450f7 (CPU min)
   * - convert
     - 40
     - 55.4 (13.8 tt, 14.7 ss_cold, 13.5 ff_hot, 13.4 ss_hot)
   * - model
     - 54
     - 65.5 (16.2 tt, 16.1 ss_cold, 16.8 ff_hot, 16.5 ss_hot)
   * - model_nominal
     - with model_nominal, logic, sequencer
     - 2.4
   * - flow
     - 14
     - 15.6
   * - offset, startup, loop, frontend, comparator, comparator_mismatch,
       clkgen, logic, sequencer, faults, build, tests and
       signoff/mdac_core.toml
     - 75
     - 59.0 (the rest of the whole run; these print no CPU figure)
   * - whole run
     - 183
     - 197.9

The convert and model benches came out a quarter above their prediction.
Their runs of section 14 were made on a machine with three corners' benches
sharing eight cores, and this run had four corners' benches, about 24
processes at its peak, on the same eight cores. The whole run stays within
the 240 CPU minutes aimed at, but its 30.9 minutes miss the 30 aimed at. The
run is CPU-bound: 198 CPU minutes over eight cores take at least 25 minutes,
and the build, the tests and the faults step add about five minutes that
run on one or two cores. Meeting the aim needs about 10 CPU minutes less,
for example fewer block decks in the model bench, whose eight block and
comparator decks a corner cost about 12 CPU minutes (design failure note
67). The miss stands in signoff/pending as ci_wall_minutes.

A second run of .ci/run on a clean clone of commit d7ea578, whose circuit,
benches and configuration are those of 7d450f7 with later documents, ended
the same way (SIGNOFF PASS on signoff/mdac_core.toml, SIGNOFF OPEN on
signoff/spipwl.toml with calibration_floor its one open item) in 212.7 CPU
minutes and 33.1 minutes of wall time.
A third run, on a clean clone of commit c26053b (the circuit, benches and
configuration of 7d450f7, with only the datasheet and the design review
changed), ended the same way in 172.2 CPU minutes (user 170.5, system 1.7)
and 28.4 minutes of wall time. One of the three runs met the 30-minute aim,
so the row stays pending until the CPU is cut.
