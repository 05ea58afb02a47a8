* OTA transfer, gate and MIM capacitance of the stage model
* ==============================================================================
* blocks.sp    OTA transfer and capacitances, one set of stages
* ==============================================================================
* Filled in by benches/model.tcl, once for the nominal stage and once for
* each mismatch set. Each opened core sits in its amplify phase with the gates
* of its input pair in an inverting loop of 100 MOhm and 1 GOhm, which holds
* the OTA in its linear range while the sweep reads its DC transfer, and is
* open at the 100 MHz of the capacitance run. The summing nodes reach vcmi
* through 1 kH and the cmfb node follows a clamped servo through 1 MH, which
* sets the operating point that the switched cmfb would hold.

$includes
.include $opened

$supplies
xladder vrefp vrefn vcm thp thn 0 ladder
xbias   ibias vbn vbnc vbpc vbcm vcmi vdda 0 bias

$controls
$stages
$unit_lines

.control
set num_threads = 1
option sparse
op
let vref_volts = v(vrefp) - v(vrefn)
let vcm_volts = v(vcm)
let vcmi_volts = v(vcmi)
echo "vref_volts = $&vref_volts"
echo "vcm_volts = $&vcm_volts"
echo "vcmi_volts = $&vcmi_volts"
$analyses
.endc
.end
