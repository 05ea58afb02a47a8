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
entries, and the measured table below replaces them.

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
   stage gains measured in the same run. The converter offset is
   1.332 dA + 0.664 dB, the weights of stage A's five and stage B's four
   cycles.

Levels and points a run
   Each run of the convert bench pays for its own start (0.5 us of reset and
   start, and the settling clocks of the stage pattern), so fewer, longer
   runs cost less in all.
