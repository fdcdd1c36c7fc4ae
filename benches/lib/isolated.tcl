# lock on a preamble from EN, then isolated test edges that the tune enable leaves alone:
# a three-chip pulse between idle chips, so no edge has a partner one chip earlier

source [file join [file dirname [info script]] bench.tcl]

namespace eval isolated {
    variable pulse {0 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0 0 0}
}

# chips: preamble, test pulse, optional hold, test pulse again
proc isolated::stimulus {vdd t_en preamble hold} {
    variable pulse
    set T $sauna::chip
    set chips [concat [sauna::preamble $preamble] $pulse]
    set windows [list [list [expr {$t_en + $preamble * $T}] [expr {$t_en + [llength $chips] * $T}]]]
    if {$hold > 0} {
        lassign [spice::pwl_chips $chips $t_en $T $vdd] first t_first
        set t_second [expr {$t_first + $hold}]
        lassign [spice::pwl_chips $pulse $t_second $T $vdd] second t_end
        set points [concat $first [lrange $second 2 end]]
        lappend windows [list $t_second $t_end]
    } else {
        lassign [spice::pwl_chips $chips $t_en $T $vdd] points t_end
    }
    return [list $points $t_end $windows]
}

# for each edge of the line input di in a window: {t_di t_q2 t_q9}
proc isolated::edges {data vdd window} {
    lassign $window from to
    set T $sauna::chip
    set din [sauna::edges $data v(xdut.di) $vdd]
    set selected {}
    foreach edge $din {
        if {[lindex $edge 0] >= $from && [lindex $edge 0] <= $to} { lappend selected $edge }
    }
    if {[llength $selected] != 2} {
        error "expected two test edges between $from and $to, found [llength $selected]"
    }
    set q2 [measure::lags $selected [sauna::edges $data v(xdut.q2) $vdd] $T]
    set q9 [measure::lags $selected [sauna::edges $data v(xdut.q9) $vdd] [expr {4.5 * $T}]]
    set result {}
    foreach edge $selected {
        set t [lindex $edge 0]
        set t2 ""
        set t9 ""
        foreach item $q2 { if {[lindex $item 1] eq $t} { set t2 [lindex $item 0] } }
        foreach item $q9 { if {[lindex $item 1] eq $t} { set t9 [lindex $item 0] } }
        if {$t2 eq "" || $t9 eq ""} {
            error "the test edge at $t has no Q2 or Q9 answer"
        }
        lappend result [list $t $t2 $t9]
    }
    return $result
}
