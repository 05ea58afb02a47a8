=======================
spipwl design failures
=======================

Each note gives what failed, the cause and the fix. Figures name the bench
and corner that showed them. From note 40 on, figures also name the commit,
and where a note names a run folder, that folder lies outside the
repository on the machine that made the run (under /work/runs).

1. Front-end switch flat only at typical
========================================

At ss_cold the first transmission-gate unit (pfet_01v8_lvt 4/0.35 beside
nfet_01v8_lvt 2/0.15) left the on-resistance of the front-end switch peaking
near 0.95 V, with a spread of 265 to 287 ohm at m = 16 against the 270 ohm
budget. The pfet is weaker than the nfet at mid-rail when cold. Widening the
unit pfet to 8/0.35 brought the spread to 123 ohm and the peak to 177 ohm
(frontend bench, ss_cold).

2. Common mode still 0.27 V low at the first conversion
=======================================================

In the first stage-pattern runs (convert bench, tt) the output common mode
started at 0.63 V and reached 0.89 V only after about ten clock periods, so
the first residues of each run were compressed and the fit residual of the
minus sub-range was 12.7 mV. The switched capacitors of the cmfb were a third
of the sense capacitance, so each share removed only a third of the error.
The refresh capacitors are now twice the sense capacitors, so a share leaves a
third of the error, and the cmfb shares while its stage samples with shorted
outputs and refreshes while it amplifies, so the larger capacitors never load
an amplify phase.

3. False common-mode crossing in the loop bench
===============================================

The first common-mode margin came out at 57 degrees with unity gain at
125 kHz (loop bench, tt). The bench's DC servo on the cmfb node, 1 kH with a
gain of 1000, outweighed the sense capacitors below about 300 kHz and made a
crossing of its own. The servo is now 1 MH with a gain of 100, and the bench
takes the last crossing in a 100 kHz to 2 GHz sweep.

4. Delay cell that stops ngspice at ss_cold
===========================================

A first clock generator used sky130_fd_sc_hd__dlygate4sd3_1 for its delays.
ngspice aborts on that cell at ss, -40 C, because the model bin of its
0.42/0.5 um high-threshold pfet gives a negative Pclm there. The delays use
the clkdlybuf4s cells instead.

5. Switch and complement skewed by the drivers
==============================================

With inv_8 drivers a switch phase and its complement were up to 0.16 ns apart,
because inv_8 rises much more slowly than it falls. The non-overlap then moved
by 0.26 ns at tt alone, too much to hold 1.5 to 3 ns over the corners. Clock
inverters with stronger pull-ups (clkinv_1 to clkinv_8 for the true output,
clkinv_2, clkinv_2 and clkinv_8 for the complement) bring the skew to 0.06 ns
or less (clkgen bench, tt).

6. Unequal gaps around the amplify phase
========================================

The gap after an amplify phase was 0.33 ns longer than the one before it,
because the early-edge delay sits in the path of smp. A shorter delay in the
amp feedback (clkdlybuf4s50 and clkdlybuf4s18) evens the two gaps out
(clkgen bench, tt).

7. Clock generator too heavy to simulate
========================================

The first clock generator had 79 cells and 678 transistors, more than the two
MDAC stages together, and cost about 40 s of CPU for each microsecond of
transient at tt on its own (a 1 us transient of the clock generator alone,
both enables high, 0.3 pF on every output, run outside CI). Every whole-converter bench pays that at every
time point. One delay line on the clock now serves both stages and the free
phases, each phase is a NAND2 of two taps, each stage holds its request in a
latch until its gap tap falls, and the drivers are clkinv_4. That is 50 cells
and 318 transistors, about 11 s of CPU per microsecond in the same run, with the non-overlap
and early lead still inside their limits at tt, ss_cold and ff_hot (clkgen
bench). Its edges are about 0.8 ns (10 to 90 %) into 0.3 pF, twice the first
design's.

8. Skew between a phase and its complement
==========================================

Making a complement through one inv_1 put the output and its complement 0.14
to 0.21 ns apart, which spread the early lead over 0.33 to 0.69 ns at tt.
Delay cells also rise about 0.08 ns slower than they fall. An inv_2 makes
each complement, and an inverter alternates with every delay cell, so both
clock edges see the same delay (skew 0.07 ns or less, clkgen bench, tt).

9. Stage dispersion at ff_hot
=============================

The stage fit residual was 0.64 mV at ff_hot against the 0.3 mV budget
(convert bench). The stage pattern run at twice the clock period (32 inputs,
ff_hot, outside CI) separated two causes. The zero sub-range fell from 0.32
to 0.01 mV and the inputs just after a sub-range change from 0.32 to under
0.07 mV, so most of the error was settling from the charge that the next
stage's capacitors share at the start of amplify. The outer sub-ranges kept
0.19 to 0.33 mV, which is the OTA gain falling at the edges of the swing.
A DC sweep of the OTA alone on the bias block, with an ideal common-mode
servo on vcmfb (outside CI), gave an open-loop gain of 954 at zero and 592
at 0.6 V differential at ff_hot. A larger tail current (160 uA) settled
faster but compressed more, 2.8 mV at the outermost input. The bias now gives
the input pair more headroom and the tail less. The n-cascode gate sits about
0.36 V over vcmi (R2 36 um) and the tail Vds is about 0.19 V (R3 19 um). The loop bench's settling deck gives
0.018 mV at ff_hot, where a trial of the same deck with the old bias read
0.18 mV. The open-loop gain at ff_hot is now 2926 at zero and 1493 at 0.6 V
differential in the same sweep, so the curvature term 1/A(0.6 V) - 1/A(0)
halves to 3.3e-4. The stage fit residual is 0.145, 0.122 and 0.103 mV at
ff_hot and 0.164, 0.035 and 0.073 mV at tt (convert bench).

10. Settling at ss_cold traded against ff_hot
=============================================

A first repair of item 9 shortened the tail resistor to 14 um. It settled
ff_hot, but ss_cold rose to about five times its old settling error and over
the 0.05 mV budget (trials of the settling deck outside CI). A lower tail Vds
slows ss_cold and a higher n-cascode gate slows it a little, while ff_hot
wants both. A scan of the two resistors on the settling deck and on the
open-loop gain sweep of item 9 gave R2 36 um and R3 19 um. The loop bench
gives 0.018 mV at ff_hot, 0.031 mV at ss_cold and 0.002 mV at tt.

11. Common-mode step in every amplify phase
===========================================

At tt the output common mode stood 13.5 mV above 0.9 V at the end of each
amplify phase and 2.5 mV above it at the end of sampling (stage pattern,
6 inputs, tt, outside CI), which was the 18.5 mV of the startup row. The cmfb
share switches leave their channel charge on vcmfb when they open at the
start of amplify, and the loop then holds that charge on the 0.1 pF sense
capacitors as an output offset. Minimum-size share switches on the vcmfb side
cut the step to 0.5 mV. Every cmfb switch is now a minimum lvt device (nfet
0.42/0.15, pfet 0.84/0.35): 3.6 mV in amplify and 2.4 mV in sampling in the
same run, and 4.9 mV on the startup bench at tt.

12. False operating point in the loop bench
===========================================

With the bias of item 9 the loop bench failed its operating-point check at
tt and ss_cold (output common mode 746 mV off), as it had at ff, 1.71 V,
125 C with res and cap low. The bench's common-mode servo drove the cmfb node
of the next stage to about 78 V, which turned on that stage's refresh pfet
and pulled vbcm above the supply, and the replica then collapsed vcmi to
0.1 V. The bias alone has no such state: at ff, 1.71 V, 125 C with res and
cap low its operating point equals the end of a 3 us supply ramp (vbcm
0.613 V, vcmi 0.802 V, vbnc 1.034 V). Servo sources clamped to the supply
give the circuit's own operating point at every corner.

13. Track line without a driver
===============================

track drove about 1 pF of switch gates straight from the sequencer's
clkinv_1, and the track and ring pairs could overlap for nanoseconds on its
slow edge. The front end now makes track_n, track_p, ring_n and ring_p with
buf_4 and clkinv_8 drivers and enables each pair only once both gate lines of
the other have crossed mid-supply. The break is 0.89 ns at tt and the slowest
gate-line edge 0.49 ns (frontend bench).

14. Summing nodes shorted in the drawn input pair
=================================================

The first extraction of mdac_core joined sump and sumn. The gate terminal of
the interleaved input pair took every contact on one side of the diffusion,
so the top and bottom contacts of each finger tied the two gate nets together
through the poly. Gate contacts are now chosen finger by finger (LVS through
signoff/mdac_core.toml).

15. Port labels left on no metal
================================

LVS found 30 ports floating after the routing tracks were shortened, because
the labels stayed at the left edge of the cell where the tracks no longer
reached. Each label now sits on the first link of its own track.

16. MIM spacing, metal area and mimcap slivers
==============================================

KLayout's deck reported capm.2b_a and capm.11 (met3 links 0.8 um from the
capacitor plates, where 1.2 and 1.34 um are needed), met3.6 (stacked vias
leaving met3 under its minimum area) and via3.1 (via4 pads near a top-plate
edge leaving a sliver of mimcap contact). The links now keep 1.6 um from the
plates, the top-plate via3 sits 1.7 um below the plate, stacked vias get a
0.6 um met3 pad, and via4 sits 3.8 um from the unit centre.

17. Coupling between the summing nodes
======================================

The first layout ran the met5 top-plate lines over the plates of the other
side, which gave 46 fF between sump and sumn and 174 fF of wiring on each
(capacitors and loop benches, tt). The lines now run in the gaps between the
capacitor rows, for 16 fF of coupling and 123 and 136 fF of wiring.

18. Settling lost to the drawn wiring
=====================================

The first extraction raised the stage fit residual at tt from 0.18 to
0.37 mV (convert bench, tt), because the bottom-plate and output nets carried
175 and 140 fF of wiring. The output and bottom-plate switches now sit beside
the amplifier with free tracks between sensitive nets, so b2p carries 137 fF
and outp 92 fF, and the residual at tt was 0.25 mV with the bias of the first
circuit.

19. Narrow cmfb switches and the contact bars
=============================================

The minimum cmfb switches of item 11 were too short for two met2 bars across
the device. Narrow devices take their bars above the device on raised met1,
with the gate contact moved below.

20. ngspice runs missing from the CPU count
===========================================

The job runner started each ngspice run in the background with Tcl's
``exec ... &`` and never waited for it, so two decks of about 5 CPU s each
counted as 0.001 s under ``time``. The runner now runs its queue in the
foreground through xargs with /usr/bin/time on each run, and the same two
decks count 15.5 s.

21. Offset read before the common mode had settled
==================================================

With four warm-up clocks the stage offsets of a sample were still moving by
up to 0.1 mV (stage B of sample 2 read 2.248 mV, against 2.154 mV after eight
clocks and 2.148 mV after twelve, offset bench, tt). The zero frame now starts
after eight clocks, with the gain frame first.

22. Co-simulated sequencer late by 2 ns
=======================================

The sequencer in Icarus switched 2.1 ns after the transistor netlist, from
d_cosim's default output delay of 1 ns and the kit models' unit delay of 1 ns.
A 1 ps output delay and a 0.3 ns unit delay bring it to 0.38 ns behind
(sequencer alone, tt).

23. Finer time steps with any XSPICE device
===========================================

