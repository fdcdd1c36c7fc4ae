# hold bench: trim, lock, isolated test edges, 1 ms idle with EN high, the same edges

source [file join [file dirname [info script]] lib isolated.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set code [bench::trim $corner]
set t_en 1e-6

lassign [isolated::stimulus $vdd $t_en 60 1e-3] din t_end windows
set options [dict create title "* hold bench, trim code $code" code $code step 50n \
    stop [format %.6g $t_end] en [sauna::en_pwl $vdd $t_en] din $din \
    save {v(xdut.di) v(xdut.q2) v(xdut.q9)}]
set data [sauna::simulate $corner hold $options]

# mean cell delay on each test edge, di to Q9
bench::figure drift_pct {
    set delays {}
    foreach window $windows {
        lappend delays [lmap edge [isolated::edges $data $vdd $window] {
            expr {([lindex $edge 2] - [lindex $edge 0]) / 9.0}
        }]
    }
    measure::drift_pct {*}$delays
}

bench::finish
