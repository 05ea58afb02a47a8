* clkgen phase non-overlap and early sampling edge over one frame
* ==============================================================================
* clkgen.sp    Phase gaps and early edge lead of clkgen
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/clkgen.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

* 7 MHz clock, first rising edge, edge time
.param period = 142.857n
.param first  = 10n
.param edge   = 0.2n

* frame c0 to c6 starts at clock period 1
.param frame  = {first + period}

* TG gate load of one stage on every phase
.param cload  = 0.3p

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

vsupply vddd 0 {vddd}
vground vssd 0 0

* clock through 50 ohm
vclock clock_source 0 pulse(0 {vddd} {first} {edge} {edge} {period / 2 - edge} {period})
rclock clock_source clk 50

* sequencer enables from its own flop cells, a_amp_en on falling edges
* through c0.2 to c4.2 and b_amp_en on rising edges from c1 to c5
va_next a_next 0 pwl(0 0 {frame + 10n} 0 {frame + 10n + edge} {vddd}
+                     {frame + 5 * period + 10n} {vddd} {frame + 5 * period + 10n + edge} 0)
vb_next b_next 0 pwl(0 0 {frame + period / 2 + 10n} 0 {frame + period / 2 + 10n + edge} {vddd}
+                     {frame + 5.5 * period + 10n} {vddd} {frame + 5.5 * period + 10n + edge} 0)
xa_flop clk a_next vddd vssd vssd vddd vddd a_amp_en sky130_fd_sc_hd__dfrtn_1
xb_flop clk b_next vddd vssd vssd vddd vddd b_amp_en sky130_fd_sc_hd__dfrtp_1

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------

xclkgen clk a_amp_en b_amp_en
+ a_smp a_smp_b a_smpe a_smpe_b a_amp a_amp_b
+ b_smp b_smp_b b_smpe b_smpe_b b_amp b_amp_b
+ ph1 ph1_b ph2 ph2_b vddd vssd clkgen

c_a_smp    a_smp    0 {cload}
c_a_smp_b  a_smp_b  0 {cload}
c_a_smpe   a_smpe   0 {cload}
c_a_smpe_b a_smpe_b 0 {cload}
c_a_amp    a_amp    0 {cload}
c_a_amp_b  a_amp_b  0 {cload}
c_b_smp    b_smp    0 {cload}
c_b_smp_b  b_smp_b  0 {cload}
c_b_smpe   b_smpe   0 {cload}
c_b_smpe_b b_smpe_b 0 {cload}
c_b_amp    b_amp    0 {cload}
c_b_amp_b  b_amp_b  0 {cload}
c_ph1      ph1      0 {cload}
c_ph1_b    ph1_b    0 {cload}
c_ph2      ph2      0 {cload}
c_ph2_b    ph2_b    0 {cload}

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Every switch counts as off once both its gates have crossed mid-supply and
* as on once either has, so the gaps below are the worst of true and
* complement. Each edge is searched for within 10 ns after its clock edge,
* and a time that is missing or outside that window withholds every figure.
* Edge times go to /dev/null so that only the figures print as name = value.

.control
set num_threads = 1
save clk a_smp a_smp_b a_smpe a_smpe_b a_amp a_amp_b b_smp b_smp_b b_smpe b_smpe_b
+ b_amp b_amp_b ph1 ph1_b ph2 ph2_b vddd
tran 1n 1.3u 0 0.1n

let half   = v(vddd)[0] / 2
let period = 142.857n
let first  = 10n
let window = 10n
let gap_min  = 1
let gap_max  = 0
let lead_min = 1
let lead_max = 0
let bad      = 0

* stage A amplifies from rising edges and stage B from falling edges
let a_offset = 0
let b_offset = period / 2