ngspice lowers trtol from 7 to 1 in a deck that holds an XSPICE device, so the
co-simulated conversions took far finer steps than the transistor decks.
The decks set xtrtol to 7, and a conversion at tt then costs 65 CPU s per us
of transient against 157 s with the transistor sequencer.

24. Settling and dispersion on the drawn core
=============================================

With the bias of item 9 the extracted core missed both rows of its own. The
settling deck of the loop bench gave 0.078 to 0.138 mV against 0.05 mV at the
three corners, and the stage fit residual was 0.505 mV at ff_hot against
0.3 mV (convert bench), mostly at the inputs just after a sub-range change.
The drawn summing nodes carry 123 and 136 fF of wiring where the schematic
estimated 15 fF, which lowers the feedback factor. The first point of each
stage run also read up to 0.2 mV off, because after six settling clocks the
output common mode was still moving. The stage runs now settle for ten
clocks.

More current settles the loop faster, but compresses the residue at the
edges of the swing, so the two rows pull against each other. The trials
below scaled every mirror through the input diode of the bias (8 um in the
first circuit) and set the n-cascode gate and the tail Vds through R2 and R3.
Each gives the settling error at ss_cold (loop bench) and the worst stage fit
residual at ff_hot (the stage runs of the convert bench alone, ten settling
clocks), both on the extracted core. The first two rows ran the whole convert
bench with six settling clocks.

==========  ======  ======  ==================  ====================
Input       R2      R3      Settling, ss_cold   Residual, ff_hot
diode (um)  (um)    (um)    (mV)                (mV)
==========  ======  ======  ==================  ====================
8.0         36      19      0.138               0.505
6.0         28      16      0.033               0.703
6.4         29      15      0.057               0.317
6.4         26      15      0.059               0.263
6.4         32      15      0.055               0.456
6.4         29      17      0.045               0.522
6.8         31      17      0.065               0.345
6.0         24      14.5    0.043               0.339
6.4         23      15      0.062               0.264
6.2         24      16      0.044               0.374
6.4         24      16      0.054               0.308
6.0         21      14.5    0.046               0.339
6.0         22.5    15      0.042               0.366
5.8         21      14      0.039               0.358
6.2         22      15      0.052               0.311
Limit                       0.05                0.3
==========  ======  ======  ==================  ====================

No trial met both. The bias keeps 6.4, 26 and 15 um, which meets the
dispersion budget that feeds the INL row and misses the settling budget at
ss_cold by 0.009 mV. These trials took vcm from a 0.9 V bench source through
50 ohm. With vcm from the converter's own ladder, as the settling deck now
has it, ss_cold reads 0.069 mV (tt 0.037, ff_hot 0.019). The settling row stands in signoff/pending with that
figure. Meeting both needs less load on the summing and output nets or more
gm at the same current, which means a tighter layout of the core.

25. Common-mode step back on the drawn core
===========================================

On the extracted mdac_core the startup row missed at every corner in the CI
run of commit 97819c4 (22.7, 31.1 and 22.1 mV at tt, ss_cold and ff_hot,
against 20 mV). The output common mode sat 22 to 31 mV below 0.9 V at the
end of each stage's amplify phase and within 14 mV of it at the end of
sampling. The same bench with the bias of item 9 on the drawn core gave
21.7 mV at tt and 22.3 mV at ff_hot, so the step came with the drawn core.

Cause: vcmfb floats between refreshes, so any charge that an edge couples
onto it stays as a common-mode error of about q / 0.2 pF (the two sense
capacitors). The extraction had 5.4 fF from ph_sh_b, 1.7 fF from ph_sh,
1.4 fF from amp_b and 6.9 fF from b2n on vcmfb, and 9.3 fF from inp on the
refresh node sgn. The clock links of the cmfb switches ran beside the vcmfb
links for the height of a channel, a sense-capacitor link ran one pitch from
an amp_b link, and the vcmfb tracks lay among the switching tracks.
Grounding the switching couplings of vcmfb alone in the extracted netlist
took the tt figure from 22.7 to 5.9 mV, and those of vcmfb and the refresh
nodes together to 1.2 mV (startup bench at tt, outside CI). At ff_hot the
amp_b coupling alone set about 14 mV of the 21.5 mV of an intermediate
layout.

Fix, in layout/mdac_core.tcl: the tracks of vcmfb and the refresh nodes lie
beyond every clock, decision, bottom-plate and input track in both channels,
so no switching link runs beside them or crosses them. The cmfb switches have
a supply shield column between their drain and gate links, and the links of
the sense and refresh capacitors keep three pitches from any switching link.
The largest switching coupling left on vcmfb is 0.9 fF (ph_sh_b, against
0.6 fF from ph_sh). The startup bench (`signoff sim`, commit 4afcdbe) gave
1.3, 13.8 and 9.6 mV at tt, ss_cold and ff_hot. What is left at ss_cold and
ff_hot is a static offset of the same sign in both phases, which follows the
bias replica that sets vbcm (about 8 mV at ff_hot with every switching
coupling of the cmfb removed). DRC and LVS still pass, the drawn cell is
252.0 x 154.4 um, and the loop bench at tt moved by under 0.3 deg.

26. Co-simulated sequencer lost in a folder with capitals
=========================================================

The CI run of commit 176bc54 on a clean clone in /tmp/ci6.PEdQ gave no
conversion at any corner (convert bench, "convert0 gave 0 conversions"). The
d_cosim instance had no inputs or outputs, and the log read
"/tmp/ci6.pedq/clean/build/cosim/sequencer.vvp: Unable to open input file".
ngspice lowercases the whole model line, the quoted sim_args included, so the
absolute path of the compiled sequencer broke as soon as the clone's folder
held a capital letter. The clean-clone run of 97819c4 had sat in /tmp/ci,
which has none.

Fix: the convert bench copies sequencer.vvp beside its conversion folders and
names it ../sequencer.vvp, relative to the folder where the job runner starts
ngspice, and measure/decks.tcl refuses a d_cosim path with capitals. A short
deck with the co-simulated sequencer in /tmp/CaseTest/Work found its first
tracking edge at 714 ns and its first raw_done at 1.357 us.

27. Calibration search that stalled or never started
====================================================

The first calibration unit was 11710 cells against the plan's 8000, because
every stored pair and datapath bit had a reset flop and a hold multiplexer.
Plain enable flops for data that is written before it is read, Booth
multipliers and one shared parameter adder brought it to 6471 cells (Yosys,
`make cal_cells`).

With a metric in 1/16 LSB and six fractional bits, a step of 2^-14 on a
moved most recovered values by nothing, and the search on an uneven stage
set ended after 1314 evaluations at 30.6 LSB with an INL of 4.0 LSB (logic
bench). The metric is now in 1/256 LSB with eight fractional bits. A start
bound of 25 LSB also let the search never start in the model ring at tt,
because an exact fit measures 3.75 to 10 LSB with this metric. The bound now
starts at 6 LSB and grows by 1/2 LSB after four failed searches. With the
line through both end points the overall gain drifted (INL 1.65 LSB on the
uneven set); the line through the point of least monitor code with the
monitor's slope gives 1.20 LSB and needs no division. The plan's wording
names the two-point line, so this is a change from the plan.

An offline copy of the search (not part of the project) showed that with 40
points a lower metric does not always mean a lower INL: started from the
true vector, the search lowered the metric and raised the INL from 0.5 to
1.2 LSB. This is open.

28. Model ring calibrations that do not end
===========================================

With an intermediate calibration unit (2c2dac1) one mismatch set calibrated
to an INL of about 22 LSB at tt and ff_hot, with the codes 0 and 1023
holding 355 and 325 of 16380 conversions. The cause was not found before the
unit changed again. With the merged unit the model bench (`signoff sim` at
tt, ss_cold and ff_hot) reports every mismatch set still calibrating when
the ring's limit of 400000 clocks ends it (cal_busy high, model.cal_unfinished
1), so code[9:0] still uses the ideal vector and the INL after calibration
equals the INL before it: 0.936, 1.044 and 1.178 LSB. A calibration of up to
4096 evaluations over 40 pairs needs several times that many clocks. The limit
was cut from 4 million clocks, which held each set for about 15 minutes. The
inl row stands in signoff/pending until the ring runs the search to its end
within the bench's time.

29. Model bench costs
=====================

Reusing the convert bench's stage deck for the 64-point residue cost 650 CPU
seconds per 32 points, because it carries the clock generator and four
switching comparators. The model bench drives the stage phases from kit
inverters and loads stage A with stage B's core and comparator inputs
estimated at 20 fF a side; a whole stage B moved the residues by at most
0.2 mV and cost 1.5 times as much. The opened OTA needed gmin stepping at
every DC point, so a 100 MOhm and 1 GOhm inverting loop now sets its
operating point for the transfer sweep. Comparator thresholds from a ramp
strobed at 50 MHz moved 10 to 20 mV with strobe rate and input load, and
failed the residue row at 597 mV, so they are found by bisection at DC
levels, as the comparator bench does. Every mismatch set first wrote the
same OTA table, which gave the nominal stage a mismatch offset and added
1.5 mV to the residue error; tables are now named by set. A linear search of
the gain curve made each ring run take 123 s; an even grid with a direct
index takes 36 s before calibration runs. The bench still costs 20 to 21
CPU minutes a corner (`signoff sim`, tt, ss_cold, ff_hot), against the plan's
5.

30. Schematic redraw slips
==========================

