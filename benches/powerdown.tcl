# powerdown bench: DIN toggles from before PRESET falls until after EN falls, at trim
# code 6; the first Q2 edges after release and the supply power once EN is low
# 1,048 devices (the macro) and 25 wire loads; 16,516 time points at tt with 4.10 Newton
# iterations a point, 3.94 at slow and 4.26 at fast

source [file join [file dirname [info script]] lib bench.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set T $sauna::chip
set code 6
set t_en 1e-6
set t_data 4e-6

# EN falls half way through a 1 chip with every cell running, and DIN then stays high,
# the state that left ramps crawling in the first build
set chips [sauna::preamble 24]
set t_off [expr {$t_data + 18.5 * $T}]
set t_stop [expr {$t_off + 20e-6}]
lappend chips {*}[lrepeat 16 1]
lassign [spice::pwl_chips $chips $t_data $T $vdd] din

set options [dict create title "* powerdown bench, trim code $code" code $code \
    stop [format %.6g $t_stop] en [sauna::en_pwl $vdd $t_en $t_off] din $din \
    save {v(en) v(xdut.di) v(xdut.q2) v(xdut.preset) i(vdd)}]
set data [sauna::simulate $corner powerdown $options]
set time [spice::column $data time]
set supply [lmap i [spice::column $data i(vdd)] { expr {-$i * $vdd} }]

set t_release [bench::release $data $vdd]
if {$t_release > $t_off - 5 * $T} {
    error "powerdown: PRESET fell at [expr {$t_release * 1e6}] us, too late for the line to run before EN falls"
}
bench::note [format "PRESET falls at %.3g us, EN at %.3g us" [expr {$t_release * 1e6}] [expr {$t_off * 1e6}]]

# the line sees DIN only through the Schmitt output, which rst holds low until release;
# an untrimmed line at this code may run far from half a chip a cell
set di_edges [sauna::edges $data v(xdut.di) $vdd]
set q2_edges [measure::after_time [sauna::edges $data v(xdut.q2) $vdd] $t_release]
set lags [measure::preceding_lags $di_edges $q2_edges]

# the first Q2 edge against the next one of the same direction, because rising and
# falling lags differ by the pump's step while the loop acquires
bench::figure release_error_pct {
    lassign [lrange $lags 0 2] first second third
    foreach item [list $first $third] {
        if {$item eq "" || [lindex $item 1] eq ""} { error "a first Q2 edge after release answers no DI edge" }
    }
    set first [lindex $first 2]
    set third [lindex $third 2]
    bench::note [format "Q2 lags after release: %.4g ns (first) and %.4g ns (third)" [expr {$first * 1e9}] [expr {$third * 1e9}]]
    expr {abs($first - $third) / $third * 100.0}
}

bench::figure off_nw {
    expr {[measure::average $time $supply [expr {$t_stop - 10e-6}] $t_stop] * 1e9}
}
bench::finish
