* ==============================================================================
* adc_core.spice    cyclic converter on transistors, logic included
* ==============================================================================

.subckt adc_core vinp vinn vrefp vrefn ibias clk rst_n start
+ raw18 raw17 raw16 raw15 raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 
+ raw_done vdda vssa vddd vssd

* ------------------------------------------------------------------------------
* References and bias
* ------------------------------------------------------------------------------
* vrefp and vrefn are decoupled here because each amplify phase draws up to
* 0.3 pC from them through the bench's 50 ohm.

xladder vrefp vrefn vcm thp thn vssa ladder
xbias   ibias vbn vbnc vbpc vbcm vcmi vdda vssa bias

xdec_refp vrefp vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xdec_refn vrefn vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* ------------------------------------------------------------------------------
* Sequencer and clock phases
* ------------------------------------------------------------------------------

xseq clk rst_n start hia loa hib lob a_amp_en b_amp_en track final raw_done
+ raw18 raw17 raw16 raw15 raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 
+ vddd vssd sequencer

xclk clk a_amp_en b_amp_en
+ a_smp a_smp_b a_smpe a_smpe_b a_amp a_amp_b
+ b_smp b_smp_b b_smpe b_smpe_b b_amp b_amp_b
+ ph1 ph1_b ph2 ph2_b vddd vssd clkgen

* ------------------------------------------------------------------------------
* Front end and the stage ring
* ------------------------------------------------------------------------------
* Each cmfb refreshes while its stage amplifies and shares while the stage
* samples with its outputs shorted, so the refresh capacitors never load an
* amplify phase.

xfront vinp vinn ainp ainn aoutp aoutn binp binn boutp boutn vcm track
+ vdda vssa vddd vssd frontend

xstage_a ainp ainn aoutp aoutn vrefp vrefn vcm vcmi thp thn vbn vbnc vbpc vbcm
+ a_smp a_smp_b a_smpe a_smpe_b a_amp a_amp_b ph1 ph1_b ph2 ph2_b
+ vssd hia loa vdda vssa vddd vssd mdac_stage

xstage_b binp binn boutp boutn vrefp vrefn vcm vcmi thp thn vbn vbnc vbpc vbcm
+ b_smp b_smp_b b_smpe b_smpe_b b_amp b_amp_b ph2 ph2_b ph1 ph1_b
+ final hib lob vdda vssa vddd vssd mdac_stage

.ends adc_core
