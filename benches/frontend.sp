* ==============================================================================
* frontend.sp    front-end track switch on-resistance and tracking
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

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

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

vdda      vdda    0      {vdd}
vcm       vcm     0      0.9
vtrack    track   0      {vdd}
vtrackb   track_b 0      0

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

xdut vinp vinn ainp ainn aoutp aoutn binp binn boutp boutn vcm track track_b
+ vdda 0 frontend

* stage inputs, C1 + C2 bottom plates with junctions, about 1.1 pF
xloadap   ainp    0      sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xloadan   ainn    0      sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xloadbp   binp    0      sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1
xloadbn   binn    0      sky130_fd_pr__cap_mim_m3_1 W=23 L=23 MF=1 m=1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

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

* full-scale step, settled to within 0.05 mV
alter itest dc = 0
tran 0.1n 367n
let vdiff = v(ainp) - v(ainn)
meas tran tenter when vdiff = 0.59995 cross = last
let track_settle_ns = (tenter - 10n) * 1e9
echo "track_settle_ns = $&track_settle_ns"
.endc

.end
