==========================================
spipwl 10-bit 1 MS/s cyclic ADC datasheet
==========================================

1. Description
==============

spipwl is a 10-bit, 1 MS/s cyclic analog-to-digital converter in SKY130 for
the telemetry path of a multi-rail power-management chip. A bottom-plate
sampling front end with CMOS transmission gates loads the differential input
onto stage A. Two identical 1.5-bit MDAC stages, A and B, then pass the
residue back and forth in a ring for nine cycles, and a final bit ends the
conversion. Each stage holds a telescopic cascode OTA with switched-capacitor
common-mode feedback, C1 = C2 = 0.5 pF in cap_mim_m3_1 units, low-threshold
switches and two StrongARM comparators with thresholds at +-150 mV.

The OTAs are lean. Their p-channel loads work in triode and set a low,
steady gain, so each stage's closed-loop gain lies 0.5 to 0.8 % below 2, and
the gain changes near the edges of the swing. The calibration unit fits a
gain and an offset to each sub-range of each stage from 40 reference codes
of the chip's 12-bit monitor converter, and recovers the 10-bit code from
the 19-bit raw redundant code. The final bit stands for +-Vref/4 of the last
residue, and the code is floor(x - c + 512) clipped to 0 to 1023, where c
centres the code range in the converter's own range (section 1.1).

One conversion takes seven periods of the 7 MHz clock. While start is high
the converter converts frame after frame, and done is high for one clock
period when code[9:0] and raw[18:0] of a conversion are valid. A conversion
in progress always completes. With start low the sequencer waits in
tracking, and rst_n returns it there. Each rising edge of cal_en starts one
calibration, and code[9:0] keeps the previous correction until the new one
is complete. The adaptation pauses in every clock in which a conversion is
recovered (5 of the 7 clocks of a frame), so once the 40th pair has been
taken it runs about 3.5 times faster with start low. The pairs themselves
are collected only while start is high (section 1.1).

1.1 Calibration
---------------

Each training pair is one training frame, nine clock periods long, in which
the ring resolves thirteen 1.5-bit cycles and the final bit (a 27-bit raw
code, 1/16 LSB), so that each point is far finer than the output code.
While a monitor code waits for its conversion the calibration unit asks the
sequencer for a training frame, and the frame that starts next samples the
input. A training frame gives no done. Ordinary conversions keep nine cycles
and the final bit in seven clock periods.

Training frames start only while start is high, so start must be high while
the pairs are collected. The calibration unit takes a rising edge of
mon_valid only while it collects pairs, only after the end of the first
conversion that follows the latest rise of start (five clock periods before
that conversion's done, so a mon_valid rise after that done meets this
condition), and only once the previous pair's training frame has ended. It
ignores every other edge.

The training frame that takes a mon_valid edge ends at most 19 clock periods
(2.71 us at 7 MHz) after the rise of mon_valid, as read from the sequencer
and the calibration unit: up to one period until the first synchroniser flop
sees the rise, two more through the synchroniser, up to seven for the rest
of the ordinary frame in progress, and the nine-clock training frame. Each
input level must therefore be held for 19 clock periods from the rise of its
mon_valid, and the rises of mon_valid must lie at least 19 clock periods
apart.

Otherwise fewer than 40 pairs are taken, and cal_busy stays high, with
cal_fail keeping its previous value (low after reset), until cal_en falls,
which abandons the calibration and keeps the vector in use. Two cases fail
in this way: start held low while the 40 levels and their mon_valid pulses
are applied, which takes no pair at all, and a new level with its mon_valid
pulse every 6 clock periods with start high, whose edges that come while a
pair waits are ignored.

mon_code is taken at the clock edge at which the first synchroniser flop sees
mon_valid high, so it must be settled when mon_valid rises and held for one
clock period (143 ns) after the rise.