Redrawing the leaves as wired circuits gave two wrong netlists on the way:
the comparator's cross-coupled wire landed on the wrong column and shorted
xn to itself, and a transmission-gate pfet was rotated where it needed a
flip, which swapped its drain and source. Wire labels are needed to keep the
internal names (a wire's lab attribute does not name its net in xschem).
The line-by-line netlist comparison after `make netlist` caught each, and
every leaf's netlist is now the same as before. The redraw also broke the
hunks of tests/faults/tg_regular_threshold.patch, which was rewritten against
the new file and gives the same faulty netlist.

31. Flow hold margin
====================

A hold margin of 0.1 ns put 1258 hold buffers on the shift chain of the pair
store, and 0.03 ns put 23. The routed run on the unit of 7c89e11 still
missed hold at the fast corner by 0.018 ns with the 5 % derate, because the
flow's own repair did not see the derate. The constraints now carry it, and
`make flow` on the merged unit gave 0.026 ns of hold slack at the fast
corner, 39.357 ns of setup slack at the slow one and 0 violations, in 62.7
CPU minutes. Detailed routing started from about 4950 violations at 30 to
35 % utilisation and took most of that time; the cause is not known.

32. Calibration that stopped at its bound and lost end codes
============================================================

With conversions stopped while the vector adapts, so that the search runs
in every clock, the unit-step search still needed 1352 and 2150
evaluations (about 340000 and 540000 clocks) on the nominal and seed102
stage sets at tt. A step now doubles while it keeps lowering the metric and
falls back to one unit when it fails, and the nominal set then ended after
432 evaluations. Its INL after calibration was no better than before it
(0.84 against 0.82 LSB), because the search stopped as soon as the metric
crossed the 6 LSB bound, which lies above the metric that the search can
reach with 40 noisy pairs (5.2 to 5.7 LSB). Started at 4 LSB, the search
runs most of its 4096 evaluations and gave 0.57 and 0.64 LSB on the same
two sets. A good fit now ends above the starting bound, so cal_fail takes a
bound of its own, 8 LSB. These were ring runs outside the bench on the
stage parameters of the model bench at tt.

After calibration the converter no longer reached code 0 (code 1 held 346
of 16380 conversions), and the code density read a DNL of 21 LSB at code 1.
The recovered range of the raw code is +-511.25 LSB, so an offset that
calibration takes out costs an end code once it passes 0.25 LSB. The model
bench now takes the lowest and highest codes reached as the end codes and
prints the lost ones (model.end_codes_lost).

The stage models in the ring were evaluated in every clock while start was
low and took half the run time of a calibration. They now rest while start
is low, which changes the noise drawn for the records that follow.

33. An error scan that never matched
====================================

The scan of ngspice logs in measure/jobs.tcl used ``\b`` for a word
boundary, which in a Tcl regular expression is a backspace, so it never
caught an error line. With ``\y`` it does. Every co-simulated conversion run
of the convert bench logs time-reversal notices of the Icarus shim (51 a run
at tt, 39 at ss_cold, on either matrix solver), printed when ngspice rejects
a time point that the logic has already passed, because the logic cannot
step back. These notices are now counted and printed as
convert.cosim_time_reversals, and any other error line fails the run. The
co-simulated sequencer gave the same raw codes as the transistor sequencer
for all eight levels at tt on the circuit of 97819c4 (README section 2.2).

34. Flow cost and congestion
============================

Detailed routing reroutes every net in its first three passes whatever it
starts from, so its cost follows the wiring, not the violation count.
Abutting cells made each of the two pin access runs spend about five CPU
minutes on rows of neighbours, and the global router put most of the wire
on met1, where every pin is reached. One free site beside every cell and a
met1 capacity adjustment of 0.6 (flow/fastroute.tcl) address both. At 50 %
utilisation this routed the earlier calibration unit with 0 violations in
49.4 CPU minutes (hold 0.021 ns), but on the unit with the doubling search
the global router stopped on congestion (GRT-0232, `signoff sim` of the flow
bench on 610fb1b). At 35 % the present unit routed with 0 violations, 39.429
ns of setup slack and 0.006 ns of hold slack in 51.3 CPU minutes
(benches/flow.tcl on 610fb1b). A hold margin of 0.05 ns then put 644 hold
buffers in, and the run routed with 0 violations, 39.421 ns of setup slack
and 0.022 ns of hold slack in 19.2 CPU minutes (`signoff sim` of the flow
bench on the tree of 331fc5d), so the flow is now a bench of CI.

35. INL read from too short a ramp, and an ideal bias source
============================================================

The model bench's block decks, and the decks of the convert, offset and
startup benches, fed the 10 uA bias from a current source with no source
impedance. They now have 10 MOhm across it and 1 kOhm in series, as the loop
bench has. At ff_hot the worst INL after calibration then read 1.103 LSB
against 1 LSB (set seed102, `signoff sim` of the model bench on the tree of
0eda45a). Repeating that set's ring run with the same calibration and a
ramp of 32 and 64 conversions a code gave 0.904 and 0.898 LSB, and set
seed101 read 0.889, 1.015 and 0.877 LSB at 16, 32 and 64. With 16
conversions a code each transition carries about 0.08 LSB of noise, so the
worst of 1000 transitions is read up to 0.2 LSB high or low. The ramp now
has 64 conversions a code, and the bench gave 0.827, 0.870 and 0.898 LSB at
tt, ss_cold and ff_hot, at 2.5 CPU minutes more a corner.

The calibration itself sets most of what remains. Three trials on the four
stage sets at ff_hot, run outside the bench, bound it.

- A search of up to 16384 evaluations ended by its bound after 4858 to
  9125 evaluations with the same INL (1.103 and 0.701 LSB on two sets).
- With the noise of both stages set to zero the best metric was still
  5.07 LSB, and the INL 0.44 and 1.03 LSB on two sets. The floor is the
  quantisation of 40 single conversions, each up to 0.5 LSB off its
  monitor code.
- A metric measured from the mean of all points instead of the point of
  least monitor code (two passes over the pairs for each evaluation) gave
  1.114, 0.817, 0.545 and 0.846 LSB on the four sets, against 0.806,
  0.877, 0.898 and 0.648 LSB, and was not kept.

The INL after calibration therefore moves by about 0.25 LSB with the draw
of noise and quantisation in the 40 training conversions, and its margin
to 1 LSB is about 0.1 LSB at every corner.

36. Settling at ss_cold and the wiring of the summing nodes
===========================================================

The settling row missed at ss_cold (0.0744 mV, note 24) because the drawn
summing nodes carried 123.4 and 136.0 fF. The floor plan now puts the sump
and sumn tracks beside the nmos row, takes the input pair's gate bars out
on their left onto the summing-node join columns, narrows the top-plate
drops (met4 0.6 um, met5 1.6 um) and moves the six reference switches into
rows of their own over channel T. The summing nodes then carry 101.6 and
111.6 fF, the outputs 66.5 and 70.9 fF (78.7 and 83.4 before), and the cell
shrank from 252.0 x 154.4 um to 224.1 x 134.4 um. The loop bench gave
0.0401, 0.0119 and 0.0184 mV at ss_cold, tt and ff_hot, and the convert
bench a stage fit residual of 0.142, 0.136 and 0.235 mV (commit 46aafd4 on
its own branch, `signoff sim` of both benches at each corner).

Three slips were met on the way. The list of joined nets took every spacer
of channel T as a net, which left five empty join columns (about 4 um of
width); spacers now have a branch of their own. A b2n link from an upper row
and one from below ended 0.32 um apart on one track (via2.2 in both DRC
decks), because the overlap check skipped links of one net; links from the
upper rows now keep a pitch from every link they are not aligned with. The
sense-capacitor link of outp found no free column once the joins ran under
the cmfb capacitors; the joins now sit under the capacitor array, where no
capacitor link comes down.

The cmfb switches moved ahead of the sampling switches, and their links to
vcmfb, sgp and sgn now cross the bottom-plate and input tracks. The
switching coupling on vcmfb rose from 3.15 to 4.39 fF, on sgp and sgn from
about 1.6 to 3.2 fF, in pairs that move differentially and are balanced to
0.04 fF. The startup bench gave 11.2, 3.2 and 10.7 mV at ss_cold, tt and
ff_hot (at most 20 mV), so this was left.

The area is still over the plan's budget of about 150 x 120 um. Every net
has its own track across two full-width channels (about 50 um of height),
the capacitor array above them is 58 um tall, and every switch has three link
columns a device and a guard ring of its own. Reaching the budget needs
another wiring scheme, with each switch's devices joined locally, one ring
for the switches of a kind and one shared channel.

37. Clock generator outside its window at the crossings
=======================================================

The non-overlap between a stage's sample and amplify phases was 1.43 ns at
ff, 1.89 V, -40 C and 3.09 ns at ss, 1.71 V, 125 C, and the early lead
1.18 ns at the latter (clkgen bench at the crossings, commit 331fc5d). The
delays were chains of kit cells, which spread 2.16 to 1 between those
corners against a window of 2 to 1. At ss, 125 C a clkinv_4 into 0.3 pF also
fell 0.18 ns slower than it rose, and that skew between a switch and its
complement alone spread the lead over more than its 0.5 ns window.

Each delay line is now two RC sections of res_high_po (W 0.35, L 19 um,
about 20 kOhm) into an nfet gate, read by an inv_2, so each clock edge passes
one rising and one falling section. A MIM capacitor in the same line moved
with the resistor in the cap corner and spread 2.4 to 1, pfet gates 1.91 to
1, nfet and pfet gates 1.75 to 1 and nfet gates alone 1.64 to 1. An inv_1
buffers the gap resistor, because loading clk_lead_b directly made it switch
up to 0.19 ns late at ss_cold and put the two stages' leads 0.13 ns apart.
The stage switches have clkinv_8 drivers, with the gates ahead of them
upsized as well, because clkinv_8 behind the old gates dropped stage B's
lead at ff_cold to 0.39 ns. smpe follows a delay cell, so the lead is mostly
the RC. An amplify phase made as a NOR of phase1_b rose too slowly at cold
and was not kept.

The clkgen bench then gave 1.59 to 2.89 ns of non-overlap and 0.53 to 0.96 ns
of lead over the three corners and five crossings (commit 0099fc9). The
clock generator has 47 cells and 458 transistors with four resistors and
four nfet capacitors, against 50 cells and 318 transistors, and a 1 us run of
it alone took 58.3 against 36.9 CPU s at tt on a machine with a load of 4.
The convert bench at ss_cold took 26.9 against 22.3 CPU minutes on a shared
machine, with the same rows met (0 LSB, stage fit residual 0.136 mV).

38. INL at the slow and hot crossing
====================================

At ss, 1.71 V, 125 C with res and cap high the model bench read an INL
after calibration of 1.049 to 1.471 LSB over the four stage sets, against
2.115 to 2.259 LSB before calibration, and the model's stage residue was
2.446 mV off the transistors (`signoff sim benches/crossings.toml model
--corner ss_hot` on commit c1a65d1). The convert bench there fitted the
outer sub-ranges of stage A within 1.437 and 1.392 mV (commit e1294e6). The
telescopic OTA runs out of swing on slow transistors at low supply and
125 C, so the residue bends near both ends of each outer sub-range, and a
straight line a sub-range cannot follow it. The trials of note 24 show that
the bias that would give that swing costs the dispersion at ff_hot. The case
is not mended and is listed with its figures.

39. Third floor plan of mdac_core
=================================

A third floor plan stacks the two refresh capacitors above the sense
capacitors with a corridor beside them to channel T, puts the six reference
switches in three tiers of two that share one supply column a rail, moves
the joins of the inputs, bottom plates, vcm, sp and sn over the sampling
switches, and lets vcm, vrefp and vrefn run on the ends of the quiet tracks
past the point where those nets stop. The cell went from 224.1 x 134.4 um
to 198.3 x 128.8 um (25534 um2). The summing nodes kept 101.1 and 111.3 fF,
the outputs fell to 62.5 and 66.1 fF, and the switching coupling on vcmfb
fell from 4.39 to 2.90 fF. The loop bench gave 0.0342, 0.0081 and 0.0095 mV
of settling at ss_cold, tt and ff_hot (commit bb06e6b on its own branch).

Five slips were met on the way. The vcmfb corridor column was taken by the
vdda shield of a lower cmfb switch, so corridor columns are now searched
against every link. Stacking alone made the cell wider, because the
reference switches can only start past the quiet tracks, which ended at the
last cmfb switch; the cmfb switches on vcmfb, sgp and sgn now come first. A
stack of all four cmfb capacitors raised outp and outn to 68.4 and 73.5 fF,
so only the refresh capacitors are stacked. The joins over the sampling
switches found no free column while every join kept a free column from
every other, so the gap now applies between bottom-plate joins only and
these joins are placed before the upper rows. The outn join ran beside the
sgn join (2.37 fF), so one free column follows outn and the quiet joins run
in reverse order with vbcm nearest the outputs (0.17 fF).

The third floor plan was not kept. In .ci/run on a clean clone of its merge
(commit d754395), stopped once the model bench's first ring runs had
printed, set seed101 read an INL after calibration of 1.007 LSB at ff_hot
(0.961 LSB before calibration), against 0.726 LSB on the second floor plan.
The INL after calibration moves by about 0.25 LSB with the draw of the
training conversions (note 35), so any change of the stage parameters can
cross the 1 LSB row, and the second floor plan, which meets it, stays in
place.

The area is still over the plan's budget of about 150 x 120 um. The links of
each reference switch are full met3 columns down to channel T, the fifteen
switches of the lower row each have their own ring and link columns beside
the 58 um amplifier, and the capacitor array with its dummy ring is 58.4 um
tall over two channels of 24.8 and 22.4 um. Three floor plans on one wiring
scheme came to 38912, 30111 and 25534 um2. The budget needs the scheme of
note 36, with each switch's devices joined locally, one ring for the
switches of a kind and one shared channel, which is a rewrite of the
drawing code.

40. End codes lost after calibration
====================================

The code density now takes the end codes 0 and 1023 whatever the record
reaches. A lost code beyond the lowest or highest code reached reads DNL -1,
and the INL carries it. The INL over the codes reached is printed beside it as
model.inl_reached_lsb, and the offset and gain error of the calibrated
transfer against the monitor's (code 512 at 0 V, 1.2 V full scale) as
model.offset_lsb and model.gain_error_pct.

The table below lists the six rings of the model bench at tt (commit 7430085,
run folder full_7430085, and the same figures again at commit 8d21396, run
folder full_8d21396). The offset and gain error come from a line fitted to
every transition reached.

.. list-table::
   :header-rows: 1

   * - Ring
     - Pattern
     - INL (LSB)
     - INL over codes reached (LSB)
     - Codes lost, low and high
     - Offset (LSB)
     - Gain error (%)
     - Raw code saturates below and above (V)
   * - nominal
     - even
     - 1.355
     - 0.548
     - 2, 0
     - +1.39
     - -0.003
     - -0.5983, +0.5980
   * - seed101
     - even
     - 0.712
     - 0.712
     - 1, 0
     - -4.13
     - +0.010
     - -0.5933, +0.6029
   * - seed102
     - shuffled
     - 0.914
     - 0.914
     - 1, 0
     - +2.61
     - +0.049
     - -0.6008, +0.5956
   * - seed103
     - shuffled
     - 1.409
     - 0.680
     - 2, 0
     - +2.73
     - +0.021
     - -0.6002, +0.5962
   * - floor_even (stages free of error)
     - even
     - 1.795
     - 0.997
     - 2, 1
     - +0.88
     - -0.003
     - -0.5976, +0.5973
   * - floor_shuffled (stages free of error)
     - shuffled
     - 1.129
     - 0.481
     - 2, 1
     - +0.19
     - +0.014
     - -0.5974, +0.5971

Before calibration no ring lost a code. Every code lost lies beyond the inputs
at which the raw code saturates (2aaaa low, 55555 high), where the first stage
runs out of range. That range is set by vref at the core, 0.5985 V at tt and
0.5984 to 0.5987 V at the four locked corners (model bench of 0ec79cc in
/work/runs/model_base), and shifted by the stage offsets. The calibration fits
the gain to the monitor's 1.2 V full scale (gain error within 0.05 % after
it), so the saturated raw codes recover to codes 1 to 2 and 1021 to 1022. The
inputs between the two saturated raw codes span 1019.4 to 1021.0 codes of the
monitor's transfer at tt (model.input_range_codes, 1020.8 on the worst set of
8d21396), against the 1024 x 0.5985 / 0.6 = 1021.4 that the reference allows,
and on stages free of error the converter loses 2 codes low and 1 high.