foreach stage a b
  let k = 2
  while k <= 6
    * amplify starts: smpe, then smp open, then amp closes
    let start = first + k * period + {$stage}_offset
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    let t5 = -1
    let t6 = -1
    meas tran t1 when v({$stage}_smpe)=half   fall=1 td=$&start > /dev/null
    meas tran t2 when v({$stage}_smpe_b)=half rise=1 td=$&start > /dev/null
    meas tran t3 when v({$stage}_smp)=half    fall=1 td=$&start > /dev/null
    meas tran t4 when v({$stage}_smp_b)=half  rise=1 td=$&start > /dev/null
    meas tran t5 when v({$stage}_amp)=half    rise=1 td=$&start > /dev/null
    meas tran t6 when v({$stage}_amp_b)=half  fall=1 td=$&start > /dev/null
    let times = vector(6)
    let times[0] = t1
    let times[1] = t2
    let times[2] = t3
    let times[3] = t4
    let times[4] = t5
    let times[5] = t6
    let bad = bad + (minimum(times) lt start) + (maximum(times) gt start + window)
    let early_off_first = min(t1, t2)
    let early_off_last  = max(t1, t2)
    let smp_off_first   = min(t3, t4)
    let smp_off_last    = max(t3, t4)
    let amp_on_first    = min(t5, t6)
    let amp_on_last     = max(t5, t6)
    let gap_min  = min(gap_min, amp_on_first - smp_off_last)
    let gap_max  = max(gap_max, amp_on_last - smp_off_first)
    let lead_min = min(lead_min, smp_off_first - early_off_last)
    let lead_max = max(lead_max, smp_off_last - early_off_first)

    * amplify ends: amp opens, then smp and smpe close
    let start = start + period / 2
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    let t5 = -1
    let t6 = -1
    meas tran t1 when v({$stage}_amp)=half    fall=1 td=$&start > /dev/null
    meas tran t2 when v({$stage}_amp_b)=half  rise=1 td=$&start > /dev/null
    meas tran t3 when v({$stage}_smp)=half    rise=1 td=$&start > /dev/null
    meas tran t4 when v({$stage}_smp_b)=half  fall=1 td=$&start > /dev/null
    meas tran t5 when v({$stage}_smpe)=half   rise=1 td=$&start > /dev/null
    meas tran t6 when v({$stage}_smpe_b)=half fall=1 td=$&start > /dev/null
    let times = vector(6)
    let times[0] = t1
    let times[1] = t2
    let times[2] = t3
    let times[3] = t4
    let times[4] = t5
    let times[5] = t6
    let bad = bad + (minimum(times) lt start) + (maximum(times) gt start + window)
    let amp_off_first = min(t1, t2)
    let amp_off_last  = max(t1, t2)
    let on_first      = min(min(t3, t4), min(t5, t6))
    let on_last       = max(t3, t4)
    let gap_min = min(gap_min, on_first - amp_off_last)
    let gap_max = max(gap_max, on_last - amp_off_first)
    let k = k + 1
  end
end

* free-running cmfb phases, ph1 after rising and ph2 after falling edges
let k = 1
while k <= 8
  foreach phase 0 1
    let start = first + k * period + $phase * period / 2
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    if $phase = 0
      meas tran t1 when v(ph2)=half   fall=1 td=$&start > /dev/null
      meas tran t2 when v(ph2_b)=half rise=1 td=$&start > /dev/null
      meas tran t3 when v(ph1)=half   rise=1 td=$&start > /dev/null
      meas tran t4 when v(ph1_b)=half fall=1 td=$&start > /dev/null
    else
      meas tran t1 when v(ph1)=half   fall=1 td=$&start > /dev/null
      meas tran t2 when v(ph1_b)=half rise=1 td=$&start > /dev/null
      meas tran t3 when v(ph2)=half   rise=1 td=$&start > /dev/null
      meas tran t4 when v(ph2_b)=half fall=1 td=$&start > /dev/null
    end
    let times = vector(4)
    let times[0] = t1
    let times[1] = t2
    let times[2] = t3
    let times[3] = t4
    let bad = bad + (minimum(times) lt start) + (maximum(times) gt start + window)
    let gap_min = min(gap_min, min(t3, t4) - max(t1, t2))
    let gap_max = max(gap_max, max(t3, t4) - min(t1, t2))
  end
  let k = k + 1
end

let nonoverlap_min_ns  = gap_min * 1e9
let nonoverlap_max_ns  = gap_max * 1e9
let early_lead_min_ns  = lead_min * 1e9
let early_lead_max_ns  = lead_max * 1e9
if bad = 0
  echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
  echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
  echo "early_lead_min_ns = $&early_lead_min_ns"
  echo "early_lead_max_ns = $&early_lead_max_ns"
else
  echo "clkgen: $&bad edge searches failed, no figures"
end
.endc

.end
