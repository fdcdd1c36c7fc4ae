# runs the packet bench (with its trim search) at the benches' solver settings and at the
# tight ones, reltol 1e-4 at a quarter of the step, and compares their decisions:
#   tclsh tools/solver.tcl [CORNER]
# The exit status is 1 when a decision differs or a figure is missing.

namespace eval solver {
    variable decisions {wake false_wakes trim_code}
    variable lock_tolerance_us 2.0
}

# figures printed as "name = value" by a bench
proc solver::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

# rows {name bench tight verdict}; a figure that either run lacks is a difference
proc solver::compare {bench tight} {
    variable decisions
    variable lock_tolerance_us
    set rows {}
    foreach name [concat $decisions lock_us] {
        set values {}
        foreach run [list $bench $tight] {
            lappend values [expr {[dict exists $run $name] ? [dict get $run $name] : "missing"}]
        }
        lassign $values a b
        if {$a eq "missing" || $b eq "missing" || ![string is double -strict $a] || ![string is double -strict $b]} {
            set verdict differs
        } elseif {$name eq "lock_us"} {
            set verdict [expr {abs($a - $b) <= $lock_tolerance_us ? "same" : "differs"}]
        } else {
            set verdict [expr {$a == $b ? "same" : "differs"}]
        }
        lappend rows [list $name $a $b $verdict]
    }
    return $rows
}

# the pass tables of the two trim searches, code by code
proc solver::compare_tables {bench tight} {
    if {[string trim $bench] eq "" || [string trim $tight] eq ""} {
        return [list [list trim_table missing missing differs]]
    }
    set verdict [expr {[string trim $bench] eq [string trim $tight] ? "same" : "differs"}]
    list [list trim_table [string map {\n " "} [string trim $bench]] [string map {\n " "} [string trim $tight]] $verdict]
}

proc solver::main {corner} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set jobs {}
    foreach mode {bench tight} {
        set log $root/build/solver-$corner-$mode.log
        lappend jobs $mode $log [open "|env SAUNA_SOLVER=$mode tclsh $root/tools/standalone.tcl $corner $root/benches/packet.tcl > $log 2>@1" r]
    }
    set failed 0
    set outputs {}
    foreach {mode log channel} $jobs {
        if {[catch {close $channel} message]} {
            puts "packet at $mode settings failed: $message (see $log)"
            set failed 1
        }
        set in [open $log]
        dict set outputs $mode [read $in]
        close $in
    }
    set tables {}
    foreach mode {bench tight} suffix {"" -tight} {
        set file $root/build/standalone/$corner/packet$suffix/trim.txt
        if {[file readable $file]} {
            set in [open $file]
            dict set tables $mode [read $in]
            close $in
        } else {
            dict set tables $mode ""
        }
    }
    set rows [solver::compare [solver::figures [dict get $outputs bench]] [solver::figures [dict get $outputs tight]]]
    lappend rows {*}[solver::compare_tables [dict get $tables bench] [dict get $tables tight]]
    foreach row $rows {
        lassign $row name a b verdict
        puts [format "%-12s %-8s bench %s | tight %s" $name $verdict $a $b]
        if {$verdict ne "same"} { set failed 1 }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt"}]
    exit [solver::main $corner]
}