At ff_hot (commit 8d21396, run folder full_8d21396_ff_hot) every set loses
2 codes at the low end and none at the high end, with offsets of -2.95 to
+4.02 LSB and gain errors within 0.03 %, and the floor rings lose 3 codes
each (2 low and 1 high, 1 low and 2 high).

At ss_hot (commit 8d21396, run folder full_8d21396_ss_hot) no mismatch set
loses a code. There the inputs between the saturated raw codes span 1025.6 to
1025.7 codes, wider than the monitor's 1024, while the floor rings, whose
stages keep a flat curve, span 1019.8 and 1019.9 codes and lose 1 code at
each end. The end codes are lost exactly where the converter's range falls
short of the monitor's.

The calibration leaves the overall offset anywhere from -4.13 to +2.73 LSB of
the monitor's transfer (tt), and the offset decides which end loses the
codes. With the offset held at zero about 1.3 codes would still be lost at
each end, because the analog range is 2.6 codes short of the monitor's. Every
code is produced only if both change: the calibration's metric must hold the
overall offset to the monitor, and the converter's input range must exceed
+-0.6 V by the offset spread (a larger vref at the core or a recovery scaled
to a range beyond full scale).

41. Sine record not coherent at a 1 ps precision
================================================

ring_tb ran at a 1 ps precision, which rounds the 71.4286 ns half period to
71.429 ns, so the sine record held 2039.012 cycles. A plain FFT of the record
of set nominal at tt (model bench of 0ec79cc, /work/runs/model_base) reads an
SFDR of 37.99 dB against 75.87 dB from the fit residual, with the largest bin
next to the fundamental.

ring_tb now runs at 1 fs and takes the sine frequency from the clock period as
simulated (142.857142 ns), so the record holds 2039 cycles. The bench fails if
the plain FFT and the fit differ by more than 3 dB, and spectrum.dat is the
plain FFT of the worst-SNDR set's record. At tt (commit 7430085) the two agree
within 0.03 dB on all six rings, for example 72.02 and 72.02 dB on seed102 and
74.43 and 74.40 dB on seed103. A ring took 90 to 105 CPU s, against 83 to
109 s at 1 ps.

The record also carries the input of each conversion, taken at the last edge
of its tracking phase, for the transfer of note 40.

42. SFDR after calibration
==========================

Set seed103 at ff_hot read the worst SFDR of the CI run (66.99 dB). Its
stage files of 0ec79cc were rerun in the ring of commit 7430085 with noise
seed 4, as in CI, once as they are and with the gain curve flattened to its
value at 0 V (both stages), the tracking delay flattened to its value at 0 V
(2.111 ns), or both (run folder sfdr/ff_hot). The largest spur is the second
harmonic (bin 18 of the plain FFT) in every case.

.. list-table::
   :header-rows: 1

   * - Case
     - SFDR after calibration (dB)
     - SFDR before calibration (dB)
     - SNDR after calibration (dB)
   * - as drawn
     - 66.15
     - 64.44
     - 57.86
   * - curve flat
     - 67.41
     - 64.78
     - 57.88
   * - tracking delay flat
     - 66.20
     - 64.34
     - 57.86
   * - both flat
     - 67.52
     - 64.76
     - 57.89

The same sine records were then recovered off line with each stage's own
gain, reference and offset, the recovery that a perfect calibration would
reach. Unquantised, that recovery reads an SFDR of 85.51 dB (87.41 dB with both
flat), so the stage curve, tracking delay and settling of the model leave
their spurs near -85 dBc. Quantised to 10 bits the same recovery reads
71.83 dB (72.99 dB with both flat), with the third harmonic largest, against
80.90 dB for an ideal 10-bit quantiser of the same sine. On stages free of
error at tt the calibration alone brings the SFDR from 77.52 to 69.10 dB
(floor_even) and from 78.98 to 72.30 dB (floor_shuffled).

The whole model bench at ff_hot (commit 8d21396, run folder
full_8d21396_ff_hot) reads the same 66.15 dB on seed103, with SFDR after
calibration of 72.37, 74.25 and 72.74 dB on the other three sets and 72.79
and 68.56 dB on the two floor rings (second harmonic on floor_shuffled). The
plain FFT agrees with the fit on every ring.

At ss_hot (commit 8d21396, run folder full_8d21396_ss_hot) the worst SFDR is
64.99 dB on seed101 (62.93 dB before calibration), with the third harmonic
largest on all four sets, where the OTA runs out of swing. Those sets were not
put through the trials above.

The spur at ff_hot is therefore the calibration's. Its vector leaves a
second-order error about 20 dB above what the model's own errors and a
perfect recovery would give, and a perfect linear recovery quantised to
10 bits stays near the 72 dB aim. No fidelity fix in the model or the records
moves it by more than 1.4 dB. The SFDR figure is taken from the sine fit
residual, and the plain FFT now agrees with it (note 41).

43. Calibration floor on stages free of error
=============================================

Two rings per corner run stages with a gain of 2, a DAC gain of 1, a flat
curve, no offset, thresholds at +-150 mV and the corner's vref, settling and
noise, one on each training pattern. model.floor_inl_lsb is the worst INL
after calibration with the end codes 0 and 1023. At tt (commit 7430085) it
reads 1.795 LSB (floor_even) and 1.129 LSB (floor_shuffled), and over the
codes reached 0.997 and 0.481 LSB, against 0.127 and 0.184 LSB before
calibration. At ff_hot (commit 8d21396) it reads 1.291 and 1.045 LSB, and
0.626 and 0.591 LSB over the codes reached, against 0.155 and 0.189 LSB
before. The aim of 0.25 LSB at every corner is missed, and calibration makes
a converter without stage errors worse. The two rings cost 104.8 and
101.6 CPU s at tt (7430085).

44. Training patterns and the calibration's gain
================================================

The bench passes +pattern=even to sets nominal and seed101 and
+pattern=shuffled to seed102 and seed103. The ring of commit 7430085 does not
read the plusarg yet, so all four sets trained on the even levels in the runs
below. The table gives the figures before and after calibration at tt
(run folder full_7430085).

.. list-table::
   :header-rows: 1

   * - Set
     - Pattern passed
     - INL before (LSB)
     - INL after (LSB)
     - INL gain (LSB)
     - SNDR before (dB)
     - SNDR after (dB)
     - SNDR gain (dB)
   * - nominal
     - even
     - 0.733
     - 1.355
     - -0.622
     - 59.04
     - 58.82
     - -0.22
   * - seed101
     - even
     - 0.702
     - 0.712
     - -0.011
     - 59.27
     - 58.73
     - -0.53
   * - seed102
     - shuffled
     - 0.742
     - 0.914
     - -0.172
     - 59.10
     - 58.56
     - -0.54
   * - seed103
     - shuffled
     - 0.768
     - 1.409
     - -0.641
     - 59.07
     - 58.79
     - -0.29

Part of the loss in INL is the lost end codes of note 40. Over the codes
reached the INL after calibration is 0.548, 0.712, 0.914 and 0.680 LSB.

45. Sweep outside CI
====================

``make model_sweep`` runs the model bench with SPIPWL_MODEL_SEEDS set, so the
mismatch sets run from seed 101 upwards, and every set, the nominal one
included, trains once on each pattern with its own noise seed. The floor
rings are left out. Each corner writes sweep.txt in its run folder with the
worst, lowest and highest value and the spread of each figure, and one row
per ring, and the target gathers the corners into SWEEP_OUT/sweep.txt.

It was tested with two mismatch sets at tt (commit 7d90139, run folder
sweep_small_2). The bench ran 6 rings in 13.65 CPU minutes, 477 s on two
jobs. The table gathers the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Lowest
     - Highest
   * - INL after calibration (LSB)
     - 1.641
     - 0.569
     - 1.641
   * - INL before calibration (LSB)
     - 0.733
     - 0.677
     - 0.733
   * - SNDR after calibration (dB)
     - 58.21
     - 58.21
     - 59.07
   * - SFDR after calibration (dB)
     - 68.53
     - 68.53
     - 75.45
   * - End codes lost
     - 2
     - 1
     - 2

signoff reports the rows that the sweep misses and exits non-zero, so the
first version of the target stopped before gathering the table. The target
now ignores that verdict, removes old tables first and fails if a corner
wrote none. Rerun the same way at commit 8563e36 (run folder
sweep_small_8563e36), it ran through and gathered the same figures.

