# measurements on saved waveforms: edges, lag, lock, dither, drift, open-loop error, latency, power
#
# A waveform is a pair of equal-length lists (times, values). An edge is {time dir}, dir +1 or -1.

namespace eval measure {}

# finite numbers only: Tcl also reads nan and inf as doubles
proc measure::is_number {x} {
    expr {[string is double -strict $x] && ![regexp -nocase {nan|inf} $x]}
}

proc measure::check_numbers {what list} {
    if {![llength $list]} {
        error "measure: $what is empty"
    }
    foreach x $list {
        if {![measure::is_number $x]} {
            error "measure: $what holds '$x', not a number"
        }
    }
}

# threshold crossings, linearly interpolated
proc measure::edges {times values level} {
    measure::check_numbers times $times
    measure::check_numbers values $values
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    set edges {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 < $t0} {
            error "measure: time runs backwards at $t1"
        }
        if {($v0 < $level) != ($v1 < $level)} {
            if {$v1 == $v0} {
                set t $t1
            } else {
                set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
            }
            lappend edges [list $t [expr {$v1 > $v0 ? 1 : -1}]]
        }
        set t0 $t1
        set v0 $v1
    }
    return $edges
}

proc measure::after_time {edges from} {
    set kept {}
    foreach edge $edges {
        if {[lindex $edge 0] >= $from} { lappend kept $edge }
    }
    return $kept
}

# The source of an output edge is the input edge of the same direction nearest to one
# nominal delay before it; with alternating chips same-direction edges lie two chips apart.
proc measure::source_edge {inputs edge nominal} {
    lassign $edge t dir
    set best ""
    set bestdist ""
    foreach input $inputs {
        lassign $input ti di
        if {$di != $dir} continue
        set dist [expr {abs($t - $nominal - $ti)}]
        if {$bestdist eq "" || $dist < $bestdist} {
            set best $ti
            set bestdist $dist
        }
    }
    if {$best eq "" || $bestdist > $nominal / 2.0} {
        return ""
    }
    return $best
}

# lag of each output edge behind its input edge: list of {t_out t_in lag}
proc measure::lags {inputs outputs nominal} {
    if {$nominal <= 0} {
        error "measure: nominal delay must be positive"
    }
    set result {}
    foreach edge $outputs {
        set ti [measure::source_edge $inputs $edge $nominal]
        if {$ti eq ""} {
            lappend result [list [lindex $edge 0] "" ""]
        } else {
            lappend result [list [lindex $edge 0] $ti [expr {[lindex $edge 0] - $ti}]]
        }
    }
    return $result
}

# lag of each output edge behind the latest input edge of its own direction before it, for
# a line whose delay is not known but lies under two chips: list of {t_out t_in lag}
proc measure::preceding_lags {inputs outputs} {
    foreach edge [concat $inputs $outputs] {
        if {[llength $edge] != 2 || ![measure::is_number [lindex $edge 0]] || [lindex $edge 1] ni {1 -1}} {
            error "measure: '$edge' is not an edge"
        }
    }
    if {![llength $inputs]} {
        error "measure: no input edges"
    }
    set result {}
    foreach edge $outputs {
        lassign $edge t dir
        set source ""
        foreach input $inputs {
            lassign $input ti di
            if {$di == $dir && $ti < $t} { set source $ti }
        }
        if {$source eq ""} {
            lappend result [list $t "" ""]
        } else {
            lappend result [list $t $source [expr {$t - $source}]]
        }
    }
    return $result
}

# time of the first output edge that starts `count` consecutive edges whose lag is
# within tol (a fraction) of the period
proc measure::lock_time {lags period tol count} {
    set run 0
    set start ""
    foreach item $lags {
        lassign $item tout tin lag
        if {$lag ne "" && abs($lag - $period) <= $tol * $period} {
            if {$run == 0} { set start $tout }
            incr run
            if {$run >= $count} { return $start }
        } else {
            set run 0
        }
    }
    error "measure: no run of $count locked edges among [llength $lags]"
}

# lags whose input edge lies in [from, to]
proc measure::lags_between {lags from to} {
    set kept {}
    foreach item $lags {
        set tin [lindex $item 1]
        if {$tin ne "" && $tin >= $from && $tin <= $to} { lappend kept [lindex $item 2] }
    }
    return $kept
}

# peak-to-peak lag in percent of the period
proc measure::dither_pct {lags period} {
    measure::check_numbers lags $lags
    set lo [lindex $lags 0]
    set hi $lo
    foreach lag $lags {
        if {$lag < $lo} { set lo $lag }
        if {$lag > $hi} { set hi $lag }
    }
    return [expr {100.0 * ($hi - $lo) / $period}]
}

