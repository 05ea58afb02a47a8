* stage residue of one stage into its next-stage load
* ==============================================================================
* residue.sp    stage A residue at the model's input points
* ==============================================================================
* Filled in by benches/model.tcl. The phases come from the bench through kit
* inverters, timed as the clock generator times them at tt, so the run carries
* no clock generator. Stage A is the whole stage behind the front end. Stage
* B, its load, is the core sampling A's outputs with its DAC held at d = 0,
* and its two comparators are estimated at 20 fF a side each. A whole stage
* B moved the residues by at most 0.2 mV in a trial at tt and cost half as
* much again.

$includes
$sources
$input
$controls
$phases

xladder vrefp vrefn vcm thp thn 0 ladder
xbias   ibias vbn vbnc vbpc vbcm vcmi vdda 0 bias
xdec_refp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xdec_refn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xfront  vinp vinn ainp ainn aoutp aoutn binp binn boutp boutn vcm trk vdda 0 vddd 0 frontend

xsa ainp ainn aoutp aoutn vrefp vrefn vcm vcmi thp thn vbn vbnc vbpc vbcm
+ a_smp a_smp_b a_smpe a_smpe_b a_amp a_amp_b ph1 ph1_b ph2 ph2_b
+ 0 hia loa vdda 0 vddd 0 mdac_stage
xsb binp binn boutp boutn vrefp vrefn vcm vcmi vbn vbnc vbpc vbcm
+ b_smp b_smp_b b_smpe b_smpe_b b_amp b_amp_b ph2 ph2_b ph1 ph1_b
+ 0 vddd b_amp b_amp_b 0 vddd vdda 0 mdac_core
ccmpp binp 0 40f
ccmpn binn 0 40f

$transient
