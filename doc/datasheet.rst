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

The OTAs are biased lean, so their gain falls near the edges of the swing.
The calibration unit fits a gain and an offset to each sub-range of each
stage from 40 reference codes of the chip's 12-bit monitor converter, and
recovers the 10-bit code from the 19-bit raw redundant code. The final bit
stands for +-Vref/4 of the last residue, and the code is floor(x + 512)
clipped to 0 to 1023.

One conversion takes seven periods of the 7 MHz clock. While start is high
the converter converts frame after frame, and done is high for one clock
period when code[9:0] and raw[18:0] of a conversion are valid. A conversion
in progress always completes. With start low the sequencer waits in
tracking, and rst_n returns it there. Each rising edge of cal_en starts one
calibration, and code[9:0] keeps the previous correction until the new one
is complete. The adaptation pauses in every clock in which a conversion is
recovered (5 of the 7 clocks of a frame), so it runs about 3.5 times faster
with start low. A calibration of 4087 to 4096 evaluations took 1.02 million
clocks (146 ms) with start low in the ring runs of the model bench at tt (CI
9a04537).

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
224.1 x 134.4 um. The capacitor array with its ring of dummies is at the top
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
     - Converts frame after frame while high
   * - cal_en
     - digital in
     - Asynchronous, each rising edge starts one calibration
   * - mon_code[11:0]
     - digital in
     - Monitor reference code, clip(floor((vin / 1.2 V + 0.5) x 4096), 0,
       4095), stable while mon_valid is high
   * - mon_valid
     - digital in
     - Asynchronous, each rising edge during a calibration pairs mon_code
       with the next sampling instant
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
       garbled pairs, or with all monitor codes equal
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

The figures of section 5 are taken at the three corners below. vddd follows
vdda at each of them.

=========  =======  ======  =======  ==========
Corner     Process  Supply  Temp     Res, cap
=========  =======  ======  =======  ==========
tt         tt       1.8 V   27 C     typical
ss_cold    ss       1.71 V  -40 C    high
ff_hot     ff       1.89 V  125 C    low
=========  =======  ======  =======  ==========

5. Results
==========

Every figure below names its source and its run. A figure from the model
comes from the real-number model of the stages in Icarus, and a schematic
figure from ngspice on the xschem and SPICE netlists. An extracted figure
comes from ngspice with the drawn mdac_core simulated from its extraction,
while the blocks that are not drawn stay schematics. Each value is the worst
over the corners that its row covers. The runs are named in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Run
     - What was run
   * - CI c7f845b
     - ``signoff run`` of signoff/spipwl.toml and signoff/mdac_core.toml in
       .ci/run on a clean clone of commit c7f845b, which ended SIGNOFF OPEN
       (every failing row on the pending list) and SIGNOFF PASS
   * - model 7b409d4
     - ``signoff sim signoff/spipwl.toml model`` at tt, ss_cold and ff_hot,
       outside CI, on the tree of commit 7b409d4 (the merged model and
       calibration unit)
   * - logic 7b409d4
     - ``signoff sim signoff/spipwl.toml logic``, outside CI, on the same
       tree
   * - flow 5ce3561
     - ``make flow`` on the tree of commit 5ce3561 (the merged calibration
       unit and sequencer), outside CI
   * - model_nominal 954026a
     - ``signoff sim signoff/spipwl.toml model_nominal`` at tt, outside CI,
       on the tree of commit 954026a

5.1 Converter
-------------

