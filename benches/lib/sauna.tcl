# the SAUNA macro in a bench: pins driven as the plan's benches drive them

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval sauna {
    variable chip 1e-6
    variable preamble_10 {1 0 1 0 1 0 1 0 1 0}
    variable barker {1 1 1 0 1}
}

proc sauna::preamble {count} {
    set chips {}
    for {set k 0} {$k < $count} {incr k} { lappend chips [expr {($k + 1) % 2}] }
    return $chips
}

proc sauna::zeros {count} { lrepeat $count 0 }

proc sauna::bits {text} { split [string map {" " ""} $text] "" }

# Deck of the macro. options: en (pwl points), din (pwl points), code, stop, save (nodes),
# extra (lines), override ({vdd temp} for a trial), title, step
proc sauna::deck {corner options} {
    set vdd [dict get $corner vdd]
    set override ""
    if {[dict exists $options override]} {
        set override [dict get $options override]
        set vdd [lindex $override 0]
    }
    set code [dict get $options code]
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "sauna: trim code '$code' out of range"
    }
    set lines [list "[dict get $options title]" [spice::includes $corner $override]]

    lappend lines "" "Vdd vdd 0 $vdd" "Vss vss 0 0" \
        "Xdut vdd vss en din trim\[3\] trim\[2\] trim\[1\] trim\[0\] wake sauna"

    # pins: 20 ns edges behind 1 kOhm, trim through 10 kOhm, 50 fF on WAKE
    lappend lines "Ven en_src 0 PWL([join [dict get $options en] { }])" "Ren en_src en 1k"
    lappend lines "Vdin din_src 0 PWL([join [dict get $options din] { }])" "Rdin din_src din 1k"
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        lappend lines "Vtrim$bit trim_src$bit 0 $level" "Rtrim$bit trim_src$bit trim\[$bit\] 10k"
    }
    lappend lines "Cwake wake 0 50f"
    if {[dict exists $options extra]} {
        lappend lines {*}[dict get $options extra]
    }

    set step [expr {[dict exists $options step] ? [dict get $options step] : "20n"}]
    lassign [sauna::solver $step] settings step
    set data [dict get $options data]
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option $settings" \
        "save [join [dict get $options save] { }]" \
        "tran $step [dict get $options stop] 0 $step" \
        "rusage all" \
        "wrdata $data [join [dict get $options save] { }]" \
        ".endc" ".end"
    return [join $lines \n]
}

# Solver settings of every macro run: gear, reltol 1e-3, no device bypass, the maximum step
# equal to the print step. SAUNA_SOLVER=tight gives the comparison settings, reltol 1e-4 at
# a quarter of the step, which a bench's decisions must survive.
proc sauna::solver {step} {
    global env
    set mode [expr {[info exists env(SAUNA_SOLVER)] ? $env(SAUNA_SOLVER) : "bench"}]
    set seconds [spice::seconds $step]
    switch -- $mode {
        bench { return [list "method=gear reltol=1e-3 chgtol=1e-16 bypass=0" $step] }
        tight { return [list "method=gear reltol=1e-4 chgtol=1e-16 bypass=0" [format %.4g [expr {$seconds / 4.0}]]] }
        default { error "sauna: SAUNA_SOLVER '$mode' is neither bench nor tight" }
    }
}

# EN: low, rising at t_en, optionally falling at t_off
proc sauna::en_pwl {vdd t_en {t_off ""}} {
    set points [list 0 0 [format %.6g $t_en] 0 [format %.6g [expr {$t_en + 20e-9}]] $vdd]
    if {$t_off ne ""} {
        lappend points [format %.6g $t_off] $vdd [format %.6g [expr {$t_off + 20e-9}]] 0
    }
    return $points
}

# run a deck and return its data
proc sauna::simulate {corner name options} {
    set dir [file join [dict get $corner dir] $name]
    file mkdir $dir
    dict set options data [file join $dir data.txt]
    spice::run $dir [file tail $name] [sauna::deck $corner $options]
    return [spice::read_data [file join $dir data.txt]]
}

# write a deck for a later run; returns {deck data}
proc sauna::prepare {corner name options} {
    set dir [file join [dict get $corner dir] $name]
    dict set options data [file join $dir data.txt]
    list [spice::write $dir [file tail $name] [sauna::deck $corner $options]] [file join $dir data.txt]
}

proc sauna::edges {data node vdd} {
    measure::edges [spice::column $data time] [spice::column $data $node] [expr {$vdd / 2.0}]
}

# first crossing of a node in one direction
proc sauna::first_edge {data node vdd dir {from 0}} {
    foreach edge [measure::after_time [sauna::edges $data $node $vdd] $from] {
        if {[lindex $edge 1] == $dir} { return [lindex $edge 0] }
    }
    error "sauna: $node has no [expr {$dir > 0 ? {rising} : {falling}}] edge after $from"
}
