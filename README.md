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

RESULTS_TABLE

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