The ring of 7d90139 does not read +pattern yet, so the two rings of a set
differ only in their noise seed. Even so the INL after calibration moved from
1.355 to 0.870 LSB on the nominal set and from 1.048 to 1.641 LSB on
seed101, a spread from the noise draw alone of up to 0.6 LSB.

At eight sets the bench runs 18 rings a corner. From the ring times above
(95 to 126 CPU s) that is about 35 CPU minutes a corner and 140 for the four,
or about 20 minutes on eight cores. The whole sweep was not run.

46. Calibration with a noisy monitor
====================================

``make model_monitor`` runs the nominal mode of the model bench at tt with
SPIPWL_MONITOR_ERROR set (8 LSB by default), which adds a ring on the nominal
stages with +monitor_error passed to ring_tb. It prints model.monitor_inl_lsb,
model.monitor_cal_fail and model.monitor_vector_changed. Every ring starts
from reset, where the vector in use is the ideal one, so the vector counts as
changed when any code of the ramp record differs from the ideal recovery of
its raw code. The ring is not in CI, because one ring costs about 1.7 CPU
minutes at every corner.

The target was run at commit 8d21396 (run folder monitor_8d21396). The ring
of that commit does not read +monitor_error yet, so the case trained on clean
monitor codes with its own noise seed and read an INL of 1.137 LSB, cal_fail 0
and a changed vector. The case shows that the plumbing works and says nothing
yet about a failed calibration.

At ss_hot (commit 8d21396) the calibration does remove error. The INL goes
from 2.094 to 2.273 LSB before it to 1.047 to 1.471 LSB after it, a gain of
0.622 to 1.139 LSB, and no end code is lost. Sets seed101 and seed102 end
with cal_fail set, and their records show a vector changed from the reset
one, so a failed calibration still loads its vector there.

47. Stage gain set by the loads
===============================

The stage gain at tt was 1.9943 to 1.9945 (convert bench, in the review of
the signed-off converter), so the converter needed no calibration. A lower open-loop gain alone is not enough, because the stage
dispersion is set by how much the output conductance rises at the edges of
the swing, not by its value at zero. A linear conductance across the output
lowers the gain and leaves the dispersion as it was, while a gain taken from
a cascode stack in saturation bends with the output. A DC sweep of the
opened OTA on its bias block at the five corners below (a quick deck in
/work/runs/ota/explore, outside the project benches) showed three causes of
the bend. The n cascode left the triode region only just at 0.6 V out, the p
cascode had a saturation voltage near its own drain-source voltage at 1.2 V
out on ss_hot, and the p-cascode gate sat almost at ground there, so the loads
took headroom that the cascodes needed.

The circuit now does the following:

* The p-cascode bias diode is 7/2 instead of 1/2, which raises vbpc and holds
  the loads at the edge of saturation. Their drain-source voltage barely
  moves with the output, so their low resistance sets the gain and stays
  linear, and the p cascode gets the headroom the loads gave up.
* Both cascodes are 60/0.5 (20/0.5 before), for a lower saturation voltage at
  the ends of the swing. The replicas in the bias follow at the OTA density
  (10.5/0.5).
* The n-cascode gate and the tail are lower (R2 22 um and R3 11 um, 26 and 15
  before), which moves the pair drain down and gives the n cascode room at
  0.6 V out.
* The input pair is 100/0.7 (100/1 before), with its replica in the bias at
  the same length. Its gate load on the summing nodes is 401 fF at ss_hot
  against 576 fF before (model bench, t3_model_ss_hot against
  /work/runs/model_base), so the feedback factor rose from 0.323 to 0.359 and
  the settling lost to the other changes came back.

The table below gives the figures of the circuit of commit ab2d2f0 (commit
f6688aa has the same circuit). The convert rows come from the convert bench
(run folders t3_convert_CORNER, the crossing in t3_convert_ffls), the loop rows
from the loop bench on commit f6688aa (t5/loop_CORNER, the crossing in
t5/loop_ffls). The crossing is ff, 1.71 V, 125 C of benches/crossings.toml.

===============================  ======  =======  ======  ======  ==========
Figure                           tt      ss_cold  ff_hot  ss_hot  ff, 1.71 V
===============================  ======  =======  ======  ======  ==========
gain_error_pct (convert)         0.579   0.566    0.663   0.688   0.755
sub_bin_width_lsb (convert)      1.0536  1.0524   1.0617  1.0641  1.0706
fit_residual_mv (convert)        0.082   0.089    0.074   0.169   0.143
error_lsb (convert)              1       1        1       1       1
power_mw (convert)               0.5957  0.5804   0.6185  0.5880  0.5547
settling_error_mv (loop)         0.0043  0.0384   0.0349  0.0084  0.0264
pm_diff_deg (loop)               92.5    98.7     90.0    95.8    90.7
pm_cm_deg (loop)                 132.0   127.1    143.8   133.8   147.4
gm_us (loop)                     1381.8  1641.5   1108.9  1167.7  1098.9
load_ff (loop)                   2219    2290     2059    2406    2065
tau_ns (loop)                    4.76    3.10     5.81    5.66    5.87
unity_cm_hz (loop)               2.79e6  2.94e6   2.02e6  2.41e6  1.70e6
===============================  ======  =======  ======  ======  ==========

The gain error is the worst of the three sub-ranges, and the sub-bin width
is (2 / G)^9 for the least stage gain G. The summing nodes carry 96.81 and
106.98 fF of wiring (101.56 and 111.63 fF before), and the drawn core is
30622 um2 against 30111 um2 before (signoff/mdac_core.toml, SIGNOFF PASS on
commit df77e2f). The model bench gave a residue against the transistors of
0.682 mV at ss_hot (commit ab2d2f0, t3_model_ss_hot) and 1.145 mV at ff_hot
(commit f6688aa, t5_model_ff_hot), against 2.446 and 1.545 mV before. The
same runs read an INL of 2.41 LSB before and 1.247 LSB after calibration at
ss_hot, with cal_fail set, and 2.041 LSB before and 0.864 LSB after at ff_hot,
where the SNDR rose from 54.29 to 58.66 dB.

The startup row misses at two corners with this circuit (note 50).

48. Trials of the gain, swing and bias
======================================

Each trial was drawn and passed DRC and LVS in signoff/mdac_core.toml before
its benches ran. The baseline is commit 0ec79cc, with the convert figures of
failure note 38 and of the review at ss_hot.

=========  ========  =======================================  ==============================  ===================
Trial      Commit    Change                                   Settling (loop, mV)             Run folders
                                                              tt, ss_cold, ff_hot, ss_hot
=========  ========  =======================================  ==============================  ===================
baseline   0ec79cc   none                                     0.0119, 0.0401, 0.0184, 0.0745  base_loop_CORNER
1          4d633d5   cascodes 60/0.5, bias diode 6/2,         0.0084, 0.0634, 0.0432, 0.1361  t2/loop_CORNER
                     R2 15 um, R3 13 um
2          df77e2f   trial 1 with the pair 100/0.7, bias      0.0043, 0.0384, 0.0349, 0.0084  t3/loop_CORNER,
                     diode 7/2, R2 22 um, R3 11 um                                            t5/loop_CORNER
3          de0ee18   trial 2 with the load replica sink       not run                         t4_startup_CORNER
                     cascoded from vcmi and the load
                     replica 5.0 um
=========  ========  =======================================  ==============================  ===================

Trial 1 missed the settling row at ss_cold and ss_hot. Runs of the loop
bench's settling deck on its extracted core with bias resistors changed
(explore/settle_r2r3_ss_hot and explore/settle_r2_12_ss_hot) traced this to
the lower n-cascode gate. With R2 and R3 back at 26 and 15 um the error at
ss_hot fell to 0.0529 mV, and with R2 at 12 um it rose to 0.3017 mV. The error at 70 ns decayed with the
loop's own time constant, so the fix was more feedback factor, not more
current. Trial 2 shortened the input pair and met every settling and
dispersion figure of note 47. Trial 3 aimed at the startup row and raised its
error, so it was reverted (commit f6688aa) and its figures are in note 50.

49. n cascode at L 0.25 in the drawn core
=========================================

A first drawing of trial 1, not committed, had the n cascode at 10/0.25 a
finger. The kit's generator
then gave gate contacts whose met1 pads are under the minimum area
(KLayout m1.6 and Magic met1.6, 4 and 12 errors), and LVS found gates left on
no net. The n cascode is drawn at L 0.5 with four fingers of 7.5 um a
device, and the p cascode with six fingers of 5 um, so both keep the
height of their rows.

50. Startup common-mode error with the loads at the edge of saturation
======================================================================

The startup row (at most 20 mV) misses with the circuit of note 47. The
startup bench gave the figures below.

=========  ========  =====================  =====  =======  ======  ======
Circuit    Commit    Run folders            tt     ss_cold  ff_hot  ss_hot
=========  ========  =====================  =====  =======  ======  ======
baseline   e732ba8   CI run of the README   3.3    11.3     10.6    not run
trial 2    ab2d2f0   t3_startup_CORNER,     28.9   15.8     81.4    14.7
           f6688aa   t5_startup_ff_hot
trial 3    de0ee18   t4_startup_CORNER      34.1   28.5     62.3    not run
=========  ========  =====================  =====  =======  ======  ======

The loads now do two jobs. They set the differential gain, and their gates
on vcmfb still carry the common-mode feedback. At the edge of saturation a
load's current depends on its drain voltage about as strongly as on its
gate, so the common-mode loop lost gain (loop_gain_cm_100k_db 7.1 dB at tt
against 24.0 dB before, unity_cm_hz 2.79 MHz against 15.4 MHz, loop bench)
and a small error in the replica that gives vbcm now moves the output common
mode by tens of millivolts. The sink of the load replica has its drain on
vbcm, far above the tail's drain and by a different amount at every corner,
so the two mirror the bias current differently. In the stage runs of the
convert bench at tt (t3_convert_tt, stage0) the output common mode held 13 to
18 mV over vcm from 1.4 us to the end of the run, so most of the error is
static.

Two runs of the startup bench's deck at ff_hot on the extracted core of
trial 2, with one bias device changed (explore/startup_m6w1_ff_hot and
explore/startup_c4big_ff_hot), separate the causes. With the p-cascode bias
diode back at 1/2, so that the loads sit in saturation, the error fell from
81.4 to 26.2 mV. Four times the decoupling on vbpc left it at 81.7 mV, so
kicks on the cascode gate are not the cause. The loads at the edge of
saturation account for most of the error, and the rest of trial 2 for the
remaining 16 mV over the baseline.

Trial 3 cascoded the replica sink with a device at the pair density whose
gate is on vcmi, which puts its drain near the tail's drain voltage, and
trimmed the replica load to 5.0 um. The error rose at every corner. At
ss_cold vbcm is too low for that cascode to stay in saturation, and its gate
on vcmi takes every top-plate kick of the sampling phase.

A common-mode loop that does not pass through the gain-setting devices is
needed, for example feedback on the tail or on a separate part of each load
held in saturation, with the replica sink at the tail's drain voltage. That
is not built, and the startup row stands missed at tt and ff_hot.

51. Offset bench stopped on one sample
======================================