The rows of the specification are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 14 20 22 12 8

   * - Row
     - Limit
     - Value
     - Corner of the value
     - Source
     - Run
   * - convert_tt, worst code error
     - at most 2 LSB
     - 0 LSB
     - tt
     - extracted
     - CI c7f845b
   * - convert, worst code error
     - at most 3 LSB
     - 1 LSB
     - ss_cold (tt 0, ff_hot 0)
     - extracted
     - CI c7f845b
   * - power while converting
     - at most 1.0 mW
     - 0.608 mW
     - tt
     - extracted
     - CI c7f845b
   * - offset, sigma of 30 samples
     - at most 3.0 mV
     - 1.62 mV
     - tt, 30 seeds
     - extracted
     - CI c7f845b
   * - pm_diff
     - at least 60 deg
     - 89.7 deg
     - ff_hot
     - extracted
     - CI c7f845b
   * - pm_cm
     - at least 50 deg
     - 106.0 deg
     - tt
     - extracted
     - CI c7f845b
   * - startup, common-mode error 4 us after the ramp
     - at most 20 mV
     - 13.8 mV
     - ss_cold (tt 1.3, ff_hot 9.6)
     - extracted
     - CI c7f845b
   * - inl
     - at most 1 LSB
     - 0.965 LSB
     - ff_hot (tt 0.883, ss_cold 0.934)
     - model
     - CI 9a04537
   * - sndr
     - at least 56 dB
     - 57.29 dB
     - ss_cold (tt 58.67, ff_hot 58.39)
     - model, noise estimated
     - CI 9a04537
   * - residue, model against transistors
     - at most 2 mV
     - 1.548 mV
     - ff_hot (tt 0.937, ss_cold 0.747)
     - model and extracted
     - CI 9a04537
   * - sfdr (stretch)
     - at least 72 dB
     - 67.19 dB, missed
     - ss_cold (tt 71.71, ff_hot 71.09)
     - model
     - CI 9a04537
   * - inl_fine (stretch)
     - at most 0.5 LSB
     - 0.965 LSB, missed
     - ff_hot
     - model
     - CI 9a04537
   * - logic_bench
     - 0 failures
     - 0 of 126800 checks
     - no corner
     - logic, Icarus
     - logic 7b409d4
   * - logic_reset
     - 0 unknown outputs
     - 0
     - no corner
     - logic, Icarus
     - logic 7b409d4
   * - route
     - 0 violations
     - 0
     - no corner
     - flow
     - flow 610fb1b
   * - setup_slack
     - at least 0 ns
     - 39.429 ns
     - slow (fast 41.451)
     - flow
     - flow 610fb1b
   * - hold_slack
     - at least 0 ns
     - 0.006 ns
     - fast (slow 0.543)
     - flow
     - flow 610fb1b

Each model figure is the worst of the nominal stage set and three fixed-seed
mismatch sets. Every calibration ended within its 4096 evaluations. Before
calibration the worst INL was 0.826, 1.054 and 1.169 LSB at tt, ss_cold and
ff_hot. After calibration the converter loses up to 3 end codes (code 0 and
its neighbours, or code 1023), because the search leaves the overall offset
free, and the code density takes the codes reached as its end codes (design
failure note 32). The INL after calibration moved by 0.24 LSB between two
noise draws of one stage set at tt (ring runs outside the bench), so the
margin at ff_hot is small. The SNDR of the model is an estimate, because ngspice devices are silent in
transient and the model takes its noise from .noise. The flow runs outside
CI, and its rows stand in the pending list with the run above.

5.2 Blocks
----------

The project's own rows on the blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 20 12 10

   * - Row
     - Limit
     - Value
     - Corner of the value
     - Source
     - Run
   * - stage_dispersion
     - at most 0.3 mV
     - 0.240 mV
     - ff_hot
     - extracted
     - CI c7f845b
   * - settling
     - at most 0.05 mV
     - 0.074 mV, missed
     - ss_cold
     - extracted
     - CI c7f845b
   * - startup_judge_time
     - 5 us
     - 5 us
     - every corner
     - extracted
     - CI c7f845b
   * - frontend_ron
     - at most 270 ohm
     - 123 ohm
     - ss_cold
     - schematic
     - CI c7f845b
   * - track_break
     - at least 0.3 ns
     - 0.69 ns
     - ff_hot
     - schematic
     - CI c7f845b
   * - track_edge
     - at most 1 ns
     - 0.55 ns
     - ff_hot
     - schematic
     - CI c7f845b
   * - comparator_decision
     - at most 2 ns
     - 0.89 ns
     - ss_cold
     - schematic
     - CI c7f845b
   * - comparator_threshold
     - at most 30 mV
     - 9.0 mV
     - ff_hot
     - schematic
     - CI c7f845b
   * - comparator_mismatch
     - at most 150 mV
     - 38.1 mV
     - tt, sample 17 of 30
     - schematic
     - CI c7f845b
   * - nonoverlap_min, nonoverlap_max
     - 1.5 to 3 ns
     - 1.65, 2.80 ns
     - ff_hot, ss_cold
     - schematic
     - CI c7f845b
   * - early_lead_min, early_lead_max
     - 0.5 to 1 ns
     - 0.54, 0.92 ns
     - ff_hot, ss_cold
     - schematic
     - CI c7f845b
   * - sequencer_rtl, sequencer_gate, sequencer_reset
     - 0
     - 0, 0, 0
     - no corner
     - RTL and gates, Icarus
     - CI c7f845b
   * - sndr_nominal
     - at least 56 dB
     - 58.87 dB
     - tt, nominal stages
     - model
     - model_nominal 954026a

