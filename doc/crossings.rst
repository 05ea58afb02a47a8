=================
spipwl crossings
=================

The locked corners move process, supply, temperature and passives together
(ss_cold at 1.71 V, -40 C with res and cap high, ff_hot at 1.89 V, 125 C with
res and cap low). The crossings below take the combinations that they leave
out. Each block's shortest bench runs once at every crossing, outside CI, with
`make crossings`, which runs `benches/crossings.toml`. The loop bench runs on
the extracted mdac_core, and the other benches on their schematics. The
figures below come from one run of the four benches at the five crossings
(`signoff sim benches/crossings.toml loop frontend comparator clkgen`, the
command of `make crossings` with two jobs), on the circuit of the commit that
carries the bias of design failure note 24. The clock generator was changed
after that run, and section 2.4 gives its own runs.

1. Crossings
============

The five crossings are listed below. vddd follows the analog supply.

=====================  =======  ======  ========  ==========
Crossing               Process  Supply  Temp      Res, cap
=====================  =======  ======  ========  ==========
ss_hot                 ss       1.71 V  125 C     high
ff_cold                ff       1.89 V  -40 C     low
ff_hot_low_supply      ff       1.71 V  125 C     low
ss_cold_rc_low         ss       1.71 V  -40 C     low
ff_hot_rc_high         ff       1.89 V  125 C     high
=====================  =======  ======  ========  ==========

2. Results
==========

The loop, frontend and comparator benches took 314 CPU seconds together.

2.1 Loop bench
--------------

The loop bench gives the phase margins in the amplify phase and the settling
error of its settling deck, with vcm from the ladder. Its operating point was
within 0.07 mV of vcm at every crossing, ff_hot_low_supply included. It runs
with the servo sources clamped to the supply (failure note 12). The figures
below are from `signoff sim benches/crossings.toml loop` at the five
crossings on commit 8e5e69c, the second floor plan of the core (failure note
36), in 5.1 minutes with two jobs.

=====================  ==========  ==========  ===============
Crossing               pm_diff     pm_cm       settling error
=====================  ==========  ==========  ===============
ss_hot                 95.2 deg    105.6 deg   0.0745 mV (miss)
ff_cold                89.8 deg    107.4 deg   0.004 mV
ff_hot_low_supply      90.4 deg    111.5 deg   0.027 mV
ss_cold_rc_low         95.0 deg    115.9 deg   0.033 mV
ff_hot_rc_high         91.3 deg    101.0 deg   0.017 mV
Limit                  60 deg      50 deg      0.05 mV
=====================  ==========  ==========  ===============

On the first floor plan the same bench at ss_hot gave 0.0461 mV (commit
1519564), so the new wiring settles ss_cold better (0.0401 against
0.0744 mV) and ss_hot worse.

2.2 Front end
-------------

The frontend bench gives the spread of the track switch on-resistance over
0.6 to 1.2 V, the break between the track and ring pairs and the slowest
gate-line edge.

=====================  ==========  ========  ========
Crossing               Ron spread  Break     Edge
=====================  ==========  ========  ========
ss_hot                 27.8 ohm    1.13 ns   0.78 ns
ff_cold                18.1 ohm    0.72 ns   0.37 ns
ff_hot_low_supply      17.8 ohm    0.81 ns   0.65 ns
ss_cold_rc_low         123.4 ohm   1.38 ns   0.54 ns
ff_hot_rc_high         13.8 ohm    0.69 ns   0.56 ns
Limit                  270 ohm     0.3 ns    1 ns
=====================  ==========  ========  ========

2.3 Comparator
--------------

The comparator bench gives the decision time for 1 mV of overdrive and the
threshold error at +150 mV without mismatch.

=====================  ==========  ===============
Crossing               Decision    Threshold error
=====================  ==========  ===============
ss_hot                 0.75 ns     6.9 mV
ff_cold                0.51 ns     11.5 mV
ff_hot_low_supply      0.55 ns     9.0 mV
ss_cold_rc_low         0.89 ns     10.5 mV
ff_hot_rc_high         0.51 ns     6.7 mV
Limit                  2 ns        30 mV
=====================  ==========  ===============

2.4 Clock generator
-------------------