The metric is the sum of the distances of the 40 recovered points from the
monitor's own line, four monitor codes per LSB through mid-scale. The search
adapts the twelve parameters from the vector in use until the metric is
within its bound (4 LSB, rising by 0.5 LSB after four sweeps without a gain)
or until 4096 evaluations, about 1.33 million clocks. A calibration whose
best metric lies above 8 LSB, or whose pairs were garbled or all equal, ends
with cal_fail set and keeps the vector in use. Good training reached 3.92 to
5.89 LSB over the 72 rings of the eight-set sweep on commit 7d450f7
(crossings document, section 6), and none raised cal_fail.

The converter's own range is only a few codes wider than the monitor's full
scale, and a stage offset of a few millivolts moves it against the monitor.
At the end of a calibration the unit recovers the two saturated raw codes
(every cycle at d = +1, and every cycle at d = -1) with the new vector and
subtracts their midpoint c from every recovered value, so that codes 0 and
1023 are both produced. The calibrated converter then keeps the offset of
its range against the monitor (model.offset_lsb).

2. Block diagram
================

The converter is built from the blocks below. The sequencer and the clock
generator are sky130_fd_sc_hd cells, and the calibration unit is
synthesised logic.

.. code-block:: text

    vinp/vinn -> [frontend] -> stage A ---------> stage B ---+
     (1 kOhm)        ^         (mdac_stage)       (mdac_stage)|
                     +--------------------------------------+  ring: A.in <- B.out
    vrefp/vrefn -> [ladder] -> vcm, thp, thn     [bias] <- ibias 10 uA
    clk 7 MHz -> [sequencer] -> enables -> [clkgen] -> phases of A, B and the cmfb
    comparators -> [sequencer] -> raw, raw_done -> [cal_unit] -> code[9:0], raw[18:0], done
    mon_code[11:0], mon_valid, cal_en -> [cal_unit] -> cal_busy, cal_fail

The residue amplifier of each stage is the OTA below (doc/ota.png, made by
``make ota_png`` from xschem/ota.sch). The tail sits at the bottom with the
NMOS input pair above it, then the n and p cascodes and the loads, whose
gates are driven by the common-mode feedback (vcmfb).

.. figure:: ota.png
   :width: 100%

   OTA schematic (xschem/ota.sch).

The drawn MDAC core (OTA, common-mode feedback, capacitors and switches) is
shown below (doc/mdac_core.png, made by ``make layout_png``). It measures
227.0 x 134.4 um. The capacitor array with its ring of dummies is at the top
left, the common-mode feedback capacitors are to its right and the six
reference switches sit in a row of their own at the top right.

.. figure:: mdac_core.png
   :width: 100%

   Layout of mdac_core.

3. Pins
=======

