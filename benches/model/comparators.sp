* comparator thresholds of the stage model
* ==============================================================================
* comparators.sp    comparator thresholds with the ladder, one set of stages
* ==============================================================================
* Filled in by benches/model.tcl. Each comparator has its own input pair,
* driven through 1 kOhm and loaded with 0.5 pF a side for the sampling
* capacitors as in benches/comparator.sp, so all of them are searched in the
* same runs. The upper one sits behind the threshold select switches of its
* stage. Each threshold is found by bisection on the second decision of a
* short run at a DC level.

$includes

vdda_src  vdda    0 $vdd
vddd_src  vddd    0 $vddd
vrefp_src vrefp_s 0 1.2
rrefp     vrefp_s vrefp 50
vrefn_src vrefn_s 0 0.6
rrefn     vrefn_s vrefn 50
xladder vrefp vrefn vcm thp thn 0 ladder

* strobe rising at 5 ns and one clock period later, through a kit inverter
vstrobe_in strobe_in 0 pulse($vddd 0 5n 0.1n 0.1n $strobe_width $strobe_period)
xstrobe    strobe_in 0 0 vddd vddd strobe sky130_fd_sc_hd__inv_2

$stages

.control
set num_threads = 1
save $saves
$bisection
.endc
.end
