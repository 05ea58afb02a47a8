=============================
spipwl design review findings
=============================

1. Plan review
==============

The plan was reviewed before design work by reviewers who read only the
requirements and the plan. Each finding below names the failing case, its
severity, the change made and the test or run that covers it. A finding whose
covering part is not built yet names that part, and the part stands in
signoff/pending until it lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Regular-threshold transmission gates near mid-rail at ss, -40 C, 1.71 V
       are kilohms and signal dependent, so the tracking delay moves by about
       1.7 ns and HD3 reaches -58 dBc at 490 kHz.
     - serious
     - Every gate that passes 0.6 to 1.2 V, vcm, vcmi or vrefp uses
       nfet_01v8_lvt and pfet_01v8_lvt (cell tg). On-resistance spread of
       the front-end switch is budgeted at 270 ohm.
     - frontend bench, row frontend_ron at every corner. The model's
       front-end term comes with the model.
   * - R2
     - Recovery that takes the final residue as +-Vref/2 merges raw codes
       into 1.035 LSB bins, so about 35 codes go missing.
     - serious
     - The final bit stands for +-Vref/4, the recovered value keeps its
       fraction, and code = floor(x + 512) clipped to 0 to 1023.
     - tests/recovery.test (ideal and uneven stages recovered within 0.3
       LSB over 4001 inputs), convert bench. The sweep of every code in the
       logic bench comes with the calibration unit.
   * - R3
     - Quantisation, thermal noise and 0.5 mV of distortion sum to 55.25 dB
       at -1 dBFS, under the SNDR limit.
     - serious
     - Residual distortion budgeted at 0.2 mV rms (dispersion residual at
       most 0.3 mV per sub-range), test sine at -1 dBFS.
     - convert bench prints the fit residual of each sub-range. The shares
       of the SNDR row come with the model.
   * - R4
     - In the amplify phase the summing nodes and the cmfb node have no DC
       path, so .op places them through gmin and the margins belong to
       another circuit.
     - serious
     - Bench-only DC paths (1 kH to vcmi, a servo through an inductor on the
       cmfb node) and a bench failure unless the operating point sits within
       10 mV of vcm and vcmi.
     - loop bench (op_cm_error_mv, op_sum_error_mv beside pm_diff, pm_cm).
   * - R5
     - A 2 mV stage offset gives 2.98 mV converter sigma, so the 30-sample
       row passes or fails on the seed.
     - serious
     - Stage offset sigma budget 1.65 mV (input pair at most 1.05 mV,
       top-plate injection at most 0.5 mV).
     - offset bench, 30 samples at typical, stage offsets printed for each
       sample.
   * - R6
     - A cmfb that refreshes only while converting leaves the output common
       mode 0.3 V off after power-up, so the first conversions clip.
     - serious
     - The cmfb switches run from the free-running phases ph1 and ph2 in
       every sequencer state. The outputs are shorted while a stage samples.
     - startup bench on adc_core with clkgen and the synthesised sequencer,
       reset held through the ramp. The convert bench judges the first
       conversion after start in every run.
   * - R7
     - Calibration stops at its own noise floor and keeps its last vector.
     - serious
     - Unrounded metric, best vector kept and loaded, bound from the model,
       cal_fail output.
     - logic bench cases with a noisy training set (4096 evaluations, count
       run out, cal_fail set) and with the count running out just after a
       jump (1105 evaluations, best vector loaded). The bound starts at 4
       LSB, below the metric that the search reaches with 40 noisy pairs,
       and cal_fail marks a best metric above 8 LSB (design failure notes,
       items 27 and 32). Row inl of the model bench judges the result.
   * - R8
     - Feedback factor 0.46 is not reachable with the input pair that the
       offset budget needs, and settling starts from the charge that the
       next stage still holds.
     - serious
     - beta about 0.33, load 1.5 pF, gm at least 0.83 mS, settling budget
       from the charge-shared start, one non-overlap range of 1.5 to 3 ns,
       and stage B samples A's shorted outputs through the idle window.
     - convert bench (stage residue and conversions from start), clkgen
       bench rows nonoverlap_min and nonoverlap_max.
   * - R9
     - cal_unit without clock or reset starts unknown.
     - minor
     - cal_unit gets clk and rst_n, and reset loads the ideal vector.
     - Row logic_reset (0 unknown outputs after reset).
   * - R10
     - mon_valid before the first conversion pairs with the reset raw code.
     - minor
     - Superseded by case 2 of the second review below.
     - logic bench case with mon_valid before the first conversion.
   * - R11
     - The INL budget did not close with the first recovery.
     - serious
     - Recovery of R2 and an INL budget of 0.72 LSB.
     - tests/recovery.test, and the model's inl row after calibration
       (design failure note 35 gives its margin).
   * - R12
     - Bench run times were several times too low, and a whole converter
       with a 2300-transistor sequencer does not fit CI.
     - serious
     - Lean sequencer (43 kit cells, 978 transistors) and clock generator
       (50 cells, 318 transistors, since grown to 47 cells and 458
       transistors with RC delay lines, note 37), offset on the analog path with
       bench-driven controls, conversions split into parallel runs, and
       every bench's run time recorded.
     - README table of results (run time of each bench).
   * - R13
     - No budget for reference settling.
     - minor
     - The benches drive vrefp and vrefn through 50 ohm, and adc_core
       decouples them on chip.
     - convert bench.
   * - R14
     - No evaluation count for the adaptation.
     - minor
     - At least 4096 evaluations.
     - logic bench, which prints the evaluations of each case (1, 4096, 4096
       and 1105), and the model bench, which prints the worst count of its
       ring runs (model.cal_evaluations).
   * - R15
     - Recovery throughput not stated.
     - minor
     - Two multiply-adds a clock.
     - logic bench converting back to back (done 6 clock periods after
       raw_done), and the flow bench of CI (rows route, setup_slack and
       hold_slack at 7 MHz with the 5 % derate).

