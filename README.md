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
on transistors at tt, ss_cold and ff_hot. The MDAC core (OTA, cmfb,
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
of commit e732ba8 with an empty HOME. That run ended SIGNOFF PASS, as did
signoff/mdac_core.toml. Each value is the worst over the corners that the
row covers. The netlist column says whether mdac_core was simulated from its
extraction or everything from schematics. CPU is the figure that a command
bench printed in that run, on eight cores shared by every bench. The decks
print no CPU figure, so their column gives the CPU of runs of the same bench
outside CI, marked "outside CI".

| Row | Limit | Value | Margin | Corner of the value | Bench | Netlist | CPU (min) |
|---|---|---|---|---|---|---|---|
| convert_tt, worst code error | at most 2 LSB | 1 LSB | 1 LSB | tt | convert | extracted core | 15.5 at tt |
| convert, worst code error | at most 3 LSB | 1 LSB | 2 LSB | every corner | convert | extracted core | 16.2 ss_cold, 14.8 ff_hot |
| power while converting | at most 1.0 mW | 0.615 mW | 0.385 mW | tt | convert | extracted core | with convert |
| offset, sigma of 30 samples | at most 3.0 mV | 1.40 mV | 1.60 mV | tt, 30 seeds | offset | extracted core | 22.1 for 30 samples |
| pm_diff | at least 60 deg | 89.7 deg | 29.7 deg | ff_hot (tt 92.2, ss_cold 98.3) | loop | extracted core | under 1 a corner, outside CI |
| pm_cm | at least 50 deg | 105.4 deg | 55.4 deg | tt (ss_cold 107.4, ff_hot 110.1) | loop | extracted core | with loop |
| startup, common-mode error 4 us after the ramp | at most 20 mV | 11.3 mV | 8.7 mV | ss_cold (tt 3.3, ff_hot 10.6) | startup | extracted core | 10.6 at ss_cold in `signoff sim` on 0c663eb, outside CI |
| inl, after calibration | at most 1 LSB | 0.973 LSB | 0.027 LSB | ss_cold (tt 0.914, ff_hot 0.853), worst of four stage sets | model | model, extracted core | 15.6 tt, 15.8 ss_cold, 16.0 ff_hot |
| sndr, after calibration | at least 56 dB | 57.28 dB | 1.28 dB | ss_cold (tt 58.56, ff_hot 57.90), noise estimated | model | model, extracted core | with model |
| residue, model against transistors | at most 2 mV | 1.545 mV | 0.455 mV | ff_hot (tt 0.876, ss_cold 0.622) | model | extracted core | with model |
| sfdr, inl_fine (stretch) | 72 dB, 0.5 LSB | 66.99 dB, 0.973 LSB | | ff_hot, ss_cold | model | model | with model |
| logic_bench, logic_reset | 0, 0 | 0 of 126800 checks, 0 | | no corner (Icarus) | logic | RTL | 5.4 to 6.0, outside CI |
| route, setup_slack, hold_slack | 0, 0 ns, 0 ns | 0, 39.421 ns, 0.022 ns | 0, 39.421 ns, 0.022 ns | slow and fast Liberty corners, 5 % derate | flow | RTL through Yosys and OpenROAD | 17.5 |
| stage_dispersion (own) | at most 0.3 mV | 0.244 mV | 0.056 mV | ff_hot (tt 0.141, ss_cold 0.150) | convert | extracted core | with convert |
| settling (own) | at most 0.05 mV | 0.0401 mV | 0.0099 mV | ss_cold (tt 0.0119, ff_hot 0.0184) | loop | extracted core | with loop |
| startup_judge_time (own) | 5 us | 5 us | | every corner | startup | extracted core | with startup |
| frontend_ron (own) | at most 270 ohm | 123 ohm | 147 ohm | ss_cold | frontend | schematic | 0.2 a corner, outside CI |
| track_break (own) | at least 0.3 ns | 0.69 ns | 0.39 ns | ff_hot | frontend | schematic | with frontend |
| track_edge (own) | at most 1 ns | 0.55 ns | 0.45 ns | ff_hot | frontend | schematic | with frontend |
| comparator_decision (own) | at most 2 ns | 0.89 ns | 1.11 ns | ss_cold | comparator | schematic | 1 to 2 a corner, outside CI |
| comparator_threshold (own) | at most 30 mV | 9.0 mV | 21 mV | ff_hot | comparator | schematic | with comparator |
| comparator_mismatch (own) | at most 150 mV, every sample | 38.1 mV | 111.9 mV | tt, sample 17 of 30 | comparator_mismatch | schematic | 4.1 for 30 samples, outside CI |
| nonoverlap_min, nonoverlap_max (own) | 1.5 to 3 ns | 1.76, 2.89 ns | 0.26, 0.11 ns | ff_hot, ss_cold | clkgen | schematic | 1.5 to 2.9 a corner in `signoff sim` on 0099fc9, outside CI |
| early_lead_min, early_lead_max (own) | 0.5 to 1 ns | 0.56, 0.94 ns | 0.06, 0.06 ns | ff_hot, ss_cold | clkgen | schematic | with clkgen |
| sequencer_rtl, sequencer_gate, sequencer_reset (own) | 0 | 0, 0, 0 | | no corner (Icarus) | sequencer | RTL and gates | under 0.1 |
| sndr_nominal (own) | at least 56 dB | 58.92 dB | 2.92 dB | tt, nominal stages | model_nominal | model, extracted core | 2.3 |

The drawn core has its own configuration, signoff/mdac_core.toml, which ended
SIGNOFF PASS in the same CI run: KLayout and Magic DRC, LVS, and the row
capacitor_centroid (0 um between the centroids of C1 and C2, at most 0.5 um).
The capacitors bench also prints the effective C1 and C2 with the extracted
coupling (520.57 and 520.61 fF, a ratio error of -0.037 %) beside the kit's
random ratio spread (0.042 % per sigma), and the loop bench prints the
extracted summing-node wiring (101.6 fF on sump, 111.6 fF on sumn). The
planted layout fault (two capacitor units swapped in the script) passes DRC
and LVS and is caught by capacitor_centroid. The planted switch fault (a
transmission gate in regular-threshold devices) is caught by frontend_ron
(162 ohm to 89.7 kOhm of spread). The planted ladder fault (the two centre
ladder resistors ten times too long) is caught by sndr_nominal (22.22 dB).
The planted logic fault (stage A's vector in stage B's cycles) is caught by
logic_bench (7065 failures). The three faults of the converter took 123 s.

The INL after calibration is set mostly by the 40 training conversions, each
of which is up to 0.5 LSB off its monitor code, and it moves by about
0.25 LSB from one stage set or noise draw to another (design failure note
35). Its margin at ss_cold is small for that reason. After calibration the
converter does not reach up to 3 end codes, because the search leaves the
overall offset free, and the code density takes the codes reached as its
end codes (model.end_codes_lost 2, 3 and 2 at tt, ss_cold and ff_hot).

At ss, 1.71 V, 125 C with res and cap high, a crossing that the locked
corners leave out, the telescopic OTA runs out of swing. The INL after
calibration is 1.471 LSB there and three rows of the stage miss as well
(doc/crossings.rst, run outside CI); the case stands in `signoff/pending`.

The CI run of e732ba8 took 174.9 CPU minutes with every ngspice run counted
(the closing line of .ci/run) and 25.8 minutes of wall time on eight cores,
within the 240 CPU minutes and 30 minutes aimed at. The convert and offset
benches run their transient decks on ngspice's KLU solver. doc/cpu_budget.rst
holds the predicted and measured tables. .ci/run on a clean clone of
commit 7a35be1, the tree of this README's circuit with later documents,
gave the same value for every row and figure of both configurations and
ended SIGNOFF PASS on both, in 114.2 CPU minutes and 18.0 minutes.

### 2.1 Startup

The startup row judges the output common mode of both stages at 5 us, 4 us
after the supply ramp, with the converter converting. In the CI run of
97819c4 it missed at every corner (22.7, 31.1 and 22.1 mV), because clock and
bottom-plate lines of the drawn core coupled charge onto vcmfb, which floats
between refreshes. The layout now keeps vcmfb and the cmfb refresh nodes
clear of every switching line (design failure note 25). The CI run of e732ba8
gave 3.3, 11.3 and 10.6 mV at tt, ss_cold and ff_hot.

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
short benches at the five crossings of doc/crossings.rst, `make cosim-check`
compares the two sequencers, and `make layout_png` redraws the layout plot.
`make model` and `make logic` run the model and logic benches at tt, and
`make flow` puts the sequencer and the calibration unit through the stock
OpenROAD flow into build/flow (about 20 CPU minutes), as the flow bench of
CI does. `make plots` draws the datasheet's plots, the model plots from the files
that the model bench writes into `PLOT_RUN`.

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