The clkgen bench gives the least and greatest non-overlap between a stage's
sample and amplify phases and the lead of the early sampling edge. The
figures below are from `signoff sim benches/crossings.toml clkgen` at each
crossing on commit 0099fc9, whose lead and gap delay lines are RC sections of
res_high_po and an nfet gate. The five runs took 724 CPU seconds, two at a
time on a shared machine.

=====================  ================  ================
Crossing               Non-overlap       Early lead
=====================  ================  ================
ss_hot                 2.33 to 2.84 ns   0.74 to 0.96 ns
ff_cold                1.59 to 1.82 ns   0.53 to 0.62 ns
ff_hot_low_supply      1.80 to 2.07 ns   0.55 to 0.63 ns
ss_cold_rc_low         1.96 to 2.40 ns   0.55 to 0.67 ns
ff_hot_rc_high         2.25 to 2.48 ns   0.83 to 0.93 ns
Limit                  1.5 to 3 ns       0.5 to 1 ns
=====================  ================  ================

On the earlier clock generator, whose delay lines were kit cells, the same
bench gave 1.43 ns of non-overlap at ff_cold, and 3.09 ns of non-overlap
with an early lead of 1.18 ns at ss_hot. The cells spread 2.16 to 1 from
ff_cold to ss_hot, more than the 2 to 1 of the window. The RC lines spread
about 1.6 to 1 over the eight corners. At ss_hot the clkinv_8 stage drivers
also bring a switch and its complement to within 0.05 to 0.17 ns of each
other as amplify starts, where the clkinv_4 drivers left 0.20 to 0.25 ns. The
locked corners on commit 0099fc9 give 2.00 to 2.25 ns and 0.65 to 0.77 ns
at tt, 2.49 to 2.89 ns and 0.79 to 0.94 ns at ss_cold, and 1.76 to 2.00 ns
and 0.56 to 0.67 ns at ff_hot (`signoff sim signoff/spipwl.toml clkgen`).

2.5 Whole converter
-------------------

The convert bench, which runs the whole converter on transistors and fits
the stage pattern of stage A over 64 inputs, was run at ss_hot alone
(`signoff sim benches/crossings.toml convert --corner ss_hot` on commit
e1294e6, 14.1 CPU minutes). Its eight levels converted within 1 LSB of ideal
and the power was 0.606 mW. The sub-range fits left 1.437, 0.267 and
1.392 mV for the minus, zero and plus sub-ranges, against the 0.3 mV budget
of the stage dispersion row. On the first floor plan the same run gave
1.418 mV (commit 1519564).

2.6 Model
---------

The model bench was run at ss_hot alone as well (`signoff sim
benches/crossings.toml model --corner ss_hot` on commit c1a65d1 with the
same circuit as e732ba8, 9.2 CPU minutes). Its block simulations take the
OTA's compression at that crossing into the model stages. The four stage
sets read the INL and SNDR below.

===========  ==================  =================  ========
Stage set    INL before (LSB)    INL after (LSB)    SNDR
===========  ==================  =================  ========
nominal      2.115               1.471              57.98 dB
seed101      2.259               1.135              57.34 dB
seed102      2.227               1.243              56.77 dB
seed103      2.148               1.049              57.78 dB
Limit                            1                  56 dB
===========  ==================  =================  ========

Calibration halves the INL there but leaves it above 1 LSB on every set,
and cal_fail was set on seed101 and seed102, whose best metric stayed above
8 LSB. The model's stage residue was 2.446 mV off the transistors (row
residue at most 2 mV). The SNDR holds.

3. Misses
=========

Four figures miss their rows at a crossing, all at ss_hot. They stand in
`signoff/pending` under the key ``crossings_stage``.

- Settling error 0.0745 mV (row at most 0.05 mV).
- Stage dispersion 1.437 mV (row at most 0.3 mV).
- INL after calibration 1.471 LSB (row inl at most 1 LSB).
- Model residue 2.446 mV off the transistors (row residue at most 2 mV).

