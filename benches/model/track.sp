* front-end tracking delay of the stage model
* ==============================================================================
* track.sp    tracking delay of the front end into stage A against level
* ==============================================================================
* Filled in by benches/model.tcl. The front end tracks into stage A held in
* its sampling phase, and the delay at each input level is the phase of the
* small-signal transfer at the test frequency.

$includes

$supplies
xladder vrefp vrefn vcm thp thn 0 ladder
xbias   ibias vbn vbnc vbpc vbcm vcmi vdda 0 bias

vinp_src inp_s 0 dc 0.9 ac 0.5
rinp     inp_s vinp 1k
vinn_src inn_s 0 dc 0.9 ac 0.5 180
rinn     inn_s vinn 1k
vtrk     trk 0 $vddd

$controls

xfront vinp vinn ainp ainn aoutp aoutn binp binn boutp boutn vcm trk vdda 0 vddd 0 frontend
xsa ainp ainn aoutp aoutn vrefp vrefn vcm vcmi thp thn vbn vbnc vbpc vbcm
+ $a_controls 0 hia loa vdda 0 vddd 0 mdac_stage
xb binp binn boutp boutn vrefp vrefn vcm vcmi vbn vbnc vbpc vbcm $b_controls vdda 0 mdac_core

.control
set num_threads = 1
option sparse
$level_analyses
.endc
.end
