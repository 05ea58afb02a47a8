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
