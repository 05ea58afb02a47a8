==========================
spipwl calibration notes
==========================

Each note gives what failed or what was tried, the cause and the fix. The
ring runs were made outside the model bench with the ring of model/ring_tb.sv
on copies of the model bench's stage parameters of commit 0ec79cc at each
corner. Three kinds of stage set were used: today's sets (nominal, seed101,
seed102, seed103), the same sets with gain and dac_gain scaled by 0.99
(scaled_*), and an ideal stage for the floor (gain 2, dac_gain 1, flat curve,
zero offset, thresholds at +-150 mV, threshold_final 0, the corner's noise,
vref, settling and slew). Every run used noise seed 1 for the floor and seeds
1 to 24 for the sweep, and cal_clocks 1500000. INL is the code-density INL
with the end codes reached, from a ramp of 65536 conversions (64 a code) for
the floor and 16384 conversions (16 a code) for the sweep, which reads up to
0.2 LSB high or low (failure note 35). Run folders are under
/work/runs/cal/trials on this machine.

cal-1. Calibration floor of single 10-bit training conversions
===============================================================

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

cal-2. Training frames of thirteen cycles
=========================================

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

cal-3. Other levers, not kept
=============================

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

cal-4. Sweep with stage error
=============================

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
the floor of note cal-2. The longest calibration took 1329825 clocks and the
longest ring run at the bench's ramp 121.6 CPU s.

cal-5. Fail bound
=================

Over the 48 runs of note cal-4 and the 8 floor runs of note cal-2 the best
metric of good training lay between 3.754 and 5.980 LSB, 40 points and noise
on. cal_fail keeps its bound of 8 LSB, 1.34 times the largest, and no run of
the sweep raised it. Monitor codes with a random error of up to 10 LSB give
a metric of 148 LSB in the logic bench.

cal-6. A failed calibration and the window of mon_code
======================================================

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

cal-7. Cost
===========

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