# worst |lag - period| in percent of the period
proc measure::lag_error_pct {lags period} {
    measure::check_numbers lags $lags
    set worst 0.0
    foreach lag $lags {
        set error [expr {abs($lag - $period) / $period}]
        if {$error > $worst} { set worst $error }
    }
    return [expr {100.0 * $worst}]
}

# worst relative change between paired delays, in percent
proc measure::drift_pct {before after} {
    measure::check_numbers before $before
    measure::check_numbers after $after
    if {[llength $before] != [llength $after]} {
        error "measure: [llength $before] delays before the hold against [llength $after] after"
    }
    set worst 0.0
    foreach b $before a $after {
        if {$b <= 0} { error "measure: delay $b is not positive" }
        set change [expr {abs($a - $b) / $b}]
        if {$change > $worst} { set worst $change }
    }
    return [expr {100.0 * $worst}]
}

# Q9 minus 4.5 times Q2, both from the same DIN edge; worst magnitude over the edges
proc measure::openloop_error {edges} {
    if {![llength $edges]} { error "measure: no open-loop edges" }
    set worst ""
    foreach edge $edges {
        if {[llength $edge] != 3} { error "measure: open-loop edge '$edge' is not {din q2 q9}" }
        lassign $edge tdin tq2 tq9
        measure::check_numbers "open-loop edge" $edge
        if {$tq2 <= $tdin || $tq9 <= $tq2} {
            error "measure: open-loop edge out of order: din $tdin q2 $tq2 q9 $tq9"
        }
        set error [expr {abs(($tq9 - $tdin) - 4.5 * ($tq2 - $tdin))}]
        if {$worst eq "" || $error > $worst} { set worst $error }
    }
    return $worst
}

# first rising edge at or after `from`, minus the start of the last chip
proc measure::latency {edges from last_chip} {
    foreach edge $edges {
        lassign $edge t dir
        if {$dir > 0 && $t >= $from} {
            return [expr {$t - $last_chip}]
        }
    }
    error "measure: no rising edge after $from"
}

# delay of each stage on each edge after `from`: q is a list of edge lists, input first
proc measure::stage_delays {stages from limit} {
    if {[llength $stages] < 2} { error "measure: need an input and at least one stage" }
    set delays {}
    for {set k 1} {$k < [llength $stages]} {incr k} {
        set inputs [lindex $stages [expr {$k - 1}]]
        set found 0
        foreach edge [measure::after_time [lindex $stages $k] $from] {
            lassign $edge t dir
            set source ""
            foreach input $inputs {
                lassign $input ti di
                if {$di == $dir && $ti < $t && $t - $ti < $limit} { set source $ti }
            }
            if {$source ne ""} {
                lappend delays [list $k $dir [expr {$t - $source}]]
                set found 1
            }
        }
        if {!$found} { error "measure: stage $k has no timed edge after $from" }
    }
    return $delays
}

# time average of a waveform over [t0, t1], trapezoidal
proc measure::average {times values t0 t1} {
    measure::check_numbers times $times
    measure::check_numbers values $values
    if {$t1 <= $t0} { error "measure: empty averaging window $t0 to $t1" }
    if {[lindex $times 0] > $t0 || [lindex $times end] < $t1} {
        error "measure: averaging window $t0 to $t1 outside the data"
    }
    set area 0.0
    set tp ""
    foreach t $times v $values {
        if {$tp ne "" && $t > $tp && $t > $t0 && $tp < $t1} {
            set a [expr {max($tp, $t0)}]
            set b [expr {min($t, $t1)}]
            set va [expr {$vp + ($v - $vp) * ($a - $tp) / ($t - $tp)}]
            set vb [expr {$vp + ($v - $vp) * ($b - $tp) / ($t - $tp)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set tp $t
        set vp $v
    }
    return [expr {$area / ($t1 - $t0)}]
}

proc measure::value_at {times values t} {
    measure::check_numbers times $times
    set tp ""
    foreach tt $times v $values {
        if {$tt >= $t} {
            if {$tp eq "" || $tt == $tp} { return $v }
            return [expr {$vp + ($v - $vp) * ($t - $tp) / ($tt - $tp)}]
        }
        set tp $tt
        set vp $v
    }
    error "measure: time $t after the end of the data"
}

# lock time of an output against its input, counting only output edges from `from` on
proc measure::lock_from {inputs outputs period from tol count} {
    set lags [measure::lags $inputs [measure::after_time $outputs $from] $period]
    measure::lock_time $lags $period $tol $count
}
