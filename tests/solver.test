package require tcltest
namespace import tcltest::*

source [file join [file dirname [info script]] .. tools solver.tcl]

set bench {wake 1 false_wakes 0 trim_code 7 lock_us 30.1}

test solver-1 {equal decisions and locks 1.5 us apart are the same} {
    lmap row [solver::compare $bench {wake 1 false_wakes 0 trim_code 7 lock_us 31.6}] { lindex $row 3 }
} {same same same same}
test solver-2 {locks 2.5 us apart differ, in either order} {
    list [lindex [solver::compare $bench {wake 1 false_wakes 0 trim_code 7 lock_us 32.6}] 3 3] \
        [lindex [solver::compare {wake 1 false_wakes 0 trim_code 7 lock_us 32.6} $bench] 3 3]
} {differs differs}
test solver-3 {another trim code or false-wake count differs} {
    lmap row [lrange [solver::compare $bench {wake 1 false_wakes 1 trim_code 6 lock_us 30.1}] 1 2] { lindex $row 3 }
} {differs differs}
test solver-4 {a missing or garbled figure differs} {
    list [lindex [solver::compare $bench {false_wakes 0 trim_code 7 lock_us 30.1}] 0 3] \
        [lindex [solver::compare $bench {wake 1 false_wakes 0 trim_code 7 lock_us 3o.1}] 3 3]
} {differs differs}
test solver-5 {figures are read from bench output lines only} {
    solver::figures "trim at 1.8 V\nwake = 1\nlock_us not measured: no lock\nfalse_wakes = 0"
} {wake 1 false_wakes 0}
test solver-6 {pass tables compare whole, and a missing one differs} {
    list [lindex [solver::compare_tables "5 pass\n6 fail" "5 pass\n6 fail"] 0 3] \
        [lindex [solver::compare_tables "5 pass\n6 fail" "5 pass\n6 pass"] 0 3] \
        [lindex [solver::compare_tables "5 pass" ""] 0 3]
} {same differs differs}

cleanupTests
