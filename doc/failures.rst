=======================
spipwl design failures
=======================

Each note gives what failed, the cause and the fix. Figures name the bench
and corner that showed them.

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
