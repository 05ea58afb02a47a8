# ==============================================================================
# jobs.test    error scan of ngspice logs
# ==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. measure jobs.tcl]

set reversal "Error: time reversal (1.234567e-06->1.23456e-06) in Icarus Shim VPI!"

test scan-clean {a log without errors passes, a figure named error_lsb included} -body {
    jobs::scan_log "Circuit: deck\nerror_lsb = 0\nfatality_count = 1\n" 0
} -result {{} 0}

test scan-error {an error line fails, upper or lower case} -body {
    list [lindex [jobs::scan_log "Circuit: deck\nError: unknown subckt xq\nmore\n" 0] 0] \
        [lindex [jobs::scan_log "  fatal: no memory\n" 0] 0]
} -result {{Error: unknown subckt xq} {  fatal: no memory}}

test scan-timestep {timestep too small fails} -body {
    lindex [jobs::scan_log "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n" 0] 0
} -match glob -result {*Timestep too small*}

test scan-reversal-plain {a shim notice fails without -cosim} -body {
    jobs::scan_log "$reversal\n" 0
} -result [list $reversal 0]

test scan-reversal-cosim {shim notices are counted with -cosim, other errors still fail} -body {
    list [jobs::scan_log "$reversal\nok\n$reversal\n" 1] \
        [jobs::scan_log "$reversal\nError: singular matrix\n" 1]
} -result [list {{} 2} {{Error: singular matrix} 1}]

cleanupTests