5.3 Drawn core
--------------

The drawn mdac_core passed KLayout and Magic DRC and LVS in run CI c7f845b.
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
     - 520.64 fF, 520.68 fF
     - extracted
   * - Ratio error of C1 and C2
     -
     - -0.043 %
     - extracted
   * - Wiring on the summing nodes sump, sumn
     -
     - 123.4 fF, 136.0 fF
     - extracted

5.4 Model plots
---------------

The plots below are drawn by ``make inl_png``, ``make spectrum_png`` and
``make residue_png`` from the files that the model bench wrote into its run
folder at tt (`signoff sim` of the model bench on commit 4bd3b0a, run model
4bd3b0a). The codes of the INL plot and the spectrum are those of the
calibration unit after its calibration had ended.

.. figure:: inl.png
   :width: 100%

   DNL and INL after calibration of the worst mismatch set (model, run
   model 4bd3b0a, tt).

.. figure:: spectrum.png
   :width: 100%

   Output spectrum of the near-Nyquist sine at -1 dBFS after calibration
   (model, run model 4bd3b0a, tt).

.. figure:: residue.png
   :width: 100%

   Stage residue of the transistors against the model at 64 inputs (run
   model 4bd3b0a, tt).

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
stage at each corner (run model 7b409d4) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Feedback capacitance (fF)
     - 519.7
     - 586.4
     - 457.5
   * - Summing-node total (fF)
     - 1735
     - 1874
     - 1630
   * - Feedback factor
     - 0.2995
     - 0.3129
     - 0.2808
   * - Stage gain
     - 1.9989
     - 1.9990
     - 1.9987
   * - OTA DC gain (dB)
     - 68.6
     - 66.6
     - 65.9
   * - Comparator thresholds (mV)
     - +134.0, -149.9
     - +106.7, -152.7
     - +137.9, -159.9
   * - Time constant (ns)
     - 6.10
     - 7.04
     - 7.73
   * - Slew rate (V/us)
     - 143
     - 175
     - 122
   * - Sampled noise, input referred (uV rms)
     - 76.9
     - 60.5
     - 94.5
   * - Amplify noise, output (uV rms)
     - 228
     - 235
     - 263
   * - Tracking delay (ns)
     - 2.24
     - 2.44
     - 2.09

6. Misses
=========

The rows and parts below are not met or not built. Each of them stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row or part
     - Miss
   * - route, setup_slack, hold_slack
     - not run in CI, because the flow takes 51.3 CPU minutes and its hold
       margin is 0.006 ns. The run flow 610fb1b routed with 0 violations,
       39.429 ns of setup slack and 0.006 ns of hold slack, so these rows are
       met outside CI only.
   * - settling
     - 0.074 mV against at most 0.05 mV at ss_cold on the extracted core,
       run CI c7f845b. More bias current settles ss_cold but compresses the
       residue at ff_hot past the 0.3 mV dispersion budget.
   * - mdac_core_area
     - 252.0 x 154.4 um against an area budget of about 150 x 120 um
   * - crossings_stage
     - settling error 0.055 mV at ss, 1.71 V, 125 C on the extracted core
       against at most 0.05 mV (outside CI)
   * - crossings_clkgen
     - non-overlap 1.43 ns at ff, 1.89 V, -40 C against at least 1.5 ns, and
       3.09 ns with an early lead of 1.18 ns at ss, 1.71 V, 125 C against at
       most 3 ns and 1 ns (outside CI)
   * - ci_cpu_minutes, ci_wall_minutes
     - 266.1 CPU minutes against the 240 aimed at, and 62.8 minutes on eight
       cores against the 30 aimed at, run CI 9a04537, on a machine shared
       with two flow runs for half of that time
   * - background_calibration
     - calibration interleaved with conversion is left to later work
