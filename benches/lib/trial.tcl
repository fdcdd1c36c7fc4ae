# tester backend that runs one trim trial of the macro in ngspice at 1.8 V and 27 C:
# EN up with DIN idle, a fixed wait, 8 preamble chips, 11101 11101; a code passes when WAKE
# is low at the end of the preamble and high 2 chips after the codes

source [file join [file dirname [info script]] sauna.tcl]

namespace eval trial {
    variable t_en 1e-6
    variable wait 30e-6
    # trials run a few at a time; SAUNA_JOBS sets how many
    variable jobs [expr {[info exists ::env(SAUNA_JOBS)] ? $::env(SAUNA_JOBS) : 3}]
    variable ready
}

proc trial::options {code} {
    variable t_en
    variable wait
    set vdd 1.8
    set chips [concat [sauna::preamble 8] [sauna::bits "11101 11101"]]
    set t_start [expr {$t_en + $wait}]
    lassign [spice::pwl_chips $chips $t_start $sauna::chip $vdd] din t_end
    set t_preamble [expr {$t_start + 8 * $sauna::chip}]
    set t_read [expr {$t_end + 2 * $sauna::chip}]
    set options [dict create title "* trim trial at code $code, 1.8 V and 27 C" \
        override {1.8 27} code $code stop [format %.6g $t_read] step 50n \
        en [sauna::en_pwl $vdd $t_en] din $din save {v(wake)}]
    list $options [list $t_preamble $t_read]
}

proc trial::wake {data times} {
    lassign $times t_preamble t_read
    set time [spice::column $data time]
    set before [measure::value_at $time [spice::column $data v(wake)] $t_preamble]
    set after [measure::value_at $time [spice::column $data v(wake)] $t_read]
    expr {$before < 1.8 / 2.0 && $after > 1.8 / 2.0 ? 1 : 0}
}

# The tester asks for one code at a time. On a multi-core host the decks of all codes can be
# run ahead, a few at once, and each answer is then read when the tester asks for it.
proc trial::run_ahead {codes} {
    variable jobs
    variable ready
    set corner [spice::corner]
    set decks {}
    foreach code $codes {
        lassign [trial::options $code] options times
        lassign [sauna::prepare $corner trim/code$code $options] deck data
        lappend decks $deck
        set ready($code) [list $data $times]
    }
    spice::run_many $decks $jobs
}

proc trial::run {code} {
    variable ready
    if {[info exists ready($code)]} {
        lassign $ready($code) data times
        unset ready($code)
        return [trial::wake [spice::read_data $data] $times]
    }
    lassign [trial::options $code] options times
    trial::wake [sauna::simulate [spice::corner] trim/code$code $options] $times
}
