package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/trim/trim.tcl
set cases $root/tests/cases/trim

proc from_table {name} {
    trim::search [list trim::table_backend $::cases/$name.tbl]
}

# known answers
test centre-1 {a run of five picks its middle} {
    dict get [from_table centre_5_9] code
} 7
test centre-2 {a clean run has no notes} {
    dict get [from_table centre_5_9] notes
} {}
test tie-1 {an even run picks the lower middle, table ascending} {
    dict get [from_table tie_5_8_up] code
} 6
test tie-2 {an even run picks the lower middle, table descending} {
    dict get [from_table tie_5_8_down] code
} 6
test tie-3 {two passing codes pick the lower, ascending} {
    dict get [from_table tie_7_8_up] code
} 7
test tie-4 {two passing codes pick the lower, descending} {
    dict get [from_table tie_7_8_down] code
} 7
test single-1 {one passing code is picked} {
    dict get [from_table single_11] code
} 11
test passing-1 {the passing list is in code order} {
    dict get [from_table tie_5_8_down] passing
} {5 6 7 8}

# reported but still trimmed
test gap-1 {a gap is reported and the middle passing code is still picked} {
    set result [from_table gap]
    list [dict get $result code] [string match "*gap*" [dict get $result notes]]
} {4 1}
test edge-1 {a run touching code 0 is reported} {
    set result [from_table touch_0]
    list [dict get $result code] [string match "*code 0*" [dict get $result notes]]
} {1 1}
test edge-2 {a run touching code 15 is reported} {
    set result [from_table touch_15]
    list [dict get $result code] [string match "*code 15*" [dict get $result notes]]
} {14 1}

# failures
test fail-1 {no passing code fails} -body {
    from_table none
} -returnCodes error -match glob -result {*no code passes*}
test fail-2 {a missing code fails} -body {
    from_table missing_12
} -returnCodes error -match glob -result {*15 codes*}
test fail-3 {a garbled line fails} -body {
    from_table garbled
} -returnCodes error -match glob -result {*not understood*}
test fail-4 {a code given twice fails} -body {
    from_table duplicate
} -returnCodes error -match glob -result {*twice*}
test fail-5 {a code out of range fails} -body {
    from_table out_of_range
} -returnCodes error -match glob -result {*out of range*}
test fail-6 {an empty table fails} -body {
    from_table empty
} -returnCodes error -match glob -result {*0 codes*}
test fail-7 {a missing table fails} -body {
    from_table no_such_table
} -returnCodes error -match glob -result {*cannot read*}
test fail-8 {a backend answer that is not 0 or 1 fails} -body {
    proc odd_backend {code} { return maybe }
    trim::search odd_backend
} -returnCodes error -match glob -result {*not 0 or 1*}
test fail-9 {a failing trial fails the search} -body {
    proc broken_backend {code} { if {$code == 9} { error "simulation failed" }; return 1 }
    trim::search broken_backend
} -returnCodes error -result {simulation failed}

# the script as the tester runs it
test script-1 {the command line prints the table and the code} {
    set output [exec tclsh $root/trim/trim.tcl table $cases/tie_5_8_down.tbl]
    list [regexp {trim code 6} $output] [llength [regexp -all -inline -line {^ +[0-9]+ +[01]$} $output]]
} {1 16}
test script-2 {the command line fails on a garbled table} -body {
    exec tclsh $root/trim/trim.tcl table $cases/garbled.tbl
} -returnCodes error -match glob -result {*not understood*}

cleanupTests
