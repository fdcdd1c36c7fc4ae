# tester backend that runs one trim trial of the macro in ngspice at 1.8 V and 27 C:
# EN up with DIN idle, a fixed wait, 8 preamble chips, 11101 11101, WAKE read 2 chips later

source [file join [file dirname [info script]] sauna.tcl]

namespace eval trial {
    variable t_en 1e-6
    variable wait 30e-6
}

proc trial::run {code} {
    variable t_en
    variable wait
    set corner [spice::corner]
    set vdd 1.8
    set chips [concat [sauna::preamble 8] [sauna::bits "11101 11101"]]
    lassign [spice::pwl_chips $chips [expr {$t_en + $wait}] $sauna::chip $vdd] din t_end
    set t_read [expr {$t_end + 2 * $sauna::chip}]

    set options [dict create title "* trim trial at code $code, 1.8 V and 27 C" \
        override {1.8 27} code $code stop [format %.6g $t_read] step 50n \
        en [sauna::en_pwl $vdd $t_en] din $din save {v(wake)}]
    set data [sauna::simulate $corner trim/code$code $options]
    set wake [measure::value_at [spice::column $data time] [spice::column $data v(wake)] $t_read]
    return [expr {$wake > $vdd / 2.0 ? 1 : 0}]
}
