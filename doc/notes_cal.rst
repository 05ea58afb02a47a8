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

cal-8. What sets the floor
==========================

The notes from here on were run on the tree of commit 956948c (the first cut
with the model bench's measurement merged), with a copy of ring_tb that also
prints the 40 training pairs after the calibration. Run folders are under
/work/runs/cal on this machine. The old ideal stage is the one of notes cal-1
to cal-7, the lean ideal stage is stage_ideal.par of the lean OTA's model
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

cal-9. Training levels to +-0.497 of full scale
===============================================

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
floor by less than the spread between seeds, which note cal-8 explains, and
the sweep of note cal-10 shows no gain either. They are not kept.

cal-10. Lean OTA, first cut and wider training levels
=====================================================

The lean OTA's four stage sets at ss_cold, ff_hot and ss_hot were run on both
patterns with the first cut (levels at +-0.49) and with the levels of note
cal-9 (run t10, noise seeds 2 to 13, ramps of 16384 conversions, 16 a code,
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

cal-11. Two conversions a monitor code and gains tied within a stage
====================================================================

Both were weighed off line on the 16-seed pairs of note cal-9 before any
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
cal-8. Two conversions a code also halve the search's count within the clock
limit (note cal-3), and tied gains give up the gain per sub-range that the
stage error model needs at the swing's edges. Neither was built.

cal-12. Search bound started at 2 LSB
=====================================

A start bound of 2 LSB (START_BOUND 512) instead of 4 LSB was tried, so
that the search runs its whole count of 4096 evaluations on the lean stages
as it did on the stages of commit 0ec79cc, and does not stop at the first
vector whose metric falls to 4 LSB. The fail bound stayed at 8 LSB. The
lean OTA's sets were run as in note cal-10 (run t11, same noise seeds), and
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
