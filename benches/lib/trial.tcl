# tester backend that runs one trim trial of the macro in ngspice at 1.8 V and 27 C:
# EN up with DIN idle, a fixed wait, 8 preamble chips, 11101 11101, WAKE read 2 chips later

source [file join [file dirname [info script]] sauna.tcl]

namespace eval trial {
    variable t_en 1e-6
    variable wait 30e-6
    variable jobs 3
    variable ready
}

proc trial::options {code} {
    variable t_en
    variable wait
    set vdd 1.8
    set chips [concat [sauna::preamble 8] [sauna::bits "11101 11101"]]
    lassign [spice::pwl_chips $chips [expr {$t_en + $wait}] $sauna::chip $vdd] din t_end
    set t_read [expr {$t_end + 2 * $sauna::chip}]
    set options [dict create title "* trim trial at code $code, 1.8 V and 27 C" \
        override {1.8 27} code $code stop [format %.6g $t_read] step 50n \
        en [sauna::en_pwl $vdd $t_en] din $din save {v(wake)}]
    list $options $t_read
}

proc trial::wake {data t_read} {
    set wake [measure::value_at [spice::column $data time] [spice::column $data v(wake)] $t_read]
    expr {$wake > 1.8 / 2.0 ? 1 : 0}
}

# The tester asks for one code at a time. On a multi-core host the decks of all codes can be
# run ahead, a few at once, and each answer is then read when the tester asks for it.
proc trial::run_ahead {codes} {
    variable jobs
    variable ready
    set corner [spice::corner]
    set decks {}
    foreach code $codes {
        lassign [trial::options $code] options t_read
        lassign [sauna::prepare $corner trim/code$code $options] deck data
        lappend decks $deck
        set ready($code) [list $data $t_read]
    }
    spice::run_many $decks $jobs
}

proc trial::run {code} {
    variable ready
    if {[info exists ready($code)]} {
        lassign $ready($code) data t_read
        unset ready($code)
        return [trial::wake [spice::read_data $data] $t_read]
    }
    lassign [trial::options $code] options t_read
    trial::wake [sauna::simulate [spice::corner] trim/code$code $options] $t_read
}
