* ==============================================================================
* comparator_mismatch.sp    stage comparator thresholds, one mismatch sample
* ==============================================================================

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

.option method=gear

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

* source impedance of the stage outputs and the reference
.param rsource = 1k
.param rref    = 50
* strobes at 2 ns and 22 ns, 100 ps edges
.param tedge   = 100p

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

vdda      vdda    0      {vdd}
vrefp     refp    0      1.2
vrefn     refn    0      0.6
rrefp     refp    vrefp  {rref}
rrefn     refn    vrefn  {rref}

* differential input around 0.9 V, set by the control block
vinp      srcp    0      dc 0.975
vinn      srcn    0      dc 0.825
rsourcep  srcp    inp    {rsource}
rsourcen  srcn    inn    {rsource}

vclk      clksrc  0      pulse(0 {vdd} 2n {tedge} {tedge} 10n 20n)
rclk      clksrc  clk    100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* Both comparators of a stage on the ladder that sets their thresholds. Each
* is a separate instance, so each draws its own mismatch.

xladder   vrefp vrefn vcm thp thn 0 ladder
xhigh     inp inn thp thn clk highp highn vdda 0 comparator
xlow      inp inn thn thp clk lowp lown vdda 0 comparator

* sampling nodes, 0.5 pF each
xsamplep  inp     0      sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xsamplen  inn     0      sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Each trip point is found by bisection on the second decision after the
* operating point, to 1.2 mV over a 300 mV window. A run with both or neither
* output of a comparator high withholds every figure.

.control
set num_threads=1
save v(highp) v(highn) v(lowp) v(lown)
setplot const
let fails = 0

foreach upper_side 1 0
  if $upper_side = 1
    set side = high
    let low  = 0
    let high = 0.3
  else
    set side = low
    let low  = -0.3
    let high = 0
  end
  let step = 0
  while step < 8
    let middle = (low + high) / 2
    let levelp = 0.9 + middle / 2
    let leveln = 0.9 - middle / 2
    alter vinp dc = levelp
    alter vinn dc = leveln
    tran 50p 27n
    let last = length(v({$side}p)) - 1
    let upper = v({$side}p)[last]
    let lower = v({$side}n)[last]
    set decided_up = "$&upper"
    set decided_down = "$&lower"
    set runplot = "$curplot"
    setplot const
    destroy $runplot
    if ($decided_up > 0.9) = ($decided_down > 0.9)
      let fails = fails + 1
    end
    if $upper_side = 1
      if $decided_up > 0.9
        let high = middle
      else
        let low = middle
      end
    else
      if $decided_down > 0.9
        let low = middle
      else
        let high = middle
      end
    end
    let step = step + 1
  end
  if $upper_side = 1
    let threshold_high = (low + high) / 2 * 1000
  else
    let threshold_low = (low + high) / 2 * 1000
  end
end

if fails = 0
  let error_high = abs(threshold_high - 150)
  let error_low  = abs(threshold_low + 150)
  let threshold_error_mv = max(error_high, error_low)
  echo "threshold_high_mv = $&threshold_high"
  echo "threshold_low_mv = $&threshold_low"
  echo "threshold_error_mv = $&threshold_error_mv"
else
  echo "comparator_mismatch: $&fails runs without exactly one output high"
end
.endc

.end
