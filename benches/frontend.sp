* ==============================================================================
* frontend.sp    front-end switch on-resistance, tracking and switch drive
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/frontend.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

* source impedance of the input driver
.param rsource = 1k
* test current for the on-resistance
.param itest   = 1u
* tracking window, five half periods of 7 MHz
.param ttrack  = 357n
* track falls, then rises again
.param tfall   = 380n
.param trise   = 450n

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

vdda      vdda    0      {vdd}
vddd      vddd    0      {vddd}
vssd      vssd    0      0
vcm       vcm     0      0.9

* track from the sequencer's output cell, clkinv_1, driven through 50 ohm
vtrack    trk_s   0      pwl(0 0 {tfall} 0 {tfall + 0.2n} {vddd} {trise} {vddd} {trise + 0.2n} 0)
rtrack    trk_s   trk_in 50
xtrack    trk_in  vssd vssd vddd vddd track sky130_fd_sc_hd__clkinv_1

* input, full-scale differential step at 10 ns for the transient
vlevel    level   0      dc 0.9  pwl(0 0.6  10n 0.6  11n 1.2)
vlevelb   levelb  0      dc 0.9  pwl(0 1.2  10n 1.2  11n 0.6)
rsourcep  level   vinp   {rsource}
rsourcen  levelb  vinn   {rsource}
itest     ainp    0      dc 0

* stage outputs, shorted during sampling
voutcm    outcm   0      0.9
routap    outcm   aoutp  100
routan    outcm   aoutn  100
routbp    outcm   boutp  100
routbn    outcm   boutn  100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut vinp vinn ainp ainn aoutp aoutn binp binn boutp boutn vcm track
+ vdda 0 vddd vssd frontend

* stage inputs, C1 + C2 bottom plates with junctions, about 1.1 pF
xloadap   ainp    0      sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xloadan   ainn    0      sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xloadbp   binp    0      sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xloadbn   binn    0      sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* A pair counts as off once both its gate lines have crossed mid-supply and
* as on once either has. The break is the least time between one pair going
* off and the other coming on, over both edges of track.

.control
set num_threads=1

* on-resistance against input level
alter itest dc = 1u
dc vlevel 0.6 1.2 0.025
let ron = (v(vinp) - v(ainp)) / 1u
print v(vinp) ron
let ron_max_ohm    = maximum(ron)
let ron_spread_ohm = maximum(ron) - minimum(ron)
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_spread_ohm = $&ron_spread_ohm"

* full-scale step, settled to within 0.05 mV, then the track edges
alter itest dc = 0
save v(vddd) v(ainp) v(ainn) v(track) v(xdut.track_n) v(xdut.track_p) v(xdut.ring_n) v(xdut.ring_p)
tran 0.02n 500n 0 0.05n
let vdiff = v(ainp) - v(ainn)
meas tran tenter when vdiff = 0.59995 cross = last to = 375n
let track_settle_ns = (tenter - 10n) * 1e9
echo "track_settle_ns = $&track_settle_ns"

let half   = v(vddd)[0] / 2
let tenth  = v(vddd)[0] / 10
let ninety = v(vddd)[0] * 0.9
meas tran tn_off  when v(xdut.track_n) = half fall = 1 from = 370n
meas tran tp_off  when v(xdut.track_p) = half rise = 1 from = 370n
meas tran rn_on   when v(xdut.ring_n)  = half rise = 1 from = 370n
meas tran rp_on   when v(xdut.ring_p)  = half fall = 1 from = 370n
meas tran rn_off  when v(xdut.ring_n)  = half fall = 1 from = 440n
meas tran rp_off  when v(xdut.ring_p)  = half rise = 1 from = 440n
meas tran tn_on   when v(xdut.track_n) = half rise = 1 from = 440n
meas tran tp_on   when v(xdut.track_p) = half fall = 1 from = 440n
meas tran tp_10   when v(xdut.track_p) = tenth rise = 1 from = 370n
meas tran tp_90   when v(xdut.track_p) = ninety rise = 1 from = 370n
meas tran rp_90   when v(xdut.ring_p)  = ninety fall = 1 from = 370n
meas tran rp_10   when v(xdut.ring_p)  = tenth fall = 1 from = 370n
meas tran trk_in  when v(track) = half fall = 1 from = 370n
let break_fall = min(rn_on, rp_on) - max(tn_off, tp_off)
let break_rise = min(tn_on, tp_on) - max(rn_off, rp_off)
let track_break_ns = min(break_fall, break_rise) * 1e9
let track_edge_ns  = max(tp_90 - tp_10, rp_10 - rp_90) * 1e9
let track_delay_ns = (max(tn_off, tp_off) - trk_in) * 1e9
echo "track_break_ns = $&track_break_ns"
echo "track_edge_ns = $&track_edge_ns"
echo "track_delay_ns = $&track_delay_ns"
.endc

.end
