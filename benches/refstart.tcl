# refstart bench: the macro from power-down with DIN idle at trim codes 0 and 15;
# a unit probe on ntrim shows when the cells' fixed current is within 2 percent of final

source [file join [file dirname [info script]] lib bench.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set t_en 1e-6
set t_stop 100e-6
set probe "Xprobe probe_d xdut.ntrim vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0"

set worst ""
foreach code {0 15} {
    set options [dict create title "* refstart bench, trim code $code" code $code \
        stop [format %.6g $t_stop] en [sauna::en_pwl $vdd $t_en] din {0 0 1 0} \
        extra [list $probe "Vprobe probe_d 0 0.9"] save {v(en) i(vprobe) v(xdut.preset)}]
    set data [sauna::simulate $corner code$code $options]
    set time [spice::column $data time]
    set current [lmap i [spice::column $data i(vprobe)] { expr {-$i} }]
    set final [measure::average $time $current [expr {$t_stop - 10e-6}] $t_stop]
    if {$final <= 0} { error "refstart: probe current $final at code $code is not positive" }

    # last time outside the 2 percent band
    set settled ""
    foreach t $time i $current {
        if {abs($i - $final) > 0.02 * $final} { set settled $t }
    }
    if {$settled eq "" || $settled > $t_stop - 10e-6} {
        error "refstart: ntrim not settled at code $code"
    }
    set t_on [sauna::first_edge $data v(en) $vdd 1]
    set start [expr {($settled - $t_on) * 1e6}]
    bench::note [format "code %d: unit current %.3g nA, within 2 percent %.3g us after EN" \
        $code [expr {$final * 1e9}] $start]

    # the bias must be settled when PRESET releases the line
    set t_release [sauna::first_edge $data v(xdut.preset) $vdd -1 $t_on]
    set error 0.0
    foreach t $time i $current {
        if {$t >= $t_release} { set error [expr {100.0 * ($i - $final) / $final}]; break }
    }
    bench::note [format "code %d: PRESET falls %.3g us after EN, unit current %+.2g percent from final" \
        $code [expr {($t_release - $t_on) * 1e6}] $error]
    if {$worst eq "" || $start > $worst} { set worst $start }
}
bench::figure start_us { set worst }
bench::finish
