* settling of the stage model from the charge-shared start
* ==============================================================================
* settle.sp    stage A amplifying into stage B with clocked phases
* ==============================================================================
* Filled in by benches/model.tcl. The input alternates between two levels of
* the zero sub-range each period, so every amplify phase of stage A starts
* from the charge that stage B's capacitors and A's shorted outputs share.

$includes

$supplies
xladder vrefp vrefn vcm thp thn 0 ladder
xbias   ibias vbn vbnc vbpc vbcm vcmi vdda 0 bias
xdec_refp vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xdec_refn vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

$input
$phases

xa inp inn aoutp aoutn vrefp vrefn vcm vcmi vbn vbnc vbpc vbcm
+ a_smp a_smp_b a_smpe a_smpe_b a_amp a_amp_b ph1 ph1_b ph2 ph2_b
+ 0 vddd a_amp a_amp_b 0 vddd vdda 0 mdac_core
xb aoutp aoutn boutp boutn vrefp vrefn vcm vcmi vbn vbnc vbpc vbcm
+ b_smp b_smp_b b_smpe b_smpe_b b_amp b_amp_b ph2 ph2_b ph1 ph1_b
+ 0 vddd b_amp b_amp_b 0 vddd vdda 0 mdac_core
* comparators of stage B, estimated at 20 fF a side each
ccmpp aoutp 0 40f
ccmpn aoutn 0 40f

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
save aoutp aoutn
tran 0.05n $stop $start 0.25n
wrdata settle.txt v(aoutp) v(aoutn)
.endc
.end