2. Second review
================

A second reading of the plan found the cases below. Each one held for the
plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - Failing case
     - Change
     - Covered by
   * - 1
     - done rises when the raw code is complete, before the calibrated code
       of the same conversion exists, so code and raw belong to different
       conversions.
     - The sequencer's flag is raw_done and stays inside the converter. The
       done pin will be driven by the calibration unit once recovery ends,
       with code and a held copy of raw from the same conversion.
     - logic bench (code and raw_held checked against the same
       conversion).
   * - 2
     - Pairing a monitor code with the next conversion that starts tracking
       skips the conversion meant for it when start is low between
       conversions.
     - Each monitor code pairs with the first sampling instant after its
       mon_valid, whether start is low or high. The sequencer will bring the
       sampling instant to the calibration unit.
     - logic bench. The unit takes the falling edge of track as the sampling
       instant, and mon_valid must rise at least 4 clocks before it.
   * - 3
     - start, cal_en and mon_valid arrive asynchronously, and a long
       mon_valid read as a level fills the 40 pairs from a few levels.
     - start passes two synchronising flops in the sequencer. cal_en and
       mon_valid get the same, and one pair is taken per rising edge of
       mon_valid.
     - sequencer testbench (asynchronous start). Logic bench with start,
       cal_en and mon_valid changing away from the clock edge and mon_valid
       held for many frames.
   * - 4
     - The model's stages are identical and free of comparator error, so a
       unit that applies stage A's vector to B's cycles still passes.
     - Stages A and B get unequal capacitor ratios, offsets and comparator
       thresholds from fixed-seed block mismatch runs, and the worst INL and
       SNDR over several sets is reported.
     - model bench: three fixed-seed mismatch sets at every corner, worst
       inl and sndr over them (CI run of 7b409d4), and the logic fault
       (stage A's vector in stage B's cycles) caught by logic_bench.
   * - 5
     - With cal_en held high the end of a calibration may never be visible.
     - Each rising edge of cal_en starts one calibration. cal_busy rises with
       it and falls when the vector is loaded or the pairs are discarded.
     - logic bench (cal_en held high, cal_en falling before 40 pairs).

