# spipwl

spipwl is a 10-bit, 1 MS/s cyclic ADC on SKY130 for the telemetry path of a
multi-rail power-management chip. A bottom-plate sampling front end loads a
differential input of 1.2 Vpp around 0.9 V onto stage A. Two identical 1.5-bit
MDAC stages, A and B, pass the residue back and forth for nine cycles, and a
final bit ends each conversion of seven 7 MHz clock periods. The residue
amplifiers are lean telescopic cascode OTAs whose gain falls near the edges of
their swing. Logic fits a gain and an offset to each sub-range of each stage
and recovers the code from the 19-bit raw redundant code (a final bit worth
+-Vref/4, code = floor(x + 512)).

This is the first cut: every analog block exists in transistors, and the whole
converter, with its synthesised sequencer and clock generator in
sky130_fd_sc_hd cells, converts on transistors. The layout of the MDAC core,
the real-number model, the calibration unit, the Tcl code-density and sine-fit
measurements and the flow come next. They stand in `signoff/pending`.

## 1. Block diagram

The converter is built from the blocks below.

```
 vinp/vinn -> [frontend] -> stage A ---------> stage B ---+
  (1 kOhm)        ^         (mdac_stage)       (mdac_stage)|
                  +--------------------------------------+  ring: A.in <- B.out
 vrefp/vrefn -> [ladder] -> vcm, thp, thn     [bias] <- ibias 10 uA
 clk 7 MHz -> [sequencer] -> enables -> [clkgen] -> phases of A, B and the cmfb
 comparators -> [sequencer] -> raw[18:0], raw_done
```

| Block | Source | Contents |
|---|---|---|
| tg | xschem/tg.sch | transmission gate, nfet_01v8_lvt 2/0.15 and pfet_01v8_lvt 8/0.35, scaled with m |
| ota | xschem/ota.sch | telescopic cascode, NMOS pair 100/1, tail about 111 uA |
| cmfb | xschem/cmfb.sch | switched-capacitor common-mode feedback |
| bias | xschem/bias.sch | mirror of the 10 uA bench current, vcmi replica |
| comparator | xschem/comparator.sch | StrongARM with threshold inputs and a cleared set-reset latch |
| ladder | xschem/ladder.sch | res_high_po ladder, taps 0.975, 0.9 and 0.825 V, MIM decoupling |
| mdac_core | spice/mdac_core.spice | OTA, cmfb, C1 = C2 = 0.5 pF in 0.25 pF MIM units, switches |
| mdac_stage | spice/mdac_stage.spice | core, two comparators, threshold select, DAC decoder |
| frontend | spice/frontend.spice | track and ring switch pairs, with the matching dummy on stage B |
| clkgen | spice/clkgen.spice | non-overlapping phases in kit cells |
| sequencer | rtl/sequencer.sv | frame of seven periods, raw code capture, synthesised by Yosys |
| adc_core | spice/adc_core.spice | the whole converter |

## 2. Results

The table below holds every locked row and the project's own rows, as the
last `signoff run signoff/spipwl.toml` on a clean clone measured them. Every
figure is from the schematic (no block is drawn yet), at the corner named,
the worst over the corners that the row covers. Run times are wall times of
one run on eight shared cores, with every bench of the run in parallel.

