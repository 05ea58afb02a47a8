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