The converter pins are listed below. Differential values are taken as
(p - n).

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Description
   * - vinp, vinn
     - analog in
     - Differential input, 1.2 Vpp full scale around 0.9 V
   * - vrefp, vrefn
     - analog in
     - Reference, 1.2 V and 0.6 V (Vref = 0.6 V), decoupled on chip
   * - ibias
     - analog in
     - Bias current of 10 uA into the bias mirror
   * - clk
     - digital in
     - Converter clock, 7 MHz
   * - rst_n
     - digital in
     - Asynchronous reset, active low
   * - start
     - digital in
     - Converts frame after frame while high; must be high while a
       calibration collects its pairs, because training frames start only
       while start is high
   * - cal_en
     - digital in
     - Asynchronous, each rising edge starts one calibration
   * - mon_code[11:0]
     - digital in
     - Monitor reference code, clip(floor((vin / 1.2 V + 0.5) x 4096), 0,
       4095), settled when mon_valid rises and held for one clock period
   * - mon_valid
     - digital in
     - Asynchronous. A rising edge pairs mon_code with the sampling instant
       of the next training frame only while a calibration collects its
       pairs, after the end of the first conversion that follows the latest
       rise of start (a rise after that conversion's done meets this), and
       once the previous pair's training frame has ended; every other edge
       is ignored. Rises at least 19 clock periods apart, each input level
       held 19 clock periods from its rise (section 1.1)
   * - code[9:0]
     - digital out
     - Calibrated code, valid with done
   * - raw[18:0]
     - digital out
     - Raw redundant code of the same conversion, {d1 hi, d1 lo, ..., d9
       hi, d9 lo, final}
   * - done
     - digital out
     - High for one clock period when code and raw are valid
   * - cal_busy
     - digital out
     - High while monitor pairs are collected and the correction adapts
   * - cal_fail
     - digital out
     - Set when a calibration ended with a best metric above 8 LSB, with
       garbled pairs, or with all monitor codes equal; such a calibration
       keeps the vector in use
   * - vdda, vssa
     - supply
     - Analog supply and ground
   * - vddd, vssd
     - supply
     - Logic supply and ground for the clock generator, sequencer, switch
       drivers and DAC decoders

4. Operating conditions
=======================

The converter is specified under the conditions below. The benches drive
the input and the reference through the source impedances given here.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Parameter
     - Min
     - Typ
     - Max
     - Notes
   * - Analog supply vdda
     - 1.71 V
     - 1.8 V
     - 1.89 V
     -
   * - Logic supply vddd
     - 1.71 V
     - 1.8 V
     - 1.89 V
     - follows vdda
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
     -
   * - Input, differential
     - -0.6 V
     -
     - 0.6 V
     - around 0.9 V, through 1 kOhm
   * - Reference vrefp, vrefn
     -
     - 1.2 V, 0.6 V
     -
     - through 50 ohm
   * - Bias current ibias
     -
     - 10 uA
     -
     -
   * - Clock clk
     -
     - 7 MHz
     -
     - duty 48 to 52 %
   * - Conversion rate
     -
     - 1 MS/s
     -
     - seven clock periods
   * - LSB
     -
     - 1.172 mV
     -
     - 1.2 V / 1024

The figures of section 5 are taken at the four corners below. vddd follows
vdda at each of them.

=========  =======  ======  =======  ==========
Corner     Process  Supply  Temp     Res, cap
=========  =======  ======  =======  ==========
tt         tt       1.8 V   27 C     typical
ss_cold    ss       1.71 V  -40 C    high
ff_hot     ff       1.89 V  125 C    low
ss_hot     ss       1.71 V  125 C    high
=========  =======  ======  =======  ==========

5. Results
==========

Every figure below names its source and its run. A figure from the model
comes from the real-number model of the stages in Icarus, and a schematic
figure from ngspice on the xschem and SPICE netlists. An extracted figure
comes from ngspice with the drawn mdac_core simulated from its extraction,
while the blocks that are not drawn stay schematics. Each value is the worst
over the four locked corners (tt, ss_cold, ff_hot and ss_hot) unless its
row names fewer. Unless a row says otherwise, the run is CI 7d450f7,
``signoff run`` of signoff/mdac_core.toml and signoff/spipwl.toml in .ci/run
on a clean clone of commit 7d450f7 with an empty HOME, which ended SIGNOFF
PASS on the first and SIGNOFF OPEN on the second, whose one open item is the
project's own row calibration_floor (section 6).

5.1 Converter
-------------

The rows of the specification are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 14 18 26 12 8

   * - Row
     - Limit
     - Value
     - Corner of the value
     - Source
     - Run
   * - convert_tt, worst code error
     - at most 2 LSB
     - 1 LSB
     - tt
     - extracted
     - CI 7d450f7
   * - convert, worst code error
     - at most 3 LSB
     - 1 LSB
     - every corner
     - extracted
     - CI 7d450f7
   * - power while converting
     - at most 1.0 mW
     - 0.6166 mW
     - tt
     - extracted
     - CI 7d450f7
   * - offset, sigma of 30 samples
     - at most 3.0 mV
     - 1.38 mV
     - tt, 30 seeds
     - extracted
     - CI 7d450f7
   * - pm_diff
     - at least 60 deg
     - 90.2 deg
     - ff_hot (tt 92.7, ss_cold 98.8, ss_hot 95.8)
     - extracted
     - CI 7d450f7
   * - pm_cm
     - at least 50 deg
     - 110.5 deg
     - ss_cold (tt 112.1, ff_hot 133.5, ss_hot 110.9)
     - extracted
     - CI 7d450f7
   * - startup, common-mode error 4 us after the ramp
     - at most 20 mV
     - 13.4 mV
     - ss_hot (tt 7.9, ss_cold 11.8, ff_hot 6.2)
     - extracted
     - CI 7d450f7
   * - inl
     - at most 1 LSB
     - 0.877 LSB
     - tt (ss_cold 0.811, ff_hot 0.725, ss_hot 0.800)
     - model
     - CI 7d450f7
   * - sndr
     - at least 56 dB
     - 58.16 dB
     - ss_hot (tt 58.87, ss_cold 58.31, ff_hot 58.59)
     - model, noise estimated
     - CI 7d450f7
   * - residue, model against transistors
     - at most 2 mV
     - 0.565 mV
     - ff_hot (tt 0.564, ss_cold 0.511, ss_hot 0.429)
     - model, extracted
     - CI 7d450f7
   * - sfdr (stretch)
     - at least 72 dB
     - 70.34 dB (miss)
     - ss_cold (tt 71.91, ff_hot 73.40, ss_hot 72.66)
     - model
     - CI 7d450f7
   * - inl_fine (stretch)
     - at most 0.5 LSB
     - 0.877 LSB (miss)
     - tt
     - model
     - CI 7d450f7
   * - logic_bench
     - 0 failures
     - 0
     - no corner (Icarus)
     - RTL
     - CI 7d450f7
   * - logic_reset
     - 0 unknown outputs
     - 0
     - no corner (Icarus)
     - RTL
     - CI 7d450f7
   * - route
     - 0 violations
     - 0
     - flow
     - routed gates
     - CI 7d450f7
   * - setup_slack
     - at least 0 ns
     - 39.455 ns
     - slow and fast Liberty, 5 % derate
     - flow
     - CI 7d450f7
   * - hold_slack
     - at least 0 ns
     - 0.031 ns
     - slow and fast Liberty, 5 % derate
     - flow
     - CI 7d450f7

Each model figure is the worst of the nominal stage set and three fixed-seed
mismatch sets. The nominal set and seed101 train on 40 evenly spaced levels,
and seed102 and seed103 on 40 uneven levels in shuffled order whose monitor
codes carry a smooth INL of 0.3 monitor codes. The INL and DNL are read by
code density with the end codes 0 and 1023, and every code was produced at
every corner and set. The table below gives the calibration's gain at each
corner, the worst set before calibration (its records recovered with the
ideal vector) against the worst set after it. The SFDR is that of the set
with the worst SFDR after calibration, before and after.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 12 12 12 12 14

   * - Corner
     - Gain error of the stage
     - INL before (LSB)
     - INL after (LSB)
     - SNDR before (dB)
     - SNDR after (dB)
     - SFDR before / after (dB)
     - Offset against the monitor (LSB)
   * - tt
     - 0.581 %
     - 1.881
     - 0.877
     - 55.39
     - 58.87
     - 59.41 / 71.91
     - 3.02
   * - ss_cold
     - 0.547 %
     - 2.028
     - 0.811
     - 54.34
     - 58.31
     - 60.88 / 70.34
     - 2.85
   * - ff_hot
     - 0.693 %
     - 2.448
     - 0.725
     - 53.26
     - 58.59
     - 56.21 / 73.40
     - 3.17
   * - ss_hot
     - 0.685 %
     - 2.534
     - 0.800
     - 52.95
     - 58.16
     - 54.95 / 72.66
     - 2.96

The gain error is the convert bench's, the worst of the three sub-ranges of
stage A on the extracted core. The offset is that of the calibrated transfer
against the monitor's, the worst set, and comes from centring the code range
in the converter's own range (section 1.1); the gain error of the calibrated
transfer is within 0.041 %. The calibration's floor, the INL after
calibration of two rings whose stages are free of error, reads 0.143, 0.125,
0.445 and 0.479 LSB at tt, ss_cold, ff_hot and ss_hot, against an aim of
0.25 LSB (section 6). The SNDR of the model is an estimate, because ngspice
devices are silent in transient and the model takes its noise from .noise.
The flow put the sequencer and the calibration unit through Yosys and the
stock OpenROAD flow for sky130hd.

5.2 Blocks
----------

The project's own rows on the blocks and the calibration are listed below,
all from run CI 7d450f7.

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 20 12

   * - Row
     - Limit
     - Value
     - Corner of the value
     - Source
   * - stage_dispersion
     - at most 0.3 mV
     - 0.159 mV
     - ss_hot (tt 0.095, ss_cold 0.075, ff_hot 0.078)
     - extracted
   * - settling
     - at most 0.05 mV
     - 0.0466 mV
     - ff_hot (tt 0.0149, ss_cold 0.0437, ss_hot 0.0351)
     - extracted
   * - startup_judge_time
     - 5 us
     - 5 us
     - every corner
     - extracted
   * - frontend_ron
     - at most 270 ohm
     - 123 ohm
     - ss_cold
     - schematic
   * - track_break
     - at least 0.3 ns
     - 0.69 ns
     - ff_hot
     - schematic
   * - track_edge
     - at most 1 ns
     - 0.78 ns
     - ss_hot
     - schematic
   * - comparator_decision
     - at most 2 ns
     - 0.89 ns
     - ss_cold
     - schematic
   * - comparator_threshold
     - at most 30 mV
     - 9.0 mV
     - ff_hot
     - schematic
   * - comparator_mismatch
     - at most 150 mV
     - 38.1 mV
     - tt, sample 17 of 30
     - schematic
   * - nonoverlap_min, nonoverlap_max
     - 1.5 to 3 ns
     - 1.76, 2.89 ns
     - ff_hot, ss_cold
     - schematic
   * - early_lead_min, early_lead_max
     - 0.5 to 1 ns
     - 0.56, 0.96 ns
     - ff_hot, ss_hot
     - schematic
   * - sequencer_rtl, sequencer_gate, sequencer_reset
     - 0
     - 0, 0, 0
     - no corner
     - RTL and gates, Icarus
   * - sndr_nominal
     - at least 56 dB
     - 59.0 dB
     - tt, nominal stages
     - model
   * - end_codes_lost
     - 0
     - 0
     - every corner, four sets
     - model
   * - cal_fail_good
     - 0
     - 0
     - every corner, four sets
     - model
   * - calibration_floor
     - at most 0.25 LSB
     - 0.479 LSB (miss)
     - ss_hot (tt 0.143, ss_cold 0.125, ff_hot 0.445)
     - model

5.3 Drawn core
--------------

The drawn mdac_core passed KLayout and Magic DRC and LVS in run CI 7d450f7.
Its own figures from that run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - Value
     - Source
   * - Distance between the centroids of C1 and C2
     - at most 0.5 um
     - 0 um
     - layout
   * - C1 and C2 with the extracted coupling
     -
     - 520.57 fF, 520.61 fF
     - extracted
   * - Ratio error of C1 and C2
     -
     - -0.037 %
     - extracted
   * - Wiring on the summing nodes sump, sumn
     -
     - 96.81 fF, 106.98 fF
     - extracted
   * - Area
     - about 150 x 120 um in the plan
     - 227.0 x 134.4 um (30501 um2), missed
     - layout

5.4 Model plots
---------------

The plots below are drawn by ``make inl_png``, ``make spectrum_png`` and
``make residue_png`` from the files that the model bench wrote into its run
folder at tt in run CI 7d450f7 (``make plots PLOT_RUN=`` that run's
build/signoff/spipwl/spec/model/tt). The codes of the INL plot and the
spectrum are those of the calibration unit after its calibration had ended.

.. figure:: inl.png
   :width: 100%

   DNL and INL after calibration of the worst mismatch set (model, run CI
   7d450f7, tt).

.. figure:: spectrum.png
   :width: 100%

   Output spectrum of the near-Nyquist sine at -1 dBFS after calibration
   (model, run CI 7d450f7, tt).

.. figure:: residue.png
   :width: 100%

   Stage residue of the transistors against the model at 64 inputs (run CI
   7d450f7, tt).

5.5 Model
---------

The model is a real-number SystemVerilog stage (model/stage.sv) that solves
Vo = (2 + D + h(Vo)) (Vi - Vd (1 + D) / (2 + D) + delta) by fixed-point
iteration and settles the result for one amplify phase with the stage's time
constant and slew rate. The model bench writes its parameters at each corner
from block simulations of the extracted mdac_core and the schematic leaves:
the capacitances from the MIM units and the extracted summing-node wiring,
the OTA's DC transfer in its amplify load, the reference at the core, the
comparator thresholds with the ladder, the settling from the charge-shared
start, the front end's tracking delay and the noise from .noise. The noise
is an estimate. Stages A and B take unequal capacitor ratios, offsets and
thresholds from three fixed-seed mismatch runs, and inl and sndr are the
worst over these sets and the nominal one. The parameters of the nominal
stage at each corner (run CI 7d450f7) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
   * - Feedback capacitance (fF)
     - 519.7
     - 586.4
     - 457.5
     - 586.4
   * - Summing-node total (fF)
     - 1519
     - 1660
     - 1396
     - 1635
   * - Feedback factor
     - 0.3421
     - 0.3532
     - 0.3277
     - 0.3587
   * - Stage gain, capacitors
     - 1.9989
     - 1.9990
     - 1.9988
     - 1.9990
   * - OTA DC gain (dB)
     - 56.0
     - 56.1
     - 55.0
     - 54.1
   * - Comparator thresholds (mV)
     - +134.0, -149.9
     - +106.7, -152.7
     - +137.9, -159.9
     - +125.0, -153.0
   * - Time constant (ns)
     - 4.86
     - 6.90
     - 9.71
     - 9.13
   * - Slew rate (V/us)
     - 147
     - 170
     - 112
     - 91
   * - Sampled noise, input referred (uV rms)
     - 77.7
     - 60.6
     - 95.1
     - 84.3
   * - Amplify noise, output (uV rms)
     - 217
     - 228
     - 250
     - 259
   * - Tracking delay (ns)
     - 2.27
     - 2.46
     - 2.09
     - 2.52

The time constant here is the model's, fitted to the settling deck's error
at 15 and 30 ns into amplify, slewing included; the loop bench's small-signal
figure is 4.61, 3.22, 5.33 and 5.57 ns at the same corners.

6. Misses
=========

The figures and parts below are not met or not built. Each of them stands
in signoff/pending. Every row of the specification that gates is met at the
four corners in run CI 7d450f7, and so is every row of the project's own but
calibration_floor. The two stretch rows are printed as misses.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Miss
   * - calibration_floor
     - 0.479 LSB at ss_hot and 0.445 LSB at ff_hot against an aim of
       0.25 LSB (model), where the same records recovered with the ideal
       vector read 0.272 to 0.377 LSB. An ordinary conversion resolves half
       an LSB, which sets the rest (design failure note 61, with the
       attempts of notes 54 to 56 and 62 to 65).
   * - calibration_sweep
     - worst INL over eight stage sets on both patterns at most 0.75 LSB, an
       aim: 1.020 LSB at ff_hot on one ring of 72, and 20 rings above
       0.75 LSB, in ``make model_sweep`` on commit 7d450f7 outside CI
       (doc/crossings.rst, section 6).
   * - stretch_sfdr
     - 70.34 dB at ss_cold against the stretch goal of 72 dB (model). The
       largest spur comes from the calibration's vector (design failure
       note 42).
   * - stretch_inl_fine
     - 0.877 LSB at tt against the stretch goal of 0.5 LSB (model)
   * - power_aim
     - 0.6166 mW at tt, over the 0.615 mW of the OTA before it was made
       lean. The row power (at most 1.0 mW) is met.
   * - power_split
     - no bench prints the power split by block; only the whole
       converter's 0.6166 mW at tt is measured.
   * - ci_wall_minutes
     - CI took 30.9 minutes on eight cores against the 30 aimed at.
   * - mdac_core_area
     - 227.0 x 134.4 um against the plan's budget of about 150 x 120 um.
       Three floor plans on one wiring scheme gave 38912, 30111 and
       25534 um2 (design failure notes 36 and 39). The budget needs another
       wiring scheme.
   * - background_calibration
     - calibration interleaved with conversion is left to later work
