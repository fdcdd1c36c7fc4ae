# packet bench: trim, lock on a 110-chip preamble from EN, the wrong codes, listening,
# a short packet that must wake, power-down; then a run with vtune forced to its slow rail,
# and a first packet after a listening window

source [file join [file dirname [info script]] lib bench.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set T $sauna::chip
set code [bench::trim $corner]

# stimulus
set t_en 1e-6
set wrong {"11101 11011" "11101 10111" "11101 11100" "11011 11101" "10111 11101" "11100 11101"
    "11111 11111" "00000 00000"}
set chips [sauna::preamble 110]
set slots {}
foreach pattern $wrong {
    set start [expr {$t_en + [llength $chips] * $T}]
    lappend chips {*}[sauna::bits $pattern] {*}[sauna::zeros 10]
    lappend slots [list $pattern $start [expr {$t_en + [llength $chips] * $T}]]
}
set t_listen [expr {$t_en + [llength $chips] * $T}]
lappend chips {*}[sauna::zeros 30]
set t_packet [expr {$t_en + [llength $chips] * $T}]
lappend chips {*}[sauna::preamble 16] {*}[sauna::bits "11101 11101"]
set t_last_chip [expr {$t_en + ([llength $chips] - 1) * $T}]

# EN falls half way through a 1 chip with DIN still toggling, so every cell's ramps are
# running when the bias goes away
lappend chips {*}[sauna::zeros 4]
set t_off [expr {$t_en + ([llength $chips] + 6.5) * $T}]
lappend chips {*}[sauna::preamble 10]
set t_stop [expr {$t_off + 20e-6}]
lassign [spice::pwl_chips $chips $t_en $T $vdd] din

set options [dict create title "* packet bench, trim code $code" code $code \
    stop [format %.6g $t_stop] en [sauna::en_pwl $vdd $t_en $t_off] din $din \
    save {v(en) v(din) v(wake) v(xdut.q2) v(xdut.preset) i(vdd)}]
lassign [sauna::prepare $corner packet $options] main_deck main_data

# slow rail: vtune pulled to vss through 10 kOhm from the start, every cell timed after 20 us
set t_data 21e-6
lassign [spice::pwl_chips [concat [sauna::preamble 8] [sauna::zeros 8]] $t_data $T $vdd] din_rail
set taps {v(xdut.di) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9)}
set options [dict create title "* packet bench, vtune at its slow rail, trim code $code" code $code \
    stop [format %.6g [expr {$t_data + 16 * $T}]] en [sauna::en_pwl $vdd $t_en] din $din_rail \
    extra [list "Rforce xdut.vtune vss 10k"] save $taps]
lassign [sauna::prepare $corner slowrail $options] rail_deck rail_data

# first packet after a listening window: EN with DIN idle, then a trial's short packet
# at the corner's own supply and temperature
lassign [spice::pwl_chips [concat [sauna::preamble 8] [sauna::bits "11101 11101"]] \
    [expr {$t_en + $trial::wait}] $T $vdd] din_first t_first_end
set t_read [expr {$t_first_end + 2 * $T}]
set options [dict create title "* packet bench, first packet after EN, trim code $code" code $code \
    stop [format %.6g $t_read] step 50n en [sauna::en_pwl $vdd $t_en] din $din_first save {v(wake)}]
lassign [sauna::prepare $corner firstpacket $options] first_deck first_data

# the three runs are independent
spice::run_many [list $main_deck $rail_deck $first_deck] 3

set data [spice::read_data $main_data]
set time [spice::column $data time]
set supply [lmap i [spice::column $data i(vdd)] { expr {-$i * $vdd} }]

set din_edges [sauna::edges $data v(din) $vdd]
set q2_edges [sauna::edges $data v(xdut.q2) $vdd]
set wake_edges [sauna::edges $data v(wake) $vdd]
set t_en_cross [sauna::first_edge $data v(en) $vdd 1]
set t_release [bench::release $data $vdd]
set lags [measure::lags $din_edges [measure::after_time $q2_edges $t_release] $T]
set t_preamble_end [expr {$t_en + 110 * $T}]

# lock and dither
bench::figure lock_us {
    expr {([measure::lock_time $lags $T 0.05 20] - $t_en_cross) * 1e6}
}
bench::figure dither_pct {
    measure::dither_pct [measure::lags_between $lags [expr {$t_preamble_end - 20 * $T}] $t_preamble_end] $T
}

# preset delay: the first DIN edge after release, over two cells, before the pump has moved
bench::figure preset_ns {
    set first [lindex [measure::lags_between $lags $t_release [expr {$t_release + 3 * $T}]] 0]
    if {$first eq ""} { error "no Q2 edge answers a DIN edge after release" }
    expr {$first / 2.0 * 1e9}
}

# a line released with a ramp already running gives a short first Q2 edge
bench::figure release_error_pct {
    lassign [lrange $lags 0 1] first second
    foreach item [list $first $second] {
        if {$item eq "" || [lindex $item 1] eq ""} { error "a first Q2 edge after release answers no DIN edge" }
    }
    set first [lindex $first 2]
    set second [lindex $second 2]
    expr {abs($first - $second) / $second * 100.0}
}

# wrong codes, all ones and all zeros: a slot counts if WAKE is high at its end
bench::figure false_wakes {
    set count 0
    foreach slot $slots {
        lassign $slot pattern start end
        set level [measure::value_at $time [spice::column $data v(wake)] $end]
        if {$level > $vdd / 2.0} {
            incr count
            bench::note "WAKE high after '$pattern'"
        }
    }
    set count
}

# the short packet: WAKE must be low when it starts and high when EN falls, because a
# WAKE latched by an earlier false wake says nothing of this packet
bench::figure wake {
    set before [measure::value_at $time [spice::column $data v(wake)] $t_packet]
    set after [measure::value_at $time [spice::column $data v(wake)] $t_off]
    if {$before > $vdd / 2.0} { bench::note "WAKE already high when the packet starts" }
    expr {$before < $vdd / 2.0 && $after > $vdd / 2.0 ? 1 : 0}
}
bench::figure wake_latency_us {
    expr {[measure::latency $wake_edges $t_packet $t_last_chip] * 1e6}
}

# power
bench::figure active_uw {
    expr {[measure::average $time $supply [expr {$t_preamble_end - 20 * $T}] $t_preamble_end] * 1e6}
}
bench::figure listen_uw {
    expr {[measure::average $time $supply [expr {$t_packet - 10 * $T}] $t_packet] * 1e6}
}
bench::figure off_nw {
    expr {[measure::average $time $supply [expr {$t_stop - 10e-6}] $t_stop] * 1e9}
}
bench::figure trim_code { set code }

set data [spice::read_data $rail_data]
bench::figure max_cell_ns {
    set stages [lmap node $taps { sauna::edges $data $node $vdd }]
    set worst 0
    foreach item [measure::stage_delays $stages 20e-6 [expr {1.5 * $T}]] {
        set worst [expr {max($worst, [lindex $item 2])}]
    }
    expr {$worst * 1e9}
}

set data [spice::read_data $first_data]
bench::figure first_wake {
    set level [measure::value_at [spice::column $data time] [spice::column $data v(wake)] $t_read]
    expr {$level > $vdd / 2.0 ? 1 : 0}
}

bench::finish
