* noise of the stage model from .noise
* ==============================================================================
* noise.sp    amplify and sampling noise of stage A into stage B
* ==============================================================================
* Filled in by benches/model.tcl. Stage A is an opened core with its gates
* tied back to its summing nodes, so the loop is whole and the summing and
* cmfb nodes are reachable for the same bench-only DC paths as in blocks.sp.
* Stage B is the core from the netlist, sampling A's outputs. .noise runs
* with the sparse solver, because KLU breaks it. Both runs start at 10 kHz,
* above the 4 kHz corner of the 1 kH path, below which the bench's DC path
* would open the loop.

$includes
.include $opened

$supplies
xladder vrefp vrefn vcm thp thn 0 ladder
xbias   ibias vbn vbnc vbpc vbcm vcmi vdda 0 bias

* input through 1 kOhm per side, at 0 V differential
vinp_src inp_s 0 dc 0.9 ac 0
rinp     inp_s inp 1k
vinn_src inn_s 0 dc 0.9
rinn     inn_s inn 1k

$controls

xa inp inn aoutp aoutn vrefp vrefn vcm vcmi vbn vbnc vbpc vbcm $a_controls vdda 0
+ asump asumn asump asumn acmfb acmfb mdac_core_open
xb aoutp aoutn boutp boutn vrefp vrefn vcm vcmi vbn vbnc vbpc vbcm $b_controls vdda 0 mdac_core
ccmpp aoutp 0 40f
ccmpn aoutn 0 40f

lsump asump vcmi 1k
lsumn asumn vcmi 1k
basrv asrv 0 v = 'max(0, min(v(vdda), v(vbn) + 100 * ((v(aoutp) + v(aoutn)) / 2 - v(vcm))))'
lacm  asrv acmfb 1meg

* Sampled charge of stage A per unit input capacitance, as a voltage. A probe
* only: nothing is connected to it.
bprobe probe 0 v = '(v(asump) - v(xa.b1p) + v(asump) - v(xa.b2p) - v(asumn) + v(xa.b1n) - v(asumn) + v(xa.b2n)) / 2'

.control
set num_threads = 1
option sparse
$amplify
noise v(aoutp, aoutn) vinp_src dec 20 10k 10g
setplot noise2
let amplify_noise_uv = 1e6 * onoise_total
echo "amplify_noise_uv = $&amplify_noise_uv"
$sample
noise v(probe) vinp_src dec 20 10k 10g
setplot noise4
let sample_noise_uv = 1e6 * onoise_total
echo "sample_noise_uv = $&sample_noise_uv"
.endc
.end
