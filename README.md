# spipwl

spipwl is a 10-bit, 1 MS/s cyclic ADC on SKY130 for the telemetry path of a
multi-rail power-management chip. A bottom-plate sampling front end loads a
differential input of 1.2 Vpp around 0.9 V onto stage A. Two identical 1.5-bit
MDAC stages, A and B, pass the residue back and forth for nine cycles, and a
final bit ends each conversion of seven 7 MHz clock periods. The residue
amplifiers are lean telescopic cascode OTAs whose triode loads hold each
stage's closed-loop gain 0.5 to 0.8 % below 2, so the converter reads about
2 LSB of INL before calibration. Logic fits a gain and an offset to each
sub-range of each stage from 40 training conversions of thirteen cycles, and
recovers the code from the 19-bit raw redundant code (a final bit worth
+-Vref/4, code = floor(x - c + 512), with c centring the code range in the
converter's own range).

Every analog block exists in transistors, and the whole converter, with its
synthesised sequencer and clock generator in sky130_fd_sc_hd cells, converts
on transistors at tt, ss_cold, ff_hot and ss_hot. The MDAC core (OTA, cmfb,
capacitors and switches) is drawn by a Magic Tcl script, passes DRC and LVS,
and every bench simulates its extraction. A real-number model of the stage,
with parameters from block simulations of the extracted core at each corner,
runs two stages in a ring with the sequencer and the calibration unit in
Icarus, and gives the INL and SNDR after calibration. The calibration unit
(rtl/cal_unit.sv) has its own self-checking bench and goes with the
sequencer through the kit's stock OpenROAD flow. doc/datasheet.rst is the
datasheet. Every row that is not met stands in `signoff/pending`.

## 1. Block diagram

The converter is built from the blocks below.

```
 vinp/vinn -> [frontend] -> stage A ---------> stage B ---+
  (1 kOhm)        ^         (mdac_stage)       (mdac_stage)|
                  +--------------------------------------+  ring: A.in <- B.out
 vrefp/vrefn -> [ladder] -> vcm, thp, thn     [bias] <- ibias 10 uA
 clk 7 MHz -> [sequencer] -> enables -> [clkgen] -> phases of A, B and the cmfb
 comparators -> [sequencer] -> raw[18:0], raw_done -> [cal_unit] -> code[9:0], raw[18:0], done
 mon_code[11:0], mon_valid, cal_en -> [cal_unit] -> cal_busy, cal_fail
```

| Block | Source | Contents |
|---|---|---|
| tg | xschem/tg.sch | transmission gate, nfet_01v8_lvt 2/0.15 and pfet_01v8_lvt 8/0.35, scaled with m |
| ota | xschem/ota.sch | telescopic cascode, NMOS pair 100/0.7, cascodes 60/0.5, triode loads, cmfb on the tail |
| cmfb | xschem/cmfb.sch | switched-capacitor common-mode feedback with minimum low-threshold switches |
| bias | xschem/bias.sch | mirror of the 10 uA bench current, vcmi and load replicas, filtered tail level vbn |
| comparator | xschem/comparator.sch | StrongARM with threshold inputs and a cleared set-reset latch |
| ladder | xschem/ladder.sch | res_high_po ladder, taps 0.975, 0.9 and 0.825 V, MIM decoupling |
| mdac_core | spice/mdac_core.spice, layout/mdac_core.tcl | OTA, cmfb, C1 = C2 = 0.5 pF in 0.25 pF MIM units, switches; drawn, 227.0 x 134.4 um |
| mdac_stage | spice/mdac_stage.spice | core, two comparators, threshold select, DAC decoder |
| frontend | spice/frontend.spice | track and ring switch pairs with their drivers and break-before-make, and the matching dummy on stage B |
| clkgen | spice/clkgen.spice | non-overlapping phases in kit cells, lead and gap from RC sections of res_high_po and nfet gates |
| sequencer | rtl/sequencer.sv | frame of seven periods, training frame of nine, raw code capture, synthesised by Yosys |
| cal_unit | rtl/cal_unit.sv | stage error vector of 12 values, recovery with two multiply-adds a clock, training on 40 monitor codes in training frames, centred code range |
| model | model/stage.sv, model/ring_tb.sv | real-number stage and the ring with the sequencer and cal_unit in Icarus |
| adc_core | spice/adc_core.spice | the whole converter |

The layout of mdac_core is shown below (doc/mdac_core.png, made by
`make layout_png` from the GDS that `make layout` writes). The capacitor array
with its ring of dummies is at the top left, the cmfb capacitors to its right
and the six reference switches in a row of their own at the top right. The
OTA sits at the left of the two device rows, and the other switches fill the
rest of those rows, with the routing channels above and below them.

![mdac_core layout](doc/mdac_core.png)

## 2. Results

The table below holds every locked row and the project's own rows, as
`signoff run signoff/spipwl.toml` measured them in .ci/run on a clean clone
of commit 7d450f7 with an empty HOME. signoff/mdac_core.toml ended SIGNOFF
PASS in that run, and signoff/spipwl.toml SIGNOFF OPEN, with the project's
own row calibration_floor as its one open item, which stands in
`signoff/pending`. Each value is the worst over the four locked corners
(tt, ss_cold, ff_hot, ss_hot) unless the row names fewer. Every bench that
holds mdac_core simulated it from its extraction, and the other blocks from
their schematics. CPU is the figure that a command bench printed in that
run, a machine shared by every bench of the run.

| Row | Limit | Value | Margin | Corner of the value (others) | Bench | CPU (min) |
|---|---|---|---|---|---|---|
| convert_tt, worst code error | at most 2 LSB | 1 LSB | 1 LSB | tt | convert | 13.8 at tt |
| convert, worst code error | at most 3 LSB | 1 LSB | 2 LSB | every corner | convert | 13.4 to 14.7 a corner |
| power while converting | at most 1.0 mW | 0.6166 mW | 0.383 mW | tt | convert | with convert |
| offset, sigma of 30 samples | at most 3.0 mV | 1.38 mV | 1.62 mV | tt, 30 seeds | offset | not printed |
| pm_diff | at least 60 deg | 90.2 deg | 30.2 deg | ff_hot (tt 92.7, ss_cold 98.8, ss_hot 95.8) | loop | not printed |
| pm_cm | at least 50 deg | 110.5 deg | 60.5 deg | ss_cold (tt 112.1, ff_hot 133.5, ss_hot 110.9) | loop | with loop |
| startup, common-mode error 4 us after the ramp | at most 20 mV | 13.4 mV | 6.6 mV | ss_hot (tt 7.9, ss_cold 11.8, ff_hot 6.2) | startup | not printed |
| inl, after calibration | at most 1 LSB | 0.877 LSB | 0.123 LSB | tt (ss_cold 0.811, ff_hot 0.725, ss_hot 0.800), worst of four stage sets | model | 16.1 to 16.8 a corner |
| sndr, after calibration | at least 56 dB | 58.16 dB | 2.16 dB | ss_hot (tt 58.87, ss_cold 58.31, ff_hot 58.59), noise estimated | model | with model |
| residue, model against transistors | at most 2 mV | 0.565 mV | 1.435 mV | ff_hot (tt 0.564, ss_cold 0.511, ss_hot 0.429) | model | with model |
| sfdr, inl_fine (stretch) | 72 dB, 0.5 LSB | 70.34 dB, 0.877 LSB | | ss_cold, tt | model | with model |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | no corner (Icarus) | logic | not printed |
| route, setup_slack, hold_slack | 0, 0 ns, 0 ns | 0, 39.455 ns, 0.031 ns | | slow and fast Liberty corners, 5 % derate | flow | not printed |
| stage_dispersion (own) | at most 0.3 mV | 0.159 mV | 0.141 mV | ss_hot (tt 0.095, ss_cold 0.075, ff_hot 0.078) | convert | with convert |
| settling (own) | at most 0.05 mV | 0.0466 mV | 0.0034 mV | ff_hot (tt 0.0149, ss_cold 0.0437, ss_hot 0.0351) | loop | with loop |
| end_codes_lost (own) | 0 | 0 | | every corner | model | with model |
| cal_fail_good (own) | 0 | 0 | | every corner | model | with model |
| calibration_floor (own, open) | at most 0.25 LSB | 0.479 LSB | -0.229 LSB | ss_hot (tt 0.143, ss_cold 0.125, ff_hot 0.445) | model | with model |
| startup_judge_time (own) | 5 us | 5 us | | every corner | startup | with startup |
| frontend_ron (own) | at most 270 ohm | 123 ohm | 147 ohm | ss_cold | frontend | not printed |
| track_break, track_edge (own) | at least 0.3 ns, at most 1 ns | 0.69 ns, 0.78 ns | 0.39 ns, 0.22 ns | ff_hot, ss_hot | frontend | not printed |
| comparator_decision (own) | at most 2 ns | 0.89 ns | 1.11 ns | ss_cold | comparator | not printed |
| comparator_threshold (own) | at most 30 mV | 9.0 mV | 21 mV | ff_hot | comparator | not printed |
| comparator_mismatch (own) | at most 150 mV, every sample | 38.1 mV | 111.9 mV | tt, sample 17 of 30 | comparator_mismatch | not printed |
| nonoverlap_min, nonoverlap_max (own) | 1.5 to 3 ns | 1.76, 2.89 ns | 0.26, 0.11 ns | ff_hot, ss_cold | clkgen | not printed |
| early_lead_min, early_lead_max (own) | 0.5 to 1 ns | 0.56, 0.96 ns | 0.06, 0.04 ns | ff_hot, ss_hot | clkgen | not printed |
| sequencer_rtl, sequencer_gate, sequencer_reset (own) | 0 | 0, 0, 0 | | no corner (Icarus) | sequencer | not printed |
| sndr_nominal (own) | at least 56 dB | 59.0 dB | 3.0 dB | tt, nominal stages | model_nominal | not printed |

The calibration is judged by what it gains. The table below gives, at each
corner, the worst INL and SNDR of the four stage sets before calibration
(the same records recovered with the ideal vector) and after it, in the same
CI run. Two sets train on evenly spaced levels and two on a shuffled pattern
of uneven levels whose monitor codes carry a smooth INL of 0.3 monitor codes.
The SFDR is that of the set with the worst SFDR after calibration.

| Corner | Closed-loop gain error | INL before (LSB) | INL after (LSB) | SNDR before (dB) | SNDR after (dB) | SFDR before / after (dB) | Floor (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 0.581 % | 1.881 | 0.877 | 55.39 | 58.87 | 59.41 / 71.91 | 0.143 |
| ss_cold | 0.547 % | 2.028 | 0.811 | 54.34 | 58.31 | 60.88 / 70.34 | 0.125 |
| ff_hot | 0.693 % | 2.448 | 0.725 | 53.26 | 58.59 | 56.21 / 73.40 | 0.445 |
| ss_hot | 0.685 % | 2.534 | 0.800 | 52.95 | 58.16 | 54.95 / 72.66 | 0.479 |

The calibration took the worst INL of a corner down by 1.00 to 1.73 LSB and
its worst SNDR up by 3.0 to 5.2 dB, and no good training raised cal_fail. The floor is the INL after calibration of two rings whose
stages are free of error, with the corner's noise. It misses its aim of
0.25 LSB at ff_hot and ss_hot, where the same records recovered with the
ideal vector already read 0.362 to 0.377 and 0.272 to 0.307 LSB. Nine 1.5-bit
cycles and the final bit resolve half an LSB, so a calibrated transfer whose
slope differs from the raw levels' grid collects one or three raw levels in
some codes (design failure note 61). After calibration every code 0 to 1023
is produced at every corner and set, because the calibration centres the
code range in the converter's own range (design failure note 66). The
converter then keeps an offset of up to 3.17 LSB against the monitor (ff_hot,
model.offset_lsb), and a gain error within 0.041 %.

`make model_sweep` on the same commit, outside CI, trained eight mismatch
sets and the nominal one on both patterns at the four corners (72 rings).
The INL after calibration spread from 0.466 to 1.020 LSB, and the worst ring
(ff_hot, seed106, shuffled pattern) is above the row's 1 LSB, so the margin
of the inl row is smaller than the spread of the sets (doc/crossings.rst,
section 6). No ring lost a code or raised cal_fail.

The drawn core has its own configuration, signoff/mdac_core.toml, which ended
SIGNOFF PASS in the same CI run: KLayout and Magic DRC, LVS, and the row
capacitor_centroid (0 um between the centroids of C1 and C2, at most 0.5 um).
The loop bench prints the extracted summing-node wiring (96.81 fF on sump,
106.98 fF on sumn) and, at each corner, gm, the summing-node load and the
closed-loop time constant (1426.7 uS, 2221 fF and 4.61 ns at tt; 1186.4 uS,
2408 fF and 5.57 ns at ss_hot). The planted layout fault (two capacitor units
swapped in the script) passes DRC and LVS and is caught by
capacitor_centroid. The planted switch fault (a transmission gate in
regular-threshold devices), the ladder fault (the two centre ladder resistors
ten times too long) and the logic fault (stage A's vector in stage B's
cycles) were caught in the same run (3 of 3, 185 s).

The CI run of 7d450f7 took 197.9 CPU minutes with every ngspice and vvp run
counted (the closing line of .ci/run) and 30.9 minutes of wall time on eight
cores, within the 240 CPU minutes but 0.9 minutes over the 30 minutes aimed
at (doc/cpu_budget.rst, section 16). The miss stands in `signoff/pending`.
Power is printed for the whole converter only; no bench splits it by block.

### 2.1 Startup

The startup row judges the output common mode of both stages at 5 us, 4 us
after the supply ramp, with the converter converting. In the CI run of
97819c4 it missed at every corner (22.7, 31.1 and 22.1 mV), because clock and
bottom-plate lines of the drawn core coupled charge onto vcmfb, which floats
between refreshes. The layout now keeps vcmfb and the cmfb refresh nodes
clear of every switching line (design failure note 25). The lean OTA first
missed it again (28.9 mV at tt and 81.4 mV at ff_hot), because its triode
loads carried the common-mode feedback with too little gain, and the
feedback now drives the tail (design failure notes 50 to 53). The CI run of
7d450f7 gave 7.9, 11.8, 6.2 and 13.4 mV at tt, ss_cold, ff_hot and ss_hot.

### 2.2 Sequencer in Icarus

The conversions of the convert bench run the sequencer's synthesised gate
netlist in Icarus through ngspice's d_cosim, with the kit's functional cell
models at a unit delay of 0.3 ns. Every input reaches the logic through a
sky130_fd_sc_hd__buf_1 and every output leaves through an inv_1 pair (inv_1
and clkinv_1 for track), the output stages of the cells that drive these nets
in the gate netlist, so no bridge drives a switch gate. The startup bench
keeps the sequencer on transistors, so power-up and reset are simulated on
transistors. `make cosim-check` runs the convert bench at tt with both
sequencers and compares every raw code. It gave the same raw code for all
eight levels on the schematic core before the front-end drivers were added
(doc/cpu_budget.rst, section 7). On the circuit of commit 97819c4, with the
drawn core, the convert bench at tt with the transistor sequencer (outside CI,
51.6 CPU minutes) gave the same raw code for all eight levels as the
co-simulated convert bench of the CI run (41.6 CPU minutes), compared by
scripts/compare_raw.tcl.

## 3. Use

Two commands do all set-up on a fresh machine of the project's kind and run
the work. The first builds every netlist, synthesises the sequencer, draws
the MDAC core and runs the converter at the typical corner, printing its
figures. The second runs the tests.

```
make convert
make test
```

`make bench BENCH=loop CORNER=ss_cold` runs one bench at one corner, and
`make signoff` runs every check of the converter. `make crossings` runs the
short benches at the five crossings of doc/crossings.rst and the convert
bench at the fast and hot one on the low supply, `make cosim-check`
compares the two sequencers, and `make layout_png` redraws the layout plot.
`make model` and `make logic` run the model and logic benches at tt, and
`make flow` puts the sequencer and the calibration unit through the stock
OpenROAD flow into build/flow (about 20 CPU minutes), as the flow bench of
CI does. `make plots` draws the datasheet's plots, the model plots from the files
that the model bench writes into `PLOT_RUN`. `make model_sweep` runs the model
bench at the four corners with eight mismatch sets, each trained on both
patterns, and gathers the worst figure and the spread of each corner into
build/model_sweep/sweep.txt, and `make model_monitor` runs the nominal stages
with a monitor whose codes carry a random error of 8 LSB. Both run outside CI.

The project needs `signoff`, the sign-off command of this machine, with
ngspice 45, xschem, Magic, netgen, KLayout, Yosys with read_slang, Icarus
Verilog and the sky130A kit under `$PDK_ROOT`. These come with the machine
image and no package registry serves them, so `make setup` only checks for
them and installs the Debian packages that the scripts use (Tcl 8.6, patch,
make, time, gnuplot-nox and librsvg2-bin). `signoff run` judges every row of a configuration. CI runs
`signoff/mdac_core.toml` and `signoff/spipwl.toml`. Only the last line SIGNOFF
PASS means signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`, which CI prints, and SIGNOFF FAIL that a row failed that
is not on it.

## 4. Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | hand-written SPICE above the leaves |
| layout/ | Magic Tcl script of mdac_core and its plot generator |
| rtl/ | sequencer and calibration unit |
| model/ | real-number stage model and its Icarus ring |
| flow/ | configuration, constraints and timing script of the OpenROAD flow |
| benches/ | ngspice decks, Tcl command benches and the crossings configuration |
| measure/ | stage fit, recovery, waveform reading, code-density and sine-fit measurements, deck pieces and job runner |
| scripts/ | synthesis, Verilog-to-SPICE conversion, raw-code comparison, schematic plot, set-up |
| signoff/ | configurations, locked limits, pending list |
| tests/ | Tcl tests, sequencer and calibration-unit testbenches, cases with the plot cases, and planted faults |
| doc/ | datasheet with its plots and gnuplot scripts, design review findings, design failure notes, crossings, CPU budget, layout plot |