At ss_hot the OTA has its least transconductance and the switches their
highest resistance. The trials outside CI that bound the repair were made on
the schematic core with the bias of failure note 9, before the core was drawn.
A 14 % larger tail current (input diode 7 um) settled ss_hot to 0.015 mV on
the settling deck. A DC sweep of the OTA alone on the bias block, with an
ideal common-mode servo on vcmfb, showed what that costs. The open-loop gain
at ss_hot fell from 2465 at zero to 297 at 0.6 V differential (2926 and 1493
at ff_hot), and the larger tail current made the curvature 1/A(0.6 V) - 1/A(0)
two to ten times worse at every corner. The low supply at 125 C on slow
transistors is where the telescopic OTA runs out of swing. On the drawn core
the outer sub-ranges, whose residues reach the edges of the swing, are the
ones that miss (section 2.5). The model's sub-range fit leaves this
curvature in the code, so the INL after calibration at ss_hot misses its
row (section 2.6). Mending it needs more output swing from the OTA at low
supply and 125 C on slow transistors, which the present bias does not give
without losing the dispersion at ff_hot (failure note 24).

4. Corner to lock
=================

ss_hot (ss, 1.71 V, 125 C, res and cap high) should become a locked corner. It
is the slowest of all the crossings for the logic, the switches and the OTA
together, and it is the only crossing at which an analog row misses.

5. Lean OTA
===========

ss_hot is now a locked corner, so every row of signoff/spipwl.toml holds
there in CI, and the sections above keep the history of the telescopic OTA
that ran out of swing. The lean OTA has wider cascodes (60/0.5), a shorter
input pair (100/0.7), triode loads on a fixed bias and its common-mode
feedback on the tail (design failure notes 47 and 52). `make crossings` now
also runs the convert bench at ff_hot_low_supply, where the old OTA's stage
dispersion read 0.997 mV, a miss that no list named.

On the circuit of commit 94e6132 the convert bench at ff_hot_low_supply gave
a gain error of 0.777 %, a stage dispersion of 0.124 mV, a worst code error
of 1 LSB and 0.6041 mW, and the loop bench there a settling error of
0.0365 mV with phase margins of 91.0 and 136.3 degrees (`signoff sim
benches/crossings.toml` on one bench at that crossing, outside CI). The
startup deck was not run at that crossing, and the other four crossings were
not rerun with the lean OTA.

6. Model sweep
==============

`make model_sweep` ran the model bench at the four locked corners with eight
mismatch sets (seeds 101 to 108) and the nominal set, each trained once on
the evenly spaced levels and once on the shuffled uneven ones, 18 rings a
corner, on commit 7d450f7 (153.9 CPU minutes and 21.7 minutes on eight
cores, outside CI). The table below gives the lowest and the worst figure of
the 18 rings of each corner.

=========  ===============  ===============  ===============  ==============  ===============
Corner     INL before       INL after        SNDR after       SFDR after      Best metric
           (LSB)            (LSB)            (dB)             (dB)            (LSB)
=========  ===============  ===============  ===============  ==============  ===============
tt         1.781 to 2.023   0.487 to 0.835   58.57 to 59.25   71.89 to 80.16  3.97 to 4.86
ss_cold    1.843 to 2.152   0.529 to 0.901   57.85 to 59.03   69.66 to 73.28  3.92 to 4.68
ff_hot     2.339 to 2.606   0.549 to 1.020   58.39 to 59.18   69.80 to 80.36  3.97 to 5.89
ss_hot     2.384 to 2.786   0.466 to 0.880   58.11 to 58.98   71.24 to 77.92  3.98 to 5.46
=========  ===============  ===============  ===============  ==============  ===============

No ring lost a code or raised cal_fail, so the fail bound of 8 LSB stands
1.36 times above the worst metric of good training (5.89 LSB), and every
calibration ended within 1.33 million clocks. The offset against the monitor
after calibration lies between -0.74 and +3.32 LSB and the gain error within
0.051 %. The INL after calibration spreads by 0.35 to 0.47 LSB over the sets
of a corner. Its worst, 1.020 LSB at ff_hot on set seed106 with the shuffled
pattern, is above the row's 1 LSB, and 20 of the 72 rings read above the aim
of 0.75 LSB, so the margin of the inl row seen in CI (0.123 LSB on four sets)
is smaller than the spread of the sets. The spread comes from the half-LSB
raw levels of design failure note 61, and the aim stands in signoff/pending
as calibration_sweep.
