# common steps of the command benches: trim, figures, the lock stimulus

source [file join [file dirname [info script]] sauna.tcl]
source [file join [file dirname [info script]] trial.tcl]
source [file join [file dirname [info script]] .. .. trim trim.tcl]

namespace eval bench {
    variable missing {}
}

proc bench::note {text} {
    puts stderr $text
}

# print a figure, or say why it is missing; a missing figure fails its row in signoff
proc bench::figure {name script} {
    variable missing
    if {[catch {uplevel 1 $script} value]} {
        bench::note "$name not measured: $value"
        lappend missing $name
        return ""
    }
    puts [format "%s = %.6g" $name $value]
    return $value
}

# the product trim at 1.8 V and 27 C with the corner's process
proc bench::trim {corner} {
    trial::run_ahead $trim::codes
    set result [trim::search trial::run]
    set report [trim::report $result]
    set channel [open [file join [dict get $corner dir] trim.txt] w]
    puts $channel $report
    close $channel
    bench::note "trim at 1.8 V and 27 C, process [dict get $corner corner]:\n$report"
    return [dict get $result code]
}

proc bench::finish {} {
    variable missing
    if {[llength $missing]} {
        bench::note "figures not measured: $missing"
    }
}

# lock: EN at t_en with a preamble from EN; returns {din_pwl t_end}
proc bench::preamble_from_en {vdd t_en chips period {tail {}}} {
    spice::pwl_chips [concat [sauna::preamble $chips] $tail] $t_en $period $vdd
}

# release of PRESET: its falling edge
proc bench::release {data vdd} {
    sauna::first_edge $data v(xdut.preset) $vdd -1
}
