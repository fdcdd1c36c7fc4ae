package require tcltest
namespace import tcltest::*

# The command benches run against an ideal stand-in of the macro (tests/cases/fake), in a
# copy of the project, so their plumbing and measurements meet known answers in seconds.
# The stand-in's ramps start within one time step of their input, so each of its cells is
# exact only to about 10 ns at the benches' steps and tolerances; the tolerances allow for that and still
# catch a factor of 2 or a swapped edge.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests bench]
file delete -force $work
file mkdir $work
foreach folder {benches trim spice tools signoff} {
    file copy $root/$folder $work/$folder
}
foreach level {core window wires} {
    set channel [open $work/spice/$level.spice w]
    puts $channel "* empty in the stand-in"
    close $channel
}
file copy -force $root/tests/cases/fake/sauna.spice $work/spice/sauna.spice
file mkdir $work/build/xschem

proc run_bench {name} {
    global work
    set status [catch {exec tclsh $work/tools/standalone.tcl tt $work/benches/$name.tcl 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    list $status $figures $output
}

proc figure {result name} {
    set figures [lindex $result 1]
    if {![dict exists $figures $name]} { return missing }
    return [dict get $figures $name]
}

proc near {a b tol} { expr {$a ne "missing" && abs($a - $b) <= $tol} }

set packet [run_bench packet]

test packet-1 {the bench ends cleanly} {
    lindex $packet 0
} 0
test packet-2 {the trim picks the middle of codes 5 to 9} {
    figure $packet trim_code
} 7
test packet-3 {two 500 ns cells lock at once after PRESET, 9 us after EN} {
    near [figure $packet lock_us] 9.0 1.1
} 1
test packet-4 {ideal cells have no dither} {
    near [figure $packet dither_pct] 0 2.0
} 1
test packet-5 {the preset delay is the cells' 500 ns} {
    near [figure $packet preset_ns] 500 10
} 1
test packet-6 {a WAKE that is high from 45 us counts in all eight wrong slots} {
    figure $packet false_wakes
} 8
test packet-7 {the supply load gives 0.3 uW listening and active, 300 nW off} {
    list [near [figure $packet listen_uw] 0.3 0.003] [near [figure $packet active_uw] 0.3 0.003] \
        [near [figure $packet off_nw] 300 3]
} {1 1 1}
test packet-8 {every cell is timed at 500 ns on the slow rail} {
    near [figure $packet max_cell_ns] 500 10
} 1
test packet-10 {a WAKE already high before the packet is no wake} {
    figure $packet wake
} 0
test packet-11 {the first Q2 edge after release lags as the next one does} {
    near [figure $packet release_error_pct] 0 2.0
} 1
test packet-9 {a WAKE already high before the packet gives no latency} {
    figure $packet wake_latency_us
} missing

set rates [run_bench rates]
test rates-1 {500 ns cells lag 10 percent of a chip at 0.9 Mchip/s} {
    near [figure $rates lag_error_900k_pct] 10.0 1.5
} 1
test rates-2 {500 ns cells lag 10 percent of a chip at 1.1 Mchip/s} {
    near [figure $rates lag_error_1100k_pct] 10.0 1.5
} 1

set hold [run_bench hold]
test hold-1 {ideal cells do not drift over the hold} {
    near [figure $hold drift_pct] 0 1.0
} 1

set openloop [run_bench openloop]
test openloop-1 {ideal cells give no open-loop error} {
    near [figure $openloop error_ns] 0 100
} 1

cleanupTests