3. Changes from the plan
========================

The first cut departs from the plan in the points below. They change no
limit. They have not yet had a review by readers outside the design.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason
   * - The cmfb refreshes while its stage amplifies and shares while the
       stage samples with its outputs shorted.
     - The refresh capacitors (twice the sense capacitors, for a fast start)
       then never load an amplify phase. The loop bench holds the cmfb in
       refresh during amplify to match.
   * - The cmfb has a second phase pair (ph_sh, ph_sh_b) beside ph_ref.
     - Refresh and share run from the two non-overlapping free phases, so
       the capacitors never connect vcm to an output.
   * - The ladder has a vssa port.
     - The resistor bodies and the MIM decoupling need the substrate.
   * - Comparator outputs are both low while the strobe is low, and the
       decoder closes a DAC switch only on a positive decision.
     - A missing or slow decision leaves every DAC switch open instead of
       applying the previous level (plan Section 3).
   * - The sequencer's flag is raw_done, and the converter has no done pin
       yet.
     - Case 1 of the second review: the done pin belongs to the calibration
       unit.
   * - The calibration metric measures each point against the line through
       the point of least monitor code with the monitor's slope, not the
       line through both end points.
     - The two-point line left the overall gain free, and the search
       stretched the transfer by several percent (design failure note 27).
   * - A kept step doubles for the next trial in the same direction, and a
       failed long step falls back to one unit.
     - With unit steps the search needed up to 2150 evaluations to reach
       its floor on a mismatch set (design failure note 32). The smallest
       step is still the plan's unit.
   * - The search bound starts at 4 LSB, below the metric of an exact fit,
       and cal_fail marks a best metric above 8 LSB.
     - A bound above the reachable metric stopped the search at its first
       crossing with no gain in INL (design failure note 32).
   * - The clock generator's lead and gap delays are RC sections of
       res_high_po and nfet gates between kit cells, where the plan has kit
       cells alone.
     - Chains of kit cells spread 2.16 to 1 over the crossings, more than
       the 2 to 1 of the non-overlap window (design failure note 37).
   * - Training conversions run in frames of nine clock periods with
       thirteen 1.5-bit cycles, which the calibration unit asks the
       sequencer for.
     - Each training point of one ordinary conversion was up to 0.5 LSB off
       its monitor code, more than the error that the calibration removed
       (review finding G1). Ordinary conversions keep nine cycles and the
       final bit in seven periods.
   * - The metric measures each point against the monitor's own line, four
       monitor codes per LSB through mid-scale, and not against the line
       through the end points of the training points.
     - A line through the end points leaves the overall gain free, and the
       search stretched the transfer by several percent. The end points of
       the monitor's transfer give the line.
   * - The calibration centres the code range between the recoveries of the
       two saturated raw codes.
     - The converter's range is only a few codes wider than full scale, so
       codes 0 and 1023 are produced only if the code range sits in the
       middle of it (design failure note 66).
   * - The common-mode feedback drives the OTA's tail, and the triode loads
       sit on a fixed bias.
     - The loads set the low differential gain, and in triode they carried
       too little common-mode gain for the startup row (design failure
       note 52).

4. Review of the first circuit
==============================

