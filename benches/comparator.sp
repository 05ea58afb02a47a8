* ==============================================================================
* comparator.sp    comparator threshold and decision time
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
* clock, 7 MHz with 100 ps edges
.param tperiod = 142.8n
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

* strobe, decisions at 5 ns and 147.8 ns
vclk      clksrc  0      pulse(0 {vdd} 5n {tedge} {tedge} {tperiod/2 - tedge} {tperiod})
rclk      clksrc  clk    100
vhalf     half    0      {vdd/2}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut      inp inn thp thn clk outp outn vdda 0 comparator
xladder   vrefp vrefn vcm thp thn 0 ladder

* sampling nodes, 0.5 pF each
xsamplep  inp     0      sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
xsamplen  inn     0      sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1

* second comparator of the stage on the same nodes, thresholds swapped
xmirror   inp inn thn thp clk mirrorp mirrorn vdda 0 comparator

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(outp) v(outn) v(half)

* trip point by bisection on the second decision
setplot const
let low   = 0.10
let high  = 0.20
let step  = 0
let fails = 0
while step < 12
  let middle = (low + high) / 2
  let levelp = 0.9 + middle / 2
  let leveln = 0.9 - middle / 2
  alter vinp dc = levelp
  alter vinn dc = leveln
  tran 100p 162n
  let last  = length(v(outp)) - 1
  let highp = v(outp)[last]
  let highn = v(outn)[last]
  set decidedp = "$&highp"
  set decidedn = "$&highn"
  set runplot  = "$curplot"
  setplot const
  destroy $runplot
  if ($decidedp > 0.9) = ($decidedn > 0.9)
    let fails = fails + 1
  end
  if $decidedp > 0.9
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* a run with both or neither output high leaves the figures unprinted
if fails = 0
  let threshold_mv       = (low + high) / 2 * 1000
  let threshold_error_mv = abs(threshold_mv - 150)
  echo "threshold_mv = $&threshold_mv"
  echo "threshold_error_mv = $&threshold_error_mv"
else
  echo "comparator: $&fails runs without exactly one output high"
end

* decision time at 1 mV either side of the trip point
let levelp = 0.9 + (low + high) / 4 + 0.0005
let leveln = 0.9 - (low + high) / 4 - 0.0005
alter vinp dc = levelp
alter vinn dc = leveln
tran 5p 152n 140n
meas tran clock_above when v(clk) = v(half) rise = 1
meas tran decide_above when v(outp) = v(half) rise = 1
meas tran loser_above max v(outn) from = 147n to = 152n
meas tran inp_base find v(inp) at = 147.7n
meas tran inp_peak max v(inp) from = 147.7n to = 152n
meas tran inp_dip min v(inp) from = 147.7n to = 152n
let above_ns = (decide_above - clock_above) * 1e9
let kick_up  = (inp_peak - inp_base) * 1000
let kick_down = (inp_base - inp_dip) * 1000
set above_ns    = "$&above_ns"
set loser_above = "$&loser_above"
set kick_up     = "$&kick_up"
set kick_down   = "$&kick_down"

let levelp = 0.9 + (low + high) / 4 - 0.0005
let leveln = 0.9 - (low + high) / 4 + 0.0005
alter vinp dc = levelp
alter vinn dc = leveln
tran 5p 152n 140n
meas tran clock_below when v(clk) = v(half) rise = 1
meas tran decide_below when v(outn) = v(half) rise = 1
meas tran loser_below max v(outp) from = 147n to = 152n
let below_ns = (decide_below - clock_below) * 1e9
set below_ns    = "$&below_ns"
set loser_below = "$&loser_below"

* the losing output must stay low
setplot const
if ($loser_above < 0.3) and ($loser_below < 0.3)
  let decision_ns = $above_ns
  if $below_ns > $above_ns
    let decision_ns = $below_ns
  end
  let kickback_mv = $kick_up
  if $kick_down > $kick_up
    let kickback_mv = $kick_down
  end
  echo "decision_ns = $&decision_ns"
  echo "kickback_mv = $&kickback_mv"
else
  echo "comparator: losing output rose"
end
.endc

.end
