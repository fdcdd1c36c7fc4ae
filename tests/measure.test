package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/benches/lib/measure.tcl
source $root/benches/lib/spice.tcl
set T 1e-6

proc near {a b {tol 1e-12}} { expr {abs($a - $b) <= $tol} }

# a preamble: alternating DIN edges every chip, rising first
proc din_edges {count} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [list [expr {$k * $::T}] [expr {$k % 2 ? -1 : 1}]]
    }
    return $edges
}

# Q2 edges one chip behind DIN plus an error (fraction of a chip) per edge
proc q2_edges {errors {polarity 1}} {
    set edges {}
    set k 0
    foreach error $errors {
        lappend edges [list [expr {($k + 1 + $error) * $::T}] [expr {$polarity * ($k % 2 ? -1 : 1)}]]
        incr k
    }
    return $edges
}

# edges
test edges-1 {crossings are interpolated and carry their direction} {
    set edges [measure::edges {0 1 2 3} {0 2 2 0} 0.5]
    list [near [lindex $edges 0 0] 0.25] [lindex $edges 0 1] [near [lindex $edges 1 0] 2.75] [lindex $edges 1 1]
} {1 1 1 -1}
test edges-2 {no crossing gives no edge} {
    measure::edges {0 1 2} {0 0.2 0.1} 0.5
} {}
test edges-3 {garbled values fail} -body {
    measure::edges {0 1 2} {0 x 1} 0.5
} -returnCodes error -match glob -result {*not a number*}
test edges-4 {unequal lengths fail} -body {
    measure::edges {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*against*}
test edges-5 {empty data fails} -body {
    measure::edges {} {} 0.5
} -returnCodes error -match glob -result {*empty*}

# lag and lock
test lags-1 {each output edge is paired with the input edge of its own direction} {
    set lags [measure::lags [din_edges 4] [q2_edges {0.03 -0.02}] $T]
    list [near [lindex $lags 0 2] 1.03e-6 1e-15] [near [lindex $lags 1 2] 0.98e-6 1e-15]
} {1 1}
test preceding-1 {a line of unknown delay: each output edge against the last input edge of its direction} {
    # taps 0.43 chip behind rising and 0.50 chip behind falling DIN edges
    set outputs [list [list [expr {0.43 * $T}] 1] [list [expr {1.50 * $T}] -1] [list [expr {2.43 * $T}] 1]]
    set lags [measure::preceding_lags [din_edges 4] $outputs]
    list [near [lindex $lags 0 2] 0.43e-6 1e-15] [near [lindex $lags 1 2] 0.50e-6 1e-15] [near [lindex $lags 2 2] 0.43e-6 1e-15]
} {1 1 1}
test preceding-2 {a lag of more than a chip is not halved} {
    set lags [measure::preceding_lags [din_edges 4] [list [list [expr {1.45 * $T}] 1]]]
    near [lindex $lags 0 2] 1.45e-6 1e-15
} 1
test preceding-3 {an output edge of the other direction pairs with the other input edges} {
    set lags [measure::preceding_lags [din_edges 4] [list [list [expr {2.2 * $T}] -1]]]
    near [lindex $lags 0 2] 1.2e-6 1e-15
} 1
test preceding-4 {an output edge before any input edge of its direction has no source} {
    lindex [measure::preceding_lags [din_edges 4] [list [list [expr {0.5 * $T}] -1]]] 0 1
} {}
test preceding-5 {no input edges fail} -body {
    measure::preceding_lags {} [list [list 1e-6 1]]
} -returnCodes error -match glob -result {*no input*}
test preceding-6 {a garbled edge fails} -body {
    measure::preceding_lags [din_edges 2] [list [list x 1]]
} -returnCodes error -match glob -result {*not an edge*}
test lock-1 {lock starts at the first of 20 edges within 5 percent} {
    # eight edges 8 percent late, then alternating 3 percent either way
    set errors [concat [lrepeat 8 0.08] [lrepeat 15 0.03 -0.03]]
    set t [measure::lock_from [din_edges 40] [q2_edges $errors] $T 0 0.05 20]
    near $t [expr {(8 + 1 + 0.03) * $T}] 1e-15
} 1
test lock-2 {Q2 edges before release do not count} {
    # locked from the start, but PRESET releases after the twelfth edge; then three late edges
    set errors [concat [lrepeat 12 0.0] [lrepeat 3 0.07] [lrepeat 25 0.01]]
    set q2 [q2_edges $errors]
    set release [expr {12.5 * $T}]
    set t [measure::lock_from [din_edges 41] $q2 $T $release 0.05 20]
    near $t [lindex $q2 15 0] 1e-15
} 1
test lock-3 {a lag error of 6 percent is not locked, 4 percent is} {
    list [catch {measure::lock_from [din_edges 30] [q2_edges [lrepeat 25 0.06]] $T 0 0.05 20}] \
        [catch {measure::lock_from [din_edges 30] [q2_edges [lrepeat 25 0.04]] $T 0 0.05 20}]
} {1 0}
test lock-4 {an inverted Q2 never locks} -body {
    measure::lock_from [din_edges 30] [q2_edges [lrepeat 25 0.0] -1] $T 0 0.05 20
} -returnCodes error -match glob -result {*no run of 20*}
test lock-5 {nineteen good edges are not a lock} -body {
    measure::lock_from [din_edges 30] [q2_edges [concat [lrepeat 19 0.0] 0.2 [lrepeat 5 0.0]]] $T 0 0.05 20
} -returnCodes error -match glob -result {*no run of 20*}

# dither and lag error pick the worst whatever the order
test dither-1 {peak to peak, largest first} {
    near [measure::dither_pct {1.02e-6 0.99e-6 0.98e-6 1.01e-6} $T] 4.0 1e-9
} 1
test dither-2 {peak to peak, smallest first} {
    near [measure::dither_pct {0.98e-6 1.01e-6 1.02e-6 0.99e-6} $T] 4.0 1e-9
} 1
test dither-3 {no lags fail} -body {
    measure::dither_pct {} $T
} -returnCodes error -match glob -result {*empty*}
test lagerror-1 {worst error, late then early} {
    near [measure::lag_error_pct {1.01e-6 0.96e-6} $T] 4.0 1e-9
} 1
test lagerror-2 {worst error, early then late} {
    near [measure::lag_error_pct {0.96e-6 1.01e-6} $T] 4.0 1e-9
} 1
test lagerror-3 {a 0.9 Mchip/s chip is its own period} {
    near [measure::lag_error_pct {1.1e-6 1.1111e-6} 1.1111e-6] 0.999 1e-3
} 1

# drift
test drift-1 {worst relative change, slower then faster} {
    near [measure::drift_pct {500e-9 510e-9} {520e-9 500e-9}] 4.0 1e-9
} 1
test drift-2 {worst relative change, pairs swapped} {
    near [measure::drift_pct {510e-9 500e-9} {500e-9 520e-9}] 4.0 1e-9
} 1
test drift-3 {a faster cell counts as much as a slower one} {
    near [measure::drift_pct {500e-9} {480e-9}] 4.0 1e-9
} 1
test drift-4 {unpaired delays fail} -body {
    measure::drift_pct {500e-9 510e-9} {500e-9}
} -returnCodes error -match glob -result {*against*}

# open-loop error
test openloop-1 {Q9 minus 4.5 Q2, worst edge first} {
    near [measure::openloop_error {{0 1000e-9 4620e-9} {10e-9 1010e-9 4400e-9}}] 120e-9 1e-15
} 1
test openloop-2 {Q9 minus 4.5 Q2, worst edge last} {
    near [measure::openloop_error {{10e-9 1010e-9 4400e-9} {0 1000e-9 4620e-9}}] 120e-9 1e-15
} 1
test openloop-3 {a Q2 taken one cell early shows} {
    expr {[measure::openloop_error {{0 500e-9 4500e-9}}] > 2e-6}
} 1
test openloop-4 {edges out of order fail} -body {
    measure::openloop_error {{0 4500e-9 1000e-9}}
} -returnCodes error -match glob -result {*out of order*}
test openloop-5 {a garbled edge fails} -body {
    measure::openloop_error {{0 1000e-9}}
} -returnCodes error -match glob -result {*not {din q2 q9}*}

# latency from the start of the last chip
test latency-1 {WAKE three quarters into the last chip} {
    near [measure::latency {{300.2e-6 -1} {326.75e-6 1}} 300e-6 326e-6] 0.75e-6 1e-15
} 1
test latency-2 {an edge before the window is not taken} {
    near [measure::latency {{299e-6 1} {327.1e-6 1}} 300e-6 326e-6] 1.1e-6 1e-15
} 1
test latency-3 {no rising edge fails} -body {
    measure::latency {{327e-6 -1}} 300e-6 326e-6
} -returnCodes error -match glob -result {*no rising edge*}

# stage delays
test stages-1 {each stage against its own input, both edges} {
    set stages {{{0 1} {1e-6 -1}} {{0.5e-6 1} {1.52e-6 -1}} {{1.0e-6 1} {2.01e-6 -1}}}
    set delays [measure::stage_delays $stages 0 1e-6]
    lmap item $delays { format %.0f [expr {[lindex $item 2] * 1e9}] }
} {500 520 500 490}
test stages-2 {a stage with no edge fails} -body {
    measure::stage_delays {{{0 1}} {}} 0 1e-6
} -returnCodes error -match glob -result {*no timed edge*}

# averages
test average-1 {a ramp averages to its middle} {
    near [measure::average {0 10} {0 10} 2 4] 3.0 1e-12
} 1
test average-2 {a step is weighted by time} {
    near [measure::average {0 1 1 4} {2 2 0 0} 0 4] 0.5 1e-12
} 1
test average-3 {a window outside the data fails} -body {
    measure::average {0 10} {0 10} 5 20
} -returnCodes error -match glob -result {*outside*}

# saved data
test data-1 {columns by name} {
    set data [spice::read_data $root/tests/cases/data/good.txt]
    list [spice::column $data v(din)] [llength [spice::column $data time]]
} {{0.0 1.8 1.8} 3}
test data-2 {a short row fails} -body {
    spice::read_data $root/tests/cases/data/short_row.txt
} -returnCodes error -match glob -result {*fields*}
test data-3 {a garbled value fails} -body {
    spice::read_data $root/tests/cases/data/garbled.txt
} -returnCodes error -match glob -result {*not a number*}
test data-4 {a header alone fails} -body {
    spice::read_data $root/tests/cases/data/header_only.txt
} -returnCodes error -match glob -result {*no data*}
test data-5 {a missing file fails} -body {
    spice::read_data $root/tests/cases/data/none.txt
} -returnCodes error -match glob -result {*no data file*}
test data-6 {a missing column fails} -body {
    spice::column [spice::read_data $root/tests/cases/data/good.txt] v(q9)
} -returnCodes error -match glob -result {*no column*}

# stimulus
test pwl-1 {a chip stream starts each change at its chip boundary} {
    lassign [spice::pwl_chips {1 1 0} 1e-6 1e-6 1.8] points t_end
    list $points [format %.3g $t_end]
} {{0 0 1e-06 0 1.02e-06 1.8 3e-06 1.8 3.02e-06 0} 4e-06}
test pwl-2 {a chip that is not 0 or 1 fails} -body {
    spice::pwl_chips {1 2} 0 1e-6 1.8
} -returnCodes error -match glob -result {*not 0 or 1*}

cleanupTests