The landed first circuit was read and run by reviewers outside the design:
CI on a clean clone, the shortest benches at the crossings of the
specification's ranges, a bias transient, a startup run with its waveform and
CPU trials at tt. Their findings are listed below with the fix and the run or
row that covers each. Figures are from the runs named in the last column or
in doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Stage fit residual 0.64 mV at ff_hot against the 0.3 mV dispersion
       budget (closed-loop time constant 7.4 ns against 5.5 ns).
     - serious
     - Bias headroom moved from the tail to the input pair, which settles
       ff_hot and halves the gain curvature over the swing (failures 9 and
       10). On the drawn core every mirror carries 1.25 times its first
       current with the n-cascode gate about 0.33 V over vcmi, chosen from
       fifteen recorded trials (failure 24). The stage runs settle for ten
       clocks.
     - Row stage_dispersion (convert.fit_residual_mv at most 0.3 mV, every
       corner) and row settling (loop.settling_error_mv at most 0.05 mV,
       every corner), both on the extracted core. Settling missed at ss_cold
       until the second floor plan cut the summing-node wiring (failure 36);
       CI e732ba8 gave 0.0401 mV there.
   * - F2
     - cap_mim_m3_1's met3 bottom plate (c1) sat on the summing nodes.
     - serious once drawn
     - Top plates (c0) on sump, sumn, vcmfb and the refresh nodes of the
       cmfb, in the schematic and the layout.
     - LVS of signoff/mdac_core.toml (top plate first), and the extracted
       summing-node wiring printed by the loop and capacitors benches.
   * - F3
     - CI took 49 minutes and about 300 CPU minutes, and ngspice runs started
       in the background escaped the CPU count.
     - serious
     - The job runner waits for every run and .ci/run prints the CPU minutes
       of the whole run. The conversions run the synthesised sequencer in
       Icarus through d_cosim, the convert bench uses fewer and longer runs,
       and the offset bench reads two short frames.
     - doc/cpu_budget.rst (predicted and measured tables, counting check,
       raw-code comparison of the two sequencers) and the closing line of
       each CI run.
   * - F4
     - The startup figure (18.5 mV at tt) was the amplify-phase common-mode
       step, judged 10 us after the ramp.
     - serious
     - Judged 4 us after the ramp. The step came from the charge that the
       cmfb share switches left on vcmfb. Every cmfb switch is now a minimum
       low-threshold device (failure 11).
     - Rows startup and startup_judge_time (startup.judge_time_us equal to
       5) at every corner. On the schematic core the startup bench gave
       1.75, 9.46 and 7.51 mV. On the drawn core with the bias of failure 24
       it missed at every corner (22.1 to 31.1 mV in the CI run of 97819c4),
       from clock and bottom-plate lines coupled onto vcmfb in the layout.
       vcmfb and the refresh nodes now route clear of them (failure 25):
       1.3, 13.8 and 9.6 mV at tt, ss_cold and ff_hot (startup bench on
       4afcdbe, outside CI).
   * - F5
     - Benches included spice/mdac_core.spice and would have bypassed the
       drawn core.
     - serious once drawn
     - mdac_core is a cell with its layout key, so every bench takes its flat
       extraction from $SIGNOFF_NETLIST. The loop bench opens its loops at
       the input-pair and cmfb-load gates inside that netlist.
     - Loop, convert, offset and startup benches on the extraction (the
       table of results in the README names the netlist of each row).
   * - F6
     - track drove about 1 pF of switch gates from a clkinv_1 with no
       break-before-make between the track and ring pairs.
     - serious
     - The front end drives its four gate lines through buf_4 and clkinv_8
       and enables each pair only once both gate lines of the other have
       crossed mid-supply. final reaches the threshold select through a
       buf_2. The co-simulated sequencer drives only kit cells.
     - Rows track_break (at least 0.3 ns) and track_edge (at most 1 ns) on
       the frontend bench, every corner.
   * - F7
     - At ff, 1.71 V, 125 C with res and cap low the loop bench's operating
       point put vbcm above the supply.
     - serious
     - The second state was the bench's own: its unclamped common-mode servo
       drove the next stage's cmfb node to about 78 V. The servo sources are
       clamped to the supply. The bias alone has one operating point there,
       equal to the end of a supply ramp (failure 12).
     - The loop bench's operating-point check at every corner and at the
       five crossings (doc/crossings.rst).
   * - F8
     - Clock generator non-overlap 1.43 ns at ff, 1.89 V, -40 C, and 3.09 ns
       with an early lead of 1.18 ns at ss, 1.71 V, 125 C.
     - minor
     - The lead and gap lines are two RC sections each, of res_high_po into
       an nfet gate, read by an inv_2, and spread about 1.6 to 1 where the
       kit-cell chains spread 2.16 to 1. The stage switches have clkinv_8
       drivers (failure note 37).
     - clkgen bench at the locked corners in CI, and at the five crossings
       on commit 0099fc9: non-overlap 1.59 to 2.89 ns and lead 0.53 to
       0.96 ns (doc/crossings.rst).
   * - F9
     - The crossings of passives against transistors were not those that
       the locked corners leave out.
     - minor
     - ss 1.71 V -40 C with res and cap low and ff 1.89 V 125 C with res and
       cap high join ss 1.71 V 125 C, ff 1.89 V -40 C and ff 1.71 V 125 C.
     - ``make crossings`` and doc/crossings.rst.
   * - F10
     - A capacitor ratio read from the extracted device lines always equals
       one, so a misplaced unit passes DRC and LVS.
     - serious for the layout fault
     - A row on the distance between the centroids of C1 and C2 from the
       drawn unit positions, with the effective ratio including extracted
       coupling and the kit's ratio spread printed beside it.
     - Row capacitor_centroid of signoff/mdac_core.toml, and its planted
       fault (two units swapped, 28 um between the centroids).
   * - F11
     - A circuit fault inside the drawn core cannot move the model.
     - serious for the faults
     - The model's circuit fault is planted in the ladder, which stays
       schematic and sets the comparator thresholds that the model reads:
       tests/faults/ladder_centre_length.patch draws the two centre
       resistors ten times too long.
     - A [[fault]] of CI on row sndr_nominal, which holds the nominal
       stages at tt (bench model_nominal). In ``signoff sim`` of
       model_nominal at tt on commit 954026a the fault took sndr from
       58.87 to 21.39 dB and inl from 0.840 to 135.9 LSB.
   * - F12
     - The offset bench took each stage gain as 2. The xschem leaves were
       columns of labelled devices. Figures from the drawn core must be
       marked so. measure/convert.tcl shared its name with a bench.
     - minor
     - The offset bench measures both stage gains in the same run. The
       README marks each figure schematic or extracted. measure/convert.tcl
       is now measure/waveform.tcl. Every xschem leaf is redrawn with its
       devices placed as the topology goes and wired, and the datasheet
       marks each figure.
     - Row offset, the README's table of results, doc/datasheet.rst, and
       `make netlist`, which gives the same netlists as before the redraw
       (compared line by line for every leaf).