| Row | Limit | Value | Bench | Corner | Netlist | Run time |
|---|---|---|---|---|---|---|
| convert_tt, worst code error | at most 2 LSB | 1 LSB | convert | tt | schematic | 26 min |
| convert, worst code error | at most 3 LSB | 1 LSB | convert | tt, ss_cold (ff_hot 0) | schematic | 25 to 28 min a corner |
| power while converting | at most 1.0 mW | 0.491 mW | convert | tt | schematic | with convert |
| offset, sigma of 30 samples | at most 3.0 mV | 2.47 mV | offset | tt, 30 seeds | schematic | 2.7 min a sample |
| pm_diff | at least 60 deg | 89.3 deg | loop | ff_hot | schematic | 9 to 19 s |
| pm_cm | at least 50 deg | 100.3 deg | loop | tt | schematic | with loop |
| startup, common-mode error at 11 us | at most 20 mV | 18.5 mV | startup | tt (ss_cold 11.9, ff_hot 7.9) | schematic | 27 to 33 min a corner |
| inl, sndr, residue | 1 LSB, 56 dB, 2 mV | not built | model | | | |
| sfdr, inl_fine (stretch) | 72 dB, 0.5 LSB | not built | model | | | |
| logic_bench, logic_reset | 0, 0 | not built | logic | | | |
| route, setup_slack, hold_slack | 0, 0 ns, 0 ns | not built | flow | | | |
| frontend_ron (own) | at most 270 ohm | 123 ohm | frontend | ss_cold | schematic | 2 s |
| comparator_decision (own) | at most 2 ns | 0.89 ns | comparator | ss_cold | schematic | 2 min |
| comparator_threshold (own) | at most 30 mV | 9.0 mV | comparator | ff_hot | schematic | 2 min |
| nonoverlap_min, nonoverlap_max (own) | 1.5 to 3 ns | 1.65, 2.80 ns | clkgen | ff_hot, ss_cold | schematic | 4 min |
| early_lead_min, early_lead_max (own) | 0.5 to 1 ns | 0.54, 0.92 ns | clkgen | ff_hot, ss_cold | schematic | with clkgen |
| sequencer_rtl, sequencer_gate, sequencer_reset (own) | 0 | 0, 0, 0 | sequencer | no corner (Icarus) | RTL and gates | 1 s |

The convert bench also prints the stage pattern that recovery uses. Its fit
residual (largest distance of a stage point from its sub-range line) is 0.14,
0.07 and 0.18 mV at tt for the minus, zero and plus sub-ranges, 0.10, 0.08
and 0.10 mV at ss_cold, and 0.64, 0.39 and 0.36 mV at ff_hot. The ff_hot
figures are over the 0.3 mV dispersion budget of the plan. No row judges this
yet, and it bears on the model's INL row.

The startup row is met with little margin at tt. There stage B's output common
mode sits 18.5 mV above 0.9 V at the end of the last clock-low half before
11 us, with the converter converting.

The planted fault (a transmission gate in regular-threshold devices) is caught
by frontend_ron at ss_cold, at 89.7 kOhm.

A whole CI run took 49 minutes on eight cores, over the 30 minutes aimed at.
The startup bench, 11 us of the whole converter, took 27 to 33 minutes a
corner in that run, so the whole converter costs about 2.5 to 3 CPU minutes
for each microsecond of transient in ngspice.

## 3. Use

Two commands do all set-up on a fresh machine of the project's kind and run
the work. The first builds every netlist, synthesises the sequencer and runs
the converter at the typical corner, printing its figures. The second runs the
tests.

```
make convert
make test
```

`make bench BENCH=loop CORNER=ss_cold` runs one bench at one corner, and
`make signoff` runs every check.

The project needs `signoff`, the sign-off command of this machine, with
ngspice 45, xschem, Yosys with read_slang, Icarus Verilog and the sky130A
kit under `$PDK_ROOT`. These come with the machine image and no package
registry serves them, so `make setup` only checks for them and installs the
Debian packages that the scripts use (Tcl 8.6 and patch). `signoff run`
judges every row of `signoff/spipwl.toml`. Only its last line SIGNOFF PASS
means signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints.

## 4. Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | hand-written SPICE above the leaves |
| rtl/ | sequencer |
| benches/ | ngspice decks and Tcl command benches |
| measure/ | stage fit, recovery, waveform reading and job runner used by the benches |
| scripts/ | synthesis, Verilog-to-SPICE conversion, set-up |
| signoff/ | configuration, locked limits, pending list |
| tests/ | Tcl tests, sequencer testbench, cases and planted faults |
| doc/ | design review findings and design failure notes |
