=================================
spipwl residue amplifier notes
=================================

Each note gives what failed or was tried, the cause and the fix. Figures
name the bench, the corner and the commit or run folder that made them. Run
folders are under /work/runs/ota. Every bench ran with `signoff sim` on one
bench at one corner, and every bench simulated mdac_core from its extraction.

ota-1. Stage gain set by the loads
==================================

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

The startup row misses at two corners with this circuit (ota-4).

ota-2. Trials of the gain, swing and bias
=========================================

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
dispersion figure of ota-1. Trial 3 aimed at the startup row and raised its
error, so it was reverted (commit f6688aa) and its figures are in ota-4.

ota-3. n cascode at L 0.25 in the drawn core
============================================

A first drawing of trial 1, not committed, had the n cascode at 10/0.25 a
finger. The kit's generator
then gave gate contacts whose met1 pads are under the minimum area
(KLayout m1.6 and Magic met1.6, 4 and 12 errors), and LVS found gates left on
no net. The n cascode is drawn at L 0.5 with four fingers of 7.5 um a
device, and the p cascode with six fingers of 5 um, so both keep the
height of their rows.

ota-4. Startup common-mode error with the loads at the edge of saturation
==========================================================================

The startup row (at most 20 mV) misses with the circuit of ota-1. The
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

ota-5. Offset bench stopped on one sample
=========================================

The offset bench at tt on commit c327c2e (run folder final_offset_tt, 30
samples, 11.7 CPU minutes) gave no value on sample 5, so the offset row
counts as not measured and fails. In its step frame stage A put out a residue
of 80.2 mV and stage B decided hi on it, where the bench expects no decision.
B's hi threshold in that sample is therefore more than about 45 mV below its
nominal place. The output common mode of stage A sat 10 mV over vcm in that
frame (ota-4). The same deck run with the p-cascode bias diode at 1/2
(explore/off5_m6w1), where stage A's output common mode sat 2 mV under vcm,
gave no hi decision, so the common-mode error of ota-4 tips this sample and
is the fix to make. The other 29 samples gave offsets between -3.40 and +4.30 mV with a sigma of
1.79 mV (1.40 mV over 30 samples before, CI run of e732ba8).

ota-6. Common-mode feedback on the tail
=======================================

An operating point of the OTA on its bias block, with an ideal servo in
place of the switched-capacitor feedback (quick decks in
/work/runs/ota/t6/dc, schematic OTA, outside the project benches), showed
that the loads of ota-1 are not at the edge of saturation but deep in triode.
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
the change of ota-7 and give no figures.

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

ota-7. Tail width for the startup row
=====================================

With the feedback on the tail, the tail's width trims the static
common-mode error at every corner together, because the cmfb must drive the
tail gate to wherever the tail carries the current of the loads. The decks
of ota-6 gave 0.75 mV less error for each micrometre of width (table in
ota-6). An n diode of 1/1 to 8/1 under the p-cascode replica, tried in the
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
0.0349 mV of ota-1.

The servos that hold the output common mode in the opened decks of the model
bench still start from vbcm with a gain of 100. With the cmfb on the tail
they settle with the outputs (vbn - vbcm) / 100 above vcm, about 2.6 mV at
tt and 5.2 mV at ss_cold by the operating points of ota-6. The loop bench's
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
