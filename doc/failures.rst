=======================
spipwl design failures
=======================

Each note gives what failed, the cause and the fix. Figures name the bench
and corner that showed them.

1. Front-end switch flat only at typical
========================================

At ss_cold the first transmission-gate unit (pfet_01v8_lvt 4/0.35 beside
nfet_01v8_lvt 2/0.15) left the on-resistance of the front-end switch peaking
near 0.95 V, with a spread of 265 to 287 ohm at m = 16 against the 270 ohm
budget. The pfet is weaker than the nfet at mid-rail when cold. Widening the
unit pfet to 8/0.35 brought the spread to 123 ohm and the peak to 177 ohm
(frontend bench, ss_cold).

2. Common mode still 0.27 V low at the first conversion
=======================================================

In the first stage-pattern runs (convert bench, tt) the output common mode
started at 0.63 V and reached 0.89 V only after about ten clock periods, so
the first residues of each run were compressed and the fit residual of the
minus sub-range was 12.7 mV. The switched capacitors of the cmfb were a third
of the sense capacitance, so each share removed only a third of the error.
The refresh capacitors are now twice the sense capacitors, so a share leaves a
third of the error, and the cmfb shares while its stage samples with shorted
outputs and refreshes while it amplifies, so the larger capacitors never load
an amplify phase.

3. False common-mode crossing in the loop bench
===============================================

The first common-mode margin came out at 57 degrees with unity gain at
125 kHz (loop bench, tt). The bench's DC servo on the cmfb node, 1 kH with a
gain of 1000, outweighed the sense capacitors below about 300 kHz and made a
crossing of its own. The servo is now 1 MH with a gain of 100, and the bench
takes the last crossing in a 100 kHz to 2 GHz sweep.

4. Delay cell that stops ngspice at ss_cold
===========================================

A first clock generator used sky130_fd_sc_hd__dlygate4sd3_1 for its delays.
ngspice aborts on that cell at ss, -40 C, because the model bin of its
0.42/0.5 um high-threshold pfet gives a negative Pclm there. The delays use
the clkdlybuf4s cells instead.

5. Switch and complement skewed by the drivers
==============================================

With inv_8 drivers a switch phase and its complement were up to 0.16 ns apart,
because inv_8 rises much more slowly than it falls. The non-overlap then moved
by 0.26 ns at tt alone, too much to hold 1.5 to 3 ns over the corners. Clock
inverters with stronger pull-ups (clkinv_1 to clkinv_8 for the true output,
clkinv_2, clkinv_2 and clkinv_8 for the complement) bring the skew to 0.06 ns
or less (clkgen bench, tt).

6. Unequal gaps around the amplify phase
========================================

The gap after an amplify phase was 0.33 ns longer than the one before it,
because the early-edge delay sits in the path of smp. A shorter delay in the
amp feedback (clkdlybuf4s50 and clkdlybuf4s18) evens the two gaps out
(clkgen bench, tt).

7. Clock generator too heavy to simulate
========================================

The first clock generator had 79 cells and 678 transistors, more than the two
MDAC stages together, and cost about 40 s of CPU for each microsecond of
transient at tt on its own (a 1 us transient of the clock generator alone,
both enables high, 0.3 pF on every output, run outside CI). Every whole-converter bench pays that at every
time point. One delay line on the clock now serves both stages and the free
phases, each phase is a NAND2 of two taps, each stage holds its request in a
latch until its gap tap falls, and the drivers are clkinv_4. That is 50 cells
and 318 transistors, about 11 s of CPU per microsecond in the same run, with the non-overlap
and early lead still inside their limits at tt, ss_cold and ff_hot (clkgen
bench). Its edges are about 0.8 ns (10 to 90 %) into 0.3 pF, twice the first
design's.

8. Skew between a phase and its complement
==========================================

Making a complement through one inv_1 put the output and its complement 0.14
to 0.21 ns apart, which spread the early lead over 0.33 to 0.69 ns at tt.
Delay cells also rise about 0.08 ns slower than they fall. An inv_2 makes
each complement, and an inverter alternates with every delay cell, so both
clock edges see the same delay (skew 0.07 ns or less, clkgen bench, tt).
