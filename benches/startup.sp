* startup: output common mode 4 us after a 1 us supply ramp

* ==============================================================================
* startup.sp    adc_core from a supply ramp, reset held through it
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include spice/mdac_stage.spice
.include spice/frontend.spice
.include spice/clkgen.spice
.include build/netlist/sequencer.spice
.include spice/adc_core.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

* 7 MHz clock period
.param period = {1u / 7}
* supply ramp from zero
.param ramp   = 1u
* reset release and start, after the ramp
.param reset_end  = 1.5u
.param start_time = 2u

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* Every bench supply, reference and bias follows one ramp, and the clock swing
* follows the logic supply.

vramp    ramp 0 pwl(0 0 {ramp} 1)
bvdda    vdda 0 v = {vdd} * v(ramp)
bvddd    vddd 0 v = {vddd} * v(ramp)
bvrefp   vrefp_s 0 v = 1.2 * v(ramp)
rrefp    vrefp_s vrefp 50
bvrefn   vrefn_s 0 v = 0.6 * v(ramp)
rrefn    vrefn_s vrefn 50
bibias   vdda ibias_s i = 10u * v(ramp)
rbiaspar vdda ibias_s 10meg
rbias    ibias_s ibias 1k
vclkunit clku 0 pulse(0 1 {period} 0.2n 0.2n {period / 2 - 0.2n} {period})
bclk     clk_s 0 v = v(vddd) * v(clku)
rclk     clk_s clk 50
vrstunit rstu 0 pwl(0 0 {reset_end} 0 {reset_end + 1n} 1)
brst     rst_s 0 v = v(vddd) * v(rstu)
rrst     rst_s rst_n 50
vstunit  stu 0 pwl(0 0 {start_time} 0 {start_time + 1n} 1)
bstart   start_s 0 v = v(vddd) * v(stu)
rstart   start_s start 50
vinp_src vinp_s 0 0.95
rinp     vinp_s vinp 1k
vinn_src vinn_s 0 0.85
rinn     vinn_s vinn 1k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------

xadc vinp vinn vrefp vrefn ibias clk rst_n start
+ raw18 raw17 raw16 raw15 raw14 raw13 raw12 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 
+ raw_done vdda 0 vddd 0 adc_core

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------
* Each stage's output common mode at the end of both clock halves before the
* judging time (5 us, 1 ns before the clock edges at 4.9286 and 5 us),
* against the 0.9 V midpoint of the bench references. The converter must also
* have finished two conversions by then.

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
save v(xadc.aoutp) v(xadc.aoutn) v(xadc.boutp) v(xadc.boutn) v(raw_done)
tran 0.5n 5.002u 0 2n
let judge  = 5e-6
let high   = judge - 1e-6 / 14 - 1e-9
let low    = judge - 1e-9
let common_a = (v(xadc.aoutp) + v(xadc.aoutn)) / 2 - 0.9
let common_b = (v(xadc.boutp) + v(xadc.boutn)) / 2 - 0.9
meas tran cm_a_high find common_a at=$&high
meas tran cm_a_low  find common_a at=$&low
meas tran cm_b_high find common_b at=$&high
meas tran cm_b_low  find common_b at=$&low
meas tran second_done when v(raw_done)=0.9 rise=2
let second_done_us = second_done * 1e6
let worst = abs(cm_a_high)
if abs(cm_a_low) > worst
  let worst = abs(cm_a_low)
end
if abs(cm_b_high) > worst
  let worst = abs(cm_b_high)
end
if abs(cm_b_low) > worst
  let worst = abs(cm_b_low)
end
let worst_mv = 1e3 * worst
let judge_time_us = judge * 1e6
echo "cm_error_mv = $&worst_mv"
echo "judge_time_us = $&judge_time_us"
echo "second_done_us = $&second_done_us"
.endc
.end