The offset bench at tt on commit c327c2e (run folder final_offset_tt, 30
samples, 11.7 CPU minutes) gave no value on sample 5, so the offset row
counts as not measured and fails. In its step frame stage A put out a residue
of 80.2 mV and stage B decided hi on it, where the bench expects no decision.
B's hi threshold in that sample is therefore more than about 45 mV below its
nominal place. The output common mode of stage A sat 10 mV over vcm in that
frame (note 50). The same deck run with the p-cascode bias diode at 1/2
(explore/off5_m6w1), where stage A's output common mode sat 2 mV under vcm,
gave no hi decision, so the common-mode error of note 50 tips this sample and
is the fix to make. The other 29 samples gave offsets between -3.40 and +4.30 mV with a sigma of
1.79 mV (1.40 mV over 30 samples before, CI run of e732ba8).

52. Common-mode feedback on the tail
====================================

An operating point of the OTA on its bias block, with an ideal servo in
place of the switched-capacitor feedback (quick decks in
/work/runs/ota/t6/dc, schematic OTA, outside the project benches), showed
that the loads of note 47 are not at the edge of saturation but deep in triode.
At tt their gate sat at 0.427 V and their drains at 1.663 V, a source-drain
voltage of 0.14 V against a gate drive near 0.9 V. Such a load is a resistor
whose current hardly follows its gate, so a few millivolts of difference
between the drain of the load replica and that of a load moved the gate
voltage that the loads need by tens of millivolts. The static output
common-mode error of the switched-capacitor feedback is that gate difference
(vcmfb - vbcm in the decks).

Two replicas whose p-cascode replica drain was held at vcm by an ideal servo
were tried in the same decks, one with the sink on that drain and one with
the sink behind an input pair replica at the tail's drain voltage. Both
spread the error over the corners instead of lowering it (-33.6 and
-62.0 mV at ss_cold, 79.5 and 48.4 mV at ff_hot). The feedback was therefore
moved to the tail, which is in saturation and has a
far larger transconductance than the triode loads. The loads sit on vbcm
from the bias, the cmfb drives the tail gate, and the refresh capacitors
charge to the tail bias vbn. The static error in the decks is given below in
millivolts.

======================  ======  =======  ======  ======  ==========
Feedback                tt      ss_cold  ff_hot  ss_hot  ff, 1.71 V
======================  ======  =======  ======  ======  ==========
loads (commit 76d3ff9)  17.3    -8.1     40.9    14.0    36.1
tail, 92/1              3.3     -1.2     10.8    2.8     9.6
tail, 100/1             -2.7    -6.4     3.3     -4.4    2.1
tail, 108/1             -8.1    -11.0    -3.3    -10.8   -4.5
======================  ======  =======  ======  ======  ==========

The drawn core keeps its devices. In the layout script the tail gate joins
vcmfb, the load gates join vbcm, and the refresh switches join vbn, on
re-ordered tracks of the same count. DRC and LVS passed
(/work/runs/ota/t6_mdac_core.log).

The first version shared vbn between the refresh switches and the bias
mirrors. It gave a startup error of 8.9 mV at tt and 20.8 mV at ff_hot
(startup bench, t6/startup_CORNER), but a settling error of 0.1172 mV at tt
(loop bench, t6/loop_tt) against 0.05 mV allowed. The loop bench's settling
deck with more nodes saved (explore/t6/probe_tt) showed vbn dropping by 3 mV
over the hold, as the refresh charge flowed through its 40 kOhm filter. The
mirrors on vbn then moved vbpc and vbcm, and the triode replica that feeds
vcmi lost 7 % of its current, so vcmi and vbnc drifted by 32 and 54 mV. Four
picofarads more on vbcm raised the error to 0.1956 mV (probe_c4_tt). With
vbn taken from the bias diode through its own 40 kOhm resistor and 0.8 pF
(the mirrors keep theirs, now on vbm) the error fell to 0.0128 mV
(probe_sep_tt). That is commit 44dd004, with the figures below (run folders
under /work/runs/ota/t7). The convert runs of this commit were stopped for
the change of note 53 and give no figures.

=====================  =====  =======  ======  ======  ==========
Figure                 tt     ss_cold  ff_hot  ss_hot  ff, 1.71 V
=====================  =====  =======  ======  ======  ==========
startup (mV)           8.13   2.88     22.16   4.35    not run
settling_error_mv      0.0128 0.0425   0.0424  0.0342  0.0345
pm_diff_deg            92.7   98.8     90.2    95.9    91.0
pm_cm_deg              111.7  110.2    133.8   110.9   136.7
unity_cm_hz            2.09e7 2.91e7   1.09e7  1.87e7  9.97e6
=====================  =====  =======  ======  ======  ==========

The offset bench at tt ran through all 30 samples (t7/offset_tt), sample 5
included at -1.67 mV, with a sigma of 1.82 mV. The startup row still missed
at ff_hot, where the tail at a drain voltage of 0.15 V needs a gate 10.8 mV
over vbn.

53. Tail width for the startup row
==================================

With the feedback on the tail, the tail's width trims the static
common-mode error at every corner together, because the cmfb must drive the
tail gate to wherever the tail carries the current of the loads. The decks
of note 52 gave 0.75 mV less error for each micrometre of width (table in
note 52). An n diode of 1/1 to 8/1 under the p-cascode replica, tried in the
same decks as another way to bring its drain towards vcm, raised the error
at ff_hot to between 12.3 and 18.5 mV and was dropped. The tail is now 104/1
in ten fingers of 10.4 um (92/1 in eight before), which spreads the static
error from about -9 mV at ss_cold to +1 mV at ff_hot. The shorter fingers
made the drawn core 30501 um2 (30622 before), and DRC and LVS passed
(/work/runs/ota/t8_mdac_core.log).

The figures of commit 94e6132 are given below. Run folders are under
/work/runs/ota/t8 (bench_CORNER, the crossing ff, 1.71 V, 125 C as
bench_ffls).

=========================  ======  =======  ======  ======  ==========
Figure                     tt      ss_cold  ff_hot  ss_hot  ff, 1.71 V
=========================  ======  =======  ======  ======  ==========
startup (mV)               7.78    11.83    6.29    13.42   not run
settling_error_mv (loop)   0.0149  0.0437   0.0466  0.0351  0.0365
pm_diff_deg (loop)         92.7    98.8     90.2    95.8    91.0
pm_cm_deg (loop)           112.1   110.5    133.5   111.0   136.3
gm_us (loop)               1426.7  1595.2   1213.6  1186.4  1188.6
tau_ns (loop)              4.61    3.22     5.33    5.57    5.44
unity_cm_hz (loop)         2.01e7  2.77e7   1.08e7  1.82e7  9.83e6
loop_gain_cm_100k_db       9.7     13.7     4.2     10.7    3.8
=========================  ======  =======  ======  ======  ==========

The offset bench at tt ran through all 30 samples (t8/offset_tt) with a
sigma of 1.38 mV. The model bench gave a residue against the transistors of
0.436 mV at ss_hot and 0.564 mV at ff_hot (t8/model_CORNER). The same runs
read an INL after calibration of 0.78 LSB at ss_hot, where it passes for the
first time on this OTA, and 1.003 LSB at ff_hot, which misses the row of at
most 1 LSB (0.864 LSB on commit f6688aa). The INL before calibration at
ff_hot rose from 2.041 to 2.508 LSB and the OTA gain that the model reads
fell from 55.9 to 55.0 dB, with cal_fail clear. The settling error at ff_hot
is 0.0466 mV, within the 0.05 mV allowed but with less margin than the
0.0349 mV of note 47.

The servos that hold the output common mode in the opened decks of the model
bench still start from vbcm with a gain of 100. With the cmfb on the tail
they settle with the outputs (vbn - vbcm) / 100 above vcm, about 2.6 mV at
tt and 5.2 mV at ss_cold by the operating points of note 52. The loop bench's
servos now start from vbn.

The convert bench gave the figures below on the same commit.

==========================  ======  =======  ======  ======  ==========
Figure (convert)            tt      ss_cold  ff_hot  ss_hot  ff, 1.71 V
==========================  ======  =======  ======  ======  ==========
gain_error_pct              0.581   0.547    0.693   0.685   0.777
sub_bin_width_lsb           1.0538  1.0506   1.0646  1.0638  1.0727
fit_residual_mv             0.095   0.075    0.078   0.159   0.124
error_lsb                   1       1        1       1       1
power_mw                    0.6166  0.5632   0.6826  0.5977  0.6041
==========================  ======  =======  ======  ======  ==========

The power at tt rose from 0.5957 to 0.6166 mW, within the row of at most
1 mW. The tail now carries whatever current the loads on vbcm pass, which is
about 4 % more than the mirror from vbn gave.

54. Calibration floor of single 10-bit training conversions
===========================================================

