# rates bench: trim, then 120-chip preambles from EN at 0.9 and 1.1 Mchip/s

source [file join [file dirname [info script]] lib bench.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set code [bench::trim $corner]
set t_en 1e-6

foreach {rate name} {0.9e6 lag_error_900k_pct 1.1e6 lag_error_1100k_pct} {
    set T [expr {1.0 / $rate}]
    lassign [bench::preamble_from_en $vdd $t_en 120 $T] din t_end
    set options [dict create title "* rates bench at $rate chip/s, trim code $code" code $code \
        stop [format %.6g [expr {$t_end + 2 * $T}]] en [sauna::en_pwl $vdd $t_en] din $din \
        save {v(din) v(xdut.q2) v(xdut.preset)}]
    set data [sauna::simulate $corner rate[expr {int($rate / 1e3)}]k $options]
    bench::figure $name {
        set q2 [measure::after_time [sauna::edges $data v(xdut.q2) $vdd] [bench::release $data $vdd]]
        set lags [measure::lags [sauna::edges $data v(din) $vdd] $q2 $T]
        measure::lag_error_pct [measure::lags_between $lags [expr {$t_end - 20 * $T}] $t_end] $T
    }
}

bench::finish