5. Review of the signed-off converter
=====================================

The converter signed off at commit 65a5041 was read and run by reviewers
outside the design: CI on a clean clone, the convert bench on levels of its
own at tt, ss_cold and two crossings, the offset bench on another mismatch
draw, the model ring on another training pattern and the calibration unit
under bad monitor input. Their findings are listed below with the fix and the
run or row that covers each. The CI figures are those of the run named in the
README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The calibration moved the INL by -0.43 to +0.17 LSB and the SNDR by
       -1.0 to +0.6 dB in the twelve CI runs. Trained on uneven levels in
       shuffled order, 6 of 12 runs read 1.24 to 1.52 LSB after calibration
       against 0.73 to 0.97 before. Each training point was one 10-bit
       conversion, up to 0.5 LSB off its monitor code.
     - serious
     - Training frames of thirteen cycles (two clocks longer, used only for
       training conversions) resolve each point to 1/16 LSB, and each point
       is measured against the monitor's own line. Two training patterns,
       evenly spaced and shuffled uneven levels with a smooth monitor INL,
       in CI and in the sweep.
     - Rows inl and sndr at four corners on two patterns, with the INL and
       SNDR before calibration printed beside them (CI 7d450f7: 1.88 to
       2.53 LSB before, 0.73 to 0.88 after), row calibration_floor and
       ``make model_sweep``. The floor misses its aim of 0.25 LSB at ff_hot
       and ss_hot and stands in signoff/pending (design failure note 61).
   * - G2
     - Stage gain 1.9943 to 1.9945 at tt, so the INL before calibration was
       already within 1 LSB and the calibration had nothing to remove.
     - serious
     - OTA with lower gain from its loads and cascodes (design failure notes 47 and 52), a closed-loop
       gain error of 0.547 to 0.693 % at the four corners.
     - convert.gain_error_pct and convert.sub_bin_width_lsb at every corner,
       loop.gm_us, loop.load_ff and loop.tau_ns, and the INL before
       calibration (model.inl_before_lsb).
   * - G3
     - At ss, 1.71 V, 125 C the OTA ran out of swing (stage dispersion
       1.463 mV, residue 2.45 mV, settling 0.0745 mV), and at ff, 1.71 V,
       125 C the dispersion read 0.997 mV, a miss no list named.
     - serious
     - ss_hot is a locked corner. Wider cascodes, a lower n-cascode gate and
       tail, and a shorter input pair give the cascodes headroom there.
     - Every row at ss_hot, and the convert bench at ff, 1.71 V, 125 C in
       ``make crossings``.
   * - G4
     - After calibration 1 to 3 end codes were never produced, and the code
       density took the codes reached as its ends.
     - serious
     - Code density with the end codes 0 and 1023. The converter's range is
       only a few codes wider than full scale, so the calibration unit
       centres its code range between the recoveries of the two saturated
       raw codes; the offset against the monitor is printed.
     - Row end_codes_lost, and model.offset_lsb and model.gain_error_pct.
   * - G5
     - The INL margin of 0.027 LSB at ss_cold was smaller than its own
       spread from noise and training draw.
     - serious
     - Two training patterns in CI and a sweep of eight sets on both patterns
       at every corner outside CI.
     - Row inl at four corners, and ``make model_sweep`` recorded in
       section 6 of the crossings document.
   * - G6
     - SFDR 66.99 dB at ff_hot against the stretch aim of 72 dB.
     - minor
     - Traced to the calibration's vector (design failure note 42);
       the model's own errors leave spurs near -85 dBc.
     - Row sfdr (stretch).
   * - G7
     - Summing nodes of 101.6 and 111.6 fF, unequal.
     - minor
     - Left to the redrawn core of the layout work that follows.
     - signoff/pending (mdac_core_area names the redraw).
   * - G8
     - The drawn core is 1.7 times its area budget.
     - minor
     - Left to the redrawn core of the layout work that follows.
     - signoff/pending, row mdac_core_area.
   * - G9
     - A calibration takes up to a million clocks with conversions stopped.
     - minor now
     - Left to the background calibration.
     - signoff/pending, row background_calibration.
   * - G10
     - The ring's 1 ps precision made the sine record 2039.012 cycles, and
       the plotted spectrum leaked.
     - minor
     - The ring runs at 1 fs and takes the sine frequency from the clock
       period as simulated.
     - The model bench fails if a plain FFT and the sine fit differ by more
       than 3 dB, and doc/spectrum.png is that record's.
   * - G11
     - A calibration that ended with cal_fail loaded its vector anyway (INL
       0.698 to 8.342 LSB with a noisy monitor).
     - serious
     - A failed calibration keeps the vector in use.
     - Logic bench case with monitor codes off by up to 10 LSB, and
       ``make model_monitor`` with a noisy monitor in the ring.
   * - G12
     - mon_code was read three clocks after mon_valid rose.
     - minor
     - mon_code is taken at the clock edge at which the first synchroniser
       flop sees mon_valid, and must be held one clock period (143 ns) from
       the rise of mon_valid.
     - Logic bench case with a one-clock mon_valid and mon_code changed
       2 ns after it falls.

6. Later findings
=================

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The datasheet omitted that pairs need start high and mon_valid rises
       19 clock periods apart; otherwise cal_busy stays high until cal_en
       falls.
     - minor
     - Datasheet sections 1, 1.1 and pins say so.
     - Datasheet text; logic unchanged.
