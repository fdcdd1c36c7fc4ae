# open-loop bench: trim, lock, then isolated rising and falling edges with vtune holding

source [file join [file dirname [info script]] lib isolated.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set code [bench::trim $corner]
set t_en 1e-6

lassign [isolated::stimulus $vdd $t_en 60 0] din t_end windows
set options [dict create title "* open-loop bench, trim code $code" code $code \
    stop [format %.6g $t_end] en [sauna::en_pwl $vdd $t_en] din $din \
    save {v(xdut.di) v(xdut.q2) v(xdut.q9)}]
set data [sauna::simulate $corner openloop $options]

bench::figure error_ns {
    expr {[measure::openloop_error [isolated::edges $data $vdd [lindex $windows 0]]] * 1e9}
}

bench::finish