The ring runs of notes 54 to 65 were made outside the model bench with the
ring of model/ring_tb.sv. Notes 54 to 60 used copies of the model bench's
stage parameters of commit 0ec79cc at each corner, in three kinds of stage
set: the sets of that commit (nominal, seed101, seed102, seed103), the same
sets with gain and dac_gain scaled by 0.99 (scaled_*), and an ideal stage for
the floor (gain 2, dac_gain 1, flat curve, zero offset, thresholds at
+-150 mV, threshold_final 0, the corner's noise, vref, settling and slew).
Every run used noise seed 1 for the floor and seeds 1 to 24 for the sweep,
and cal_clocks 1500000. INL in notes 54 to 65 is the code-density INL with
the end codes reached, from a ramp of 65536 conversions (64 a code) for the
floor and 16384 conversions (16 a code) for the sweep, which reads up to
0.2 LSB high or low (note 35). Every bench of notes 47 to 53 ran with
`signoff sim` on one bench at one corner, and simulated mdac_core from its
extraction.

With ideal stages the INL after calibration on the design of commit 0ec79cc
read 0.459 LSB at ss_cold on the even pattern (run base), against 0.173 LSB
for the same record recovered with the ideal vector. Measuring every point
against the monitor's own line through mid-scale, instead of the line through
the point of least monitor code, gave the floors in the table below (run c1,
no training frames). Every training point is one 10-bit conversion, up to
0.5 LSB off its level, and 12 parameters fitted to 40 such points take up
that error.

The floor of the monitor line with single conversions is listed here.

=========  ===================  =======================
Corner     INL even (LSB)       INL shuffled (LSB)
=========  ===================  =======================
tt         0.532                0.912
ss_cold    0.516                0.618
ff_hot     0.552                0.968
ss_hot     0.422                0.441
=========  ===================  =======================

55. Training frames of thirteen cycles
======================================

A training frame runs two more clocks than an ordinary one (c0 to c8), which
adds four 1.5-bit cycles ahead of the final bit, so a training conversion
resolves 1/16 LSB. The sequencer starts such a frame whenever cal_unit asks
for one with train, that is while a monitor code waits for its conversion.
Ordinary frames keep nine cycles and the final bit in seven clocks. A
training conversion gives no done. The analog core's netlists keep the
sequencer with train tied low, whose ports are unchanged, because their
benches convert only.

The floor with training frames and the monitor line is listed here (run s1,
ss_cold from run f1 on the same logic before the repeat count was added).

=========  ==========  ==========  =============  =============  ==========
Corner     INL even    INL shuf.   Metric even    Metric shuf.   CPU max
           (LSB)       (LSB)       (LSB)          (LSB)          (s)
=========  ==========  ==========  =============  =============  ==========
tt         0.718       0.428       4.664          3.984          112.6
ss_cold    0.370       0.428       4.574          3.988          111.3
ff_hot     0.654       0.573       5.566          4.500          121.6
ss_hot     0.717       0.415       5.312          4.320          118.0
=========  ==========  ==========  =============  =============  ==========

The worst floor fell from 0.968 to 0.718 LSB, which still misses 0.25 LSB at
every corner. The INL of the same records recovered with the ideal vector
is 0.135 to 0.185 LSB, so the ramp itself takes up most of the margin. The
fitted vectors show where the rest goes. At tt on the even pattern stage A's
three inverse gains came out 26 to 40 units below 1/2 and stage B's 37 to 59
above, which is mostly a shift of stage B's scale that the recovery cannot
see, plus a scatter of up to 22 units (0.13 %) between the sub-ranges of one
stage.
That scatter is the noise of 40 points of about 0.15 LSB rms each (thermal
noise and the monitor's own quantisation), and the end-point line of the
INL lifts the error of the outermost codes, which lie beyond the training
levels, onto the whole transfer. Training frames are kept.

56. Other levers, not kept
==========================

Three more levers were tried with ideal stages, each on a copy of the unit
in its run folder, with the results below.

=============================================  ========  =========  ==========  =========  ===========
Lever                                          Corner    Pattern    INL (LSB)   Clocks     CPU (s)
=============================================  ========  =========  ==========  =========  ===========
Two conversions a monitor code, 2048 evals     ss_cold   even       0.381       1005572    113.2
Two conversions a monitor code, 2048 evals     ss_cold   shuffled   0.534       1002966    114.0
Four conversions a monitor code, 1024 evals    ss_cold   even       0.425       1315436    124.3
Start bound 2 LSB                              ss_cold   even       0.370       1329315    119.3
Start bound 2 LSB                              ss_cold   shuffled   0.428       1329504    119.6
Start bound 6 LSB                              ss_cold   even       0.486       27286      74.1
Stage B's upper offset held                    tt        even       0.718       734051     106.1
Stage B's upper offset held                    ss_hot    even       0.721       1167631    119.6
=============================================  ========  =========  ==========  =========  ===========

Several conversions a monitor code (runs r2 and r4, two and four points a
code) cost their count in clocks, so within 1.5 million clocks the search
gets half or a quarter of its evaluations, and neither count lowered the
floor. A start bound of 2 LSB (run f2) ran the whole count and found the
same vector. A start bound of 6 LSB (run b6) stopped after 84 evaluations,
before the overall gain was fitted. Holding stage B's upper offset (run d1)
takes out the scale of stage B's domain, which is free in the recovery, and
left the INL unchanged, so that freedom is harmless.

57. Sweep with stage error
==========================

The table below gives the INL after and before calibration over the eight
stage sets at ss_cold, ff_hot and ss_hot on both patterns (run s1, ramps of
16384 conversions). The runs were built from the tree of commit 1b9d7ec
before two edits of that commit that change no behaviour, a comment and an
equal form of the shuffled levels' expression.

=========  =========  ===================  ===================  ================  ===========
Corner     Pattern    INL after (LSB)      INL before (LSB)     Metric (LSB)      CPU (s)
=========  =========  ===================  ===================  ================  ===========
ss_cold    even       0.646 to 0.988       0.893 to 5.023       3.922 to 5.121    27.7 to 60.9
ss_cold    shuffled   0.610 to 1.060       0.893 to 5.023       3.754 to 5.195    27.9 to 65.8
ff_hot     even       0.515 to 0.875       1.066 to 4.590       3.988 to 5.805    24.7 to 78.9
ff_hot     shuffled   0.575 to 1.055       1.066 to 4.590       3.965 to 5.348    32.5 to 70.8
ss_hot     even       1.239 to 1.768       2.208 to 6.030       5.020 to 5.980    57.2 to 66.8
ss_hot     shuffled   0.951 to 1.878       2.208 to 6.030       4.617 to 5.848    56.4 to 63.3
=========  =========  ===================  ===================  ================  ===========

The calibration takes the scaled sets from 4.4 to 6.0 LSB down to 0.5 to
1.9 LSB, but the worst INL of the sweep is 1.878 LSB (ss_hot, scaled_seed101,
shuffled) against 0.75 LSB, and three runs outside ss_hot read above 1 LSB
(ss_cold seed102 and scaled_seed102 shuffled, ff_hot scaled_seed103
shuffled, at 16 conversions a code). At ss_hot the stage's curvature at the
swing's edges, which a first-order model per sub-range cannot follow, adds to
the floor of note 55. The longest calibration took 1329825 clocks and the
longest ring run at the bench's ramp 121.6 CPU s.

58. Fail bound
==============

Over the 48 runs of note 57 and the 8 floor runs of note 55 the best
metric of good training lay between 3.754 and 5.980 LSB, 40 points and noise
on. cal_fail keeps its bound of 8 LSB, 1.34 times the largest, and no run of
the sweep raised it. Monitor codes with a random error of up to 10 LSB give
a metric of 148 LSB in the logic bench.

59. A failed calibration and the window of mon_code
===================================================

A calibration that ends with cal_fail now keeps the vector in use. The logic
bench trains uneven stages a second time with monitor codes off by up to 10
LSB: cal_fail rises, the vector stays, and the end-point INL of the sweep
stays at 0.665 LSB (logic bench on commit 1b9d7ec, 0 failures). In the
ring at tt on set scaled_seed101 with +monitor_error=40 (up to 10 LSB), the
metric read 158.5 LSB, cal_fail rose and the ideal vector stayed in use, so
the INL after calibration equals the INL before it, 4.143 LSB (run s1, ramp
of 16384 conversions).

mon_code is now taken at the clock edge at which the first synchroniser flop
sees mon_valid high. It must be settled when mon_valid rises and held for
one clock period (143 ns) after it. A one-clock mon_valid with mon_code
changed 2 ns after its fall pairs the code that it framed in the logic bench,
where the unit of commit 0ec79cc read mon_code three clocks after the rise.

60. Cost
========

An evaluation recovers 40 points in seven clocks each, so 4096 evaluations
take about 1.33 million clocks. The ring run at the bench's ramp of 65536
conversions took 81.7 to 121.6 CPU s with training frames (run s1), against
108.5 CPU s on the design of commit 0ec79cc (tt, nominal). Four ring runs
and two floor runs a corner therefore predict at most 4 x 6 x 121.6 s, about
49 CPU minutes of ring runs for four corners. cal_unit maps to 6834 cells and
99563 um2 of sky130_fd_sc_hd (flow/cal_cells.tcl), against 6495 cells and
90963 um2. The flow bench on commit 1b9d7ec routed 7708 cells with 0
violations, 39.556 ns of setup slack and 0.043 ns of hold slack in 14 CPU
minutes. The convert bench at tt with the sequencer of commit 1b9d7ec gave
an error of 1 LSB on its eight levels, 0.6149 mW and 40 time-reversal notices
in 8.85 CPU minutes.

61. What sets the floor
=======================

The notes from here on were run on the tree of commit 956948c (the first cut
with the model bench's measurement merged), with a copy of ring_tb that also
prints the 40 training pairs after the calibration. Run folders are under
/work/runs/cal on this machine. The old ideal stage is the one of notes 54
to note 60, the lean ideal stage is stage_ideal.par of the lean OTA's model
bench.

The pairs of three floor runs with the old ideal stage (run t8/base, noise
seed 1) were fitted off line with the same 13-cycle recovery in floating
point, once to the least sum of squares and once to the least sum of
absolute distances (iteratively reweighted), and each vector was rounded and
applied to the run's own ramp of 65536 conversions. The metric is the
logic's own, recomputed in integers, which matches metric_best exactly for
the vector in use.

The INL after calibration of each vector is listed here, with its metric.

=======================  ==================  ==================  ==================  ==================
Run                      Logic's vector      Least squares       Least absolute      Ideal vector
                         INL, metric (LSB)   INL, metric (LSB)   INL, metric (LSB)   INL, metric (LSB)
=======================  ==================  ==================  ==================  ==================
ss_cold, even            0.386, 4.574        0.643, 4.852        0.428, 4.746        0.151, 23.281
ss_cold, shuffled        0.428, 3.988        0.635, 4.340        0.472, 3.859        0.151, 24.000
tt, even                 0.718, 4.664        0.673, 4.793        0.742, 4.676        0.135, 25.438
=======================  ==================  ==================  ==================  ==================

The search reaches the metric of the off-line optimum within 0.13 LSB and
below it on two runs, and neither optimum reads a lower INL, so the search
does not set the floor. Nor do the 40 points. With the true training levels
in place of the monitor codes (even pattern, which removes the monitor's
quantisation of 0.072 LSB rms) the fits read 0.563 to 0.730 LSB, and a fit
of about 8000 conversions of the ramp itself against their tracked inputs
reads 0.410 to 0.531 LSB at ss_cold and tt.

The cause is the resolution of an ordinary frame. Nine 1.5-bit cycles and the
final bit resolve half an LSB, so with the ideal vector every code but the
two end codes collects exactly two of the 2046 raw levels. The error-free
stage's range is +-vref (0.5986 V at ss_cold), 0.23 % short of the monitor's,
and any vector that stretches the transfer to the monitor's slope moves the
raw levels against the code grid. About every 200 codes (half an LSB over
0.23 %) a code then collects one level instead of two, which reads a DNL of
-0.5 and a sawtooth of half an LSB peak to peak in the INL. That is the
sawtooth of the floor runs' INL, with its teeth about 200 codes apart.

The table below gives the INL of exact stretches, all inverse gains at 1/2
and the three offsets of each stage at -o, 0 and +o units of 1/16 LSB, on the
ramps of run t8/base. An offset of 4105.4 units matches the monitor at
ss_cold.

==========  ===============  ===============
Offset o    ss_cold (LSB)    tt (LSB)
==========  ===============  ===============
4096        0.151            0.135
4100        0.313            0.321
4104        0.361            0.338
4106        0.442            0.463
4108        0.336            0.349
4112        0.316            0.347
==========  ===============  ===============

An ideal stage with vref set to 0.6 V needs no stretch (run t8/unity,
sets_unity). There the calibration read 0.101 LSB (ss_cold, shuffled) and
0.131 LSB (tt, even), equal to the INL before calibration, because the
search kept a vector equal in effect to the ideal one. At ss_cold on the even
pattern it moved to a vector of lower metric (4.523 LSB) and read 0.586 LSB,
so a vector off the ideal one costs the same sawtooth.

A floor of 0.25 LSB is therefore out of reach for a stage whose range falls
short of the monitor's by 0.2 % while the metric holds the monitor's slope,
whatever the search or the number of points. It needs vref at the core equal
to half the monitor's full scale, or ordinary frames that resolve finer than
half an LSB.

62. Training levels to +-0.497 of full scale
============================================

The training levels were spread over +-0.497 of full scale instead of
+-0.49 (ring_tb's patterns, run folder t9), which reaches closer to the codes
that the end-point line takes and still lies within the error-free stage's
range. The floor runs are listed here, the old ideal stage in t8/base and
t9/reach, the lean ideal stage in t10.

=========  ==========  =========  ==================  ==================  ===============
Stage      Corner      Pattern    INL at +-0.49       INL at +-0.497      Clocks at
                                  (LSB)               (LSB)               +-0.497
=========  ==========  =========  ==================  ==================  ===============
old        ss_cold     even       0.386               0.737               460305
old        ss_cold     shuffled   0.428               0.395               1009817
old        tt          even       0.718               0.622               471353
lean       ss_cold     even       0.592               0.685               404466
lean       ss_cold     shuffled   0.447               0.386               854921
lean       ff_hot      even       0.595               0.595               828630
lean       ff_hot      shuffled   0.653               0.705               884814
lean       ss_hot      even       0.640               0.764               816613
lean       ss_hot      shuffled   0.396               0.396               1001319
=========  ==========  =========  ==================  ==================  ===============

The same comparison was made off line over 16 noise seeds a case, with the
40 pairs of a ring run stopped before the search (run t9/pts, the old ideal
stage) fitted to the least sum of absolute distances and applied to the ramp
of run t8/base. The mean INL over the seeds moved from 0.427 to 0.492 LSB
(ss_cold, even), 0.550 to 0.517 LSB (ss_cold, shuffled), 0.549 to 0.594 LSB
(tt, even) and 0.635 to 0.612 LSB (tt, shuffled). The wider levels change the
floor by less than the spread between seeds, which note 61 explains, and
the sweep of note 63 shows no gain either. They are not kept.

63. Lean OTA, first cut and wider training levels
=================================================

The lean OTA's four stage sets at ss_cold, ff_hot and ss_hot were run on both
patterns with the first cut (levels at +-0.49) and with the levels of note
note 62 (run t10, noise seeds 2 to 13, ramps of 16384 conversions, 16 a code,
which read up to 0.2 LSB high or low). The INL before calibration is the same
record recovered with the ideal vector. The table gives the INL after
calibration.

=========  =========  ==========  ===============  ===============  ===============
Corner     Set        Pattern     INL before       +-0.49 (LSB)     +-0.497 (LSB)
                                  (LSB)
=========  =========  ==========  ===============  ===============  ===============
ss_cold    nominal    even        1.875            0.670            0.709
ss_cold    nominal    shuffled    1.875            0.578            0.670
ss_cold    seed101    even        2.038            0.905            0.802
ss_cold    seed101    shuffled    2.038            0.836            0.836
ss_cold    seed102    even        2.038            0.933            0.919
ss_cold    seed102    shuffled    2.038            0.936            1.012
ss_cold    seed103    even        2.208            0.841            0.869
ss_cold    seed103    shuffled    2.208            0.607            0.740
ff_hot     nominal    even        1.933            0.888            0.688
ff_hot     nominal    shuffled    1.933            0.560            0.760
ff_hot     seed101    even        2.027            0.772            0.575
ff_hot     seed101    shuffled    2.027            0.603            0.826
ff_hot     seed102    even        2.143            0.501            0.585
ff_hot     seed102    shuffled    2.143            1.011            0.755
ff_hot     seed103    even        2.028            0.666            0.703
ff_hot     seed103    shuffled    2.028            0.914            0.917
ss_hot     nominal    even        2.232            0.796            0.665
ss_hot     nominal    shuffled    2.232            0.792            0.662
ss_hot     seed101    even        2.455            0.682            0.779
ss_hot     seed101    shuffled    2.455            0.745            0.857
ss_hot     seed102    even        2.368            0.716            0.714
ss_hot     seed102    shuffled    2.368            0.778            0.904
ss_hot     seed103    even        2.308            0.668            0.687
ss_hot     seed103    shuffled    2.308            0.913            0.691
=========  =========  ==========  ===============  ===============  ===============

With the lean OTA the first cut reads a worst INL of 1.011 LSB (ff_hot,
seed102, shuffled), 0.936 LSB at ss_cold and 0.913 LSB at ss_hot, so every
corner is within 1 LSB at this ramp and ss_hot is no longer the worst. The
wider levels read a worst of 1.012 LSB. Every run ended with cal_fail low,
the metric between 3.926 and 5.824 LSB, at most 1329753 clocks and at most
94.9 CPU s.

Many of these searches ended early, because the search stops once its best
metric falls to the bound, which starts at 4 LSB, and the lean stages reach
that within 44823 to 140624 clocks at ss_cold. The pairs of each run of the
first cut were therefore fitted off line to the least sum of absolute
distances and applied to the run's own ramp. That optimum reads a worst of
0.924 LSB (ss_hot, seed102, shuffled) and lowers the ss_cold runs that ended
early by up to 0.157 LSB (seed101, even, 0.905 to 0.748 LSB), while it raises
nine runs by up to 0.146 LSB.

64. Two conversions a monitor code and gains tied within a stage
================================================================

Both were weighed off line on the 16-seed pairs of note 62 before any
logic was built. Two conversions a code were emulated by joining the pairs of
seeds s and s + 8, whose levels and monitor codes are equal and whose noise
is independent. Tied gains hold the three inverse gains of a stage equal and
stage B's at 1/2, which removes the scale of stage B's domain. The mean and
worst INL over the seeds are listed here for the levels at +-0.49.

==========  =========  =========================  =========================  =========================
Corner      Pattern    One a code, 12 parameters  Two a code, 12 parameters  Two a code, tied gains
                       mean, worst (LSB)          mean, worst (LSB)          mean, worst (LSB)
==========  =========  =========================  =========================  =========================
ss_cold     even       0.427, 0.536               0.403, 0.452               0.408, 0.441
ss_cold     shuffled   0.550, 0.678               0.480, 0.620               0.473, 0.524
tt          even       0.549, 0.810               0.512, 0.636               0.469, 0.622
tt          shuffled   0.635, 0.845               0.607, 0.711               0.523, 0.622
==========  =========  =========================  =========================  =========================

Twice the points lower the mean by 0.02 to 0.07 LSB, and tied gains by up to
0.08 LSB more, which stays far from 0.25 LSB because of the stretch of note
note 61. Two conversions a code also halve the search's count within the clock
limit (note 56), and tied gains give up the gain per sub-range that the
stage error model needs at the swing's edges. Neither was built.

65. Search bound started at 2 LSB
=================================

A start bound of 2 LSB (START_BOUND 512) instead of 4 LSB was tried, so
that the search runs its whole count of 4096 evaluations on the lean stages
as it did on the stages of commit 0ec79cc, and does not stop at the first
vector whose metric falls to 4 LSB. The fail bound stayed at 8 LSB. The
lean OTA's sets were run as in note 63 (run t11, same noise seeds), and
the table gives the INL after calibration beside the first cut's.

=========  =========  ==========  ===================  ===================
Corner     Set        Pattern     Bound 4 LSB (LSB)    Bound 2 LSB (LSB)
=========  =========  ==========  ===================  ===================
ss_cold    nominal    even        0.670                0.670
ss_cold    nominal    shuffled    0.578                0.627
ss_cold    seed101    even        0.905                0.721
ss_cold    seed101    shuffled    0.836                0.683
ss_cold    seed102    even        0.933                0.933
ss_cold    seed102    shuffled    0.936                0.883
ss_cold    seed103    even        0.841                0.740
ss_cold    seed103    shuffled    0.607                0.607
ff_hot     nominal    even        0.888                0.888
ff_hot     nominal    shuffled    0.560                0.560
ff_hot     seed101    even        0.772                0.772
ff_hot     seed101    shuffled    0.603                0.603
ff_hot     seed102    even        0.501                0.501
ff_hot     seed102    shuffled    1.011                0.660
ff_hot     seed103    even        0.666                0.666
ff_hot     seed103    shuffled    0.914                0.914
ss_hot     nominal    even        0.796                0.796
ss_hot     nominal    shuffled    0.792                0.815
ss_hot     seed101    even        0.682                0.682
ss_hot     seed101    shuffled    0.745                0.745
ss_hot     seed102    even        0.716                0.714
ss_hot     seed102    shuffled    0.778                0.778
ss_hot     seed103    even        0.668                0.668
ss_hot     seed103    shuffled    0.913                0.913
=========  =========  ==========  ===================  ===================

The worst INL of the sweep fell from 1.011 to 0.933 LSB (ss_cold, seed102,
even), with 0.914 LSB at ff_hot and 0.913 LSB at ss_hot, so every corner is
within 1 LSB and the aim of 0.75 LSB is still missed on seven runs. Every
run ended with cal_fail low and the metric between 3.047 and 5.648 LSB,
after 1329195 to 1329800 clocks and at most 80.7 CPU s. Runs whose search
had run its count before read the same vector.

The lean floor with the 2 LSB bound (run t11, ramps of 65536 conversions)
read 0.592 and 0.385 LSB at ss_cold, 0.595 and 0.653 LSB at ff_hot and
0.640 and 0.396 LSB at ss_hot (even and shuffled), against 0.592, 0.447,
0.595, 0.653, 0.640 and 0.396 LSB with the first cut, after at most 1329511
clocks and 133.9 CPU s.

The logic bench on the unit with the 2 LSB bound (run logic5, tree of commit
c72be62 with that bound) failed one check, the short unit's count of 1019
evaluations no longer ending on a jump, because that count was chosen on the
old search's path. Its uneven stages read 0.929 LSB after calibration against
0.665 LSB with the first cut. The bench took 8.5 CPU minutes. The bound is
not kept until the bench passes with it, which needs a short count chosen on
the new path and a look at the uneven case.

66. End codes lost to the converter's own range
===============================================

With the lean OTA of note 52 and the calibration of note 55, the model bench
at tt (commit 54b1c82 with the OTA of 76d3ff9, run folder /work/runs/lead/model1)
read an INL after calibration of 1.164 LSB on set seed103, because codes
1022 and 1023 were never produced. The raw code of every set saturates at
inputs that span only 1024.0 to 1024.4 codes of the monitor's transfer at tt,
ss_cold and ff_hot, and stage A of seed103 shifts that span by about 3 LSB
(raw code saturated below -0.6036 V and above +0.5965 V). A calibration that
holds its offset to the monitor then loses the codes beyond the saturated
input at one end. Recovered off line with the ring's own vector and the
code range centred between the recoveries of the two saturated raw codes
(55555 and 2aaaa), the same ramp produced every code and read 0.506 LSB.

cal_unit now recovers the two saturated ordinary codes with the best vector
at the end of a calibration (phases CENTER_START and CENTER, ten clocks) and
subtracts the midpoint of the two values from every recovered value, so the
code range sits in the middle of the converter's own range. The ring of
seed103 at tt then read 0.506 LSB with every code produced (commit e5011f2),
and the logic bench checks that the saturated codes recover to equal
distances from mid-scale. The converter keeps the offset of its range
against the monitor, at most half the shift of that range (model.offset_lsb).
The model bench at the four corners on commit bf6fbb3 lost no end code on any
of its four sets and two floor rings.

The floor rings' error-free stages now take 0.6 V as their reference. On the
0.5985 V that reaches the core a stage of gain 2 ends 0.25 % short of the
monitor's range, so it loses end codes whatever the calibration does, and the
stretch of its half-LSB raw levels to the monitor's slope costs the sawtooth
of note 61.

67. CI over its wall-time aim with four corners
===============================================

The CI run on a clean clone of commit 7d450f7, the first with the fourth
locked corner ss_hot, took 30.9 minutes on eight cores against the 30 aimed
at, and 197.9 CPU minutes against the 240 allowed. The three-corner run of
7a35be1 took 18.0 minutes and 114.2 CPU minutes. The fourth corner adds a
run of every bench that holds a corner, the model bench now runs two floor
rings a corner and takes training frames of thirteen cycles, and the logic
bench runs about 3.5 CPU minutes, once for its row and once for the planted
logic fault. The run is bound by CPU, so its wall time falls only with less
CPU. The candidates are the model bench's block and comparator decks of the
three mismatch sets (about 12 CPU minutes a corner), the startup deck at four
corners, and the logic bench's long search cases. None was changed in this
run, so the miss is listed.
