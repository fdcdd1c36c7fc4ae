# ngspice runs for the command benches: deck assembly, batch run, saved data

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# the environment that signoff gives a command bench
proc spice::corner {} {
    global env
    set corner {}
    foreach name {HEADER NETLIST DIR VDD TEMP CORNER} {
        if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
            error "spice: SIGNOFF_$name is not set"
        }
        dict set corner [string tolower $name] $env(SIGNOFF_$name)
    }
    foreach name {header netlist} {
        if {![file readable [dict get $corner $name]]} {
            error "spice: cannot read [dict get $corner $name]"
        }
    }
    dict set corner seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
    return $corner
}

# the macro's decks: header, leaf cells, the SPICE levels above them
proc spice::includes {corner {override ""}} {
    variable root
    set lines [list ".include [dict get $corner header]"]
    if {$override ne ""} {
        lassign $override vdd temp
        lappend lines "* trim trial: 1.8 V and 27 C override the corner's supply and temperature" \
            ".temp $temp" ".param vdd=$vdd"
    }
    lappend lines ".include [dict get $corner netlist]"
    foreach level {core window wires sauna} {
        lappend lines ".include $root/spice/$level.spice"
    }
    return [join $lines \n]
}

# one batch run; returns the log text, fails on any ngspice error
proc spice::run {dir name deck} {
    set path [spice::write $dir $name $deck]
    set status [catch {exec ngspice -b -o [file rootname $path].log $path 2>@1} output]
    if {$status} {
        error "spice: $name exited with an error ($output), see [file rootname $path].log"
    }
    set text [spice::check_log [file rootname $path].log]
    spice::report_effort $name $text
    return $text
}

proc spice::report_effort {name text} {
    if {![regexp {Transient timepoints} $text]} return
    set effort [spice::effort $text]
    puts stderr [format "%s: %d time points, %.2f Newton iterations a point, %.1f s" $name \
        [dict get $effort points] [expr {double([dict get $effort iterations]) / [dict get $effort points]}] \
        [dict get $effort seconds]]
}

proc spice::write {dir name deck} {
    file mkdir $dir
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    return $path
}

# several decks at once, at most `jobs` running, one thread each; fails if any fails
proc spice::run_many {paths jobs} {
    if {![llength $paths]} return
    set list [file join [file dirname [lindex $paths 0]] .. runs.txt]
    set channel [open $list w]
    puts $channel [join $paths \n]
    close $channel
    set status [catch {
        exec xargs -P $jobs -n 1 sh -c {ngspice -b -o "${0%.sp}.log" "$0" > /dev/null 2>&1} < $list
    } output]
    foreach path $paths {
        spice::report_effort [file tail [file rootname $path]] [spice::check_log [file rootname $path].log]
    }
    if {$status} {
        error "spice: a run of [llength $paths] exited with an error ($output)"
    }
}

# a SPICE number with an optional scale suffix, in seconds or units
proc spice::seconds {value} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[string is double -strict $value]} { return $value }
    if {![regexp {^([0-9.eE+-]+)([fpnum])$} $value -> number suffix] || ![string is double -strict $number]} {
        error "spice: '$value' is not a number"
    }
    expr {$number * $scale($suffix)}
}

# time points, Newton iterations and ngspice's elapsed seconds from a log's rusage report
proc spice::effort {text} {
    set effort {}
    foreach {key pattern} {points {Transient timepoints = (\d+)} iterations {Transient iterations = (\d+)}
            seconds {Total elapsed time \(seconds\) = ([0-9.eE+-]+)}} {
        if {![regexp $pattern $text -> value]} {
            error "spice: the log has no rusage line for $key"
        }
        dict set effort $key $value
    }
    if {[dict get $effort points] <= 0} { error "spice: the log counts no time points" }
    return $effort
}

proc spice::text {file what} {
    if {![file readable $file]} {
        error "spice: no $what $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc spice::check_log {log} {
    set text [spice::text $log log]
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|aborted|timestep too small|singular matrix} $line]} {
            error "spice: $line (see $log)"
        }
    }
    return $text
}

# data written by `wrdata` with wr_singlescale and wr_vecnames: dict of column -> list
proc spice::read_data {file} {
    set text [spice::text $file "data file"]
    set lines [split [string trim $text] \n]
    set names [lindex $lines 0]
    if {[llength $names] < 2} {
        error "spice: $file has no column names"
    }
    set columns {}
    foreach name $names { dict set columns $name {} }
    set count [llength $names]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $count} {
            error "spice: $file line $number has [llength $line] fields, not $count"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "spice: $file line $number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {$number < 3} {
        error "spice: $file holds no data"
    }
    return $columns
}

proc spice::column {data name} {
    if {![dict exists $data $name]} {
        error "spice: no column $name among [dict keys $data]"
    }
    return [dict get $data $name]
}

# a piecewise-linear source for a chip stream: chips are 0/1, first chip at t0
proc spice::pwl_chips {chips t0 period vdd {edge 20e-9} {initial 0}} {
    set points [list 0 [format %.6g [expr {$initial * $vdd}]]]
    set level $initial
    set t $t0
    foreach chip $chips {
        if {$chip ne "0" && $chip ne "1"} { error "spice: chip '$chip' is not 0 or 1" }
        if {$chip != $level} {
            lappend points [format %.6g $t] [format %.6g [expr {$level * $vdd}]] \
                [format %.6g [expr {$t + $edge}]] [format %.6g [expr {$chip * $vdd}]]
            set level $chip
        }
        set t [expr {$t + $period}]
    }
    return [list $points $t]
}
