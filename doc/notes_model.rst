========================
spipwl model bench notes
========================

Each note gives what failed or was tried on the model bench, the cause and the
fix, or the trial table with its runs. Figures name the bench, the corner and
the commit or run folder that made them. Run folders are under
/work/runs/model/ unless a path says otherwise.

model-1. End codes lost after calibration
=========================================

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

model-2. Sine record not coherent at a 1 ps precision
=====================================================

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
of its tracking phase, for the transfer of model-1.

model-3. SFDR after calibration
===============================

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
residual, and the plain FFT now agrees with it (model-2).

model-4. Calibration floor on stages free of error
==================================================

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

model-5. Training patterns and the calibration's gain
=====================================================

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

Part of the loss in INL is the lost end codes of model-1. Over the codes
reached the INL after calibration is 0.548, 0.712, 0.914 and 0.680 LSB.

model-6. Sweep outside CI
=========================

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

model-7. Calibration with a noisy monitor
=========================================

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
