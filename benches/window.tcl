# window bench: matcher and timer chain at the locked cell delay, MATCH-rise pairs
# 4.0 to 5.6 chips apart; the chain's vtune is set by a search for a 500 ns cell

source [file join [file dirname [info script]] lib bench.tcl]

set corner [spice::corner]
set vdd [dict get $corner vdd]
set T $sauna::chip
set code 7

proc window_deck {corner vtune stimulus stop save} {
    global vdd code
    set lines [list "* window bench, vtune $vtune V" [spice::includes $corner]]
    lappend lines "Vdd vdd 0 $vdd" "Vss vss 0 0"
    lappend lines "Xref en_i trim\[3\] trim\[2\] trim\[1\] trim\[0\] nbias ntrim ntimer vdd vss ref"
    lappend lines "Xwindow launch ntimer vtune wrst w9 w11 vdd vss window"
    lappend lines "Xmatcher q1 q3 q5 q7 q9 w9 w11 rst te launch wrst wake nbias vdd vss matcher"
    lappend lines "Vtune vtune_src 0 $vtune" "Rtune vtune_src vtune 10k" "Ctune vtune 0 4p"
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "Vtrim$bit trim\[$bit\] 0 [expr {(($code >> $bit) & 1) ? $vdd : 0}]"
    }
    lappend lines "Ven en_src 0 PWL(0 0 1e-6 0 1.02e-6 $vdd)" "Ren en_src en_i 1k"
    foreach {node points} $stimulus {
        lappend lines "V$node ${node}_src 0 PWL([join $points { }])" "R$node ${node}_src $node 1k"
    }
    lappend lines "Cwake wake 0 50f" "Cte te 0 4f" "Cw9 w9 0 15f" "Cw11 w11 0 15f"
    lassign [sauna::solver 20n] settings step
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option $settings" \
        "save [join $save { }]" "tran $step [format %.6g $stop] 0 $step" "rusage all" \
        "wrdata [file join [dict get $corner dir] DATA] [join $save { }]" ".endc" ".end"
    return [join $lines \n]
}

# q3 low with the other taps high is a match; each entry of rises is a MATCH rise lasting a chip
proc match_stimulus {rises rst_points stop} {
    global vdd T
    set q3 [list 0 $vdd]
    foreach t $rises {
        lappend q3 [format %.6g $t] $vdd [format %.6g [expr {$t + 20e-9}]] 0 \
            [format %.6g [expr {$t + $T}]] 0 [format %.6g [expr {$t + $T + 20e-9}]] $vdd
    }
    set high [list 0 $vdd]
    return [list q1 $high q5 $high q7 $high q9 $high q3 $q3 rst $rst_points]
}

proc run_window {name vtune rises rst stop save} {
    global corner
    set dir [file join [dict get $corner dir] $name]
    file mkdir $dir
    set deck [string map [list DATA $name/data.txt] [window_deck $corner $vtune [match_stimulus $rises $rst $stop] $stop $save]]
    spice::run $dir $name $deck
    spice::read_data [file join $dir data.txt]
}

# Time from launch to the first w9 rise, or 1 s when the chain is too slow to reach w9
# within the run. The reference moves the cell delay by about 6 percent for 6 us after EN,
# so the search and the pairs both start at 8 us.
set rst [list 0 $vdd 8e-6 $vdd 8.02e-6 0]
proc ninth {name vtune} {
    global vdd rst code
    set data [run_window $name $vtune {9e-6} $rst 18e-6 {v(launch) v(w9)}]
    set t_launch [sauna::first_edge $data v(launch) $vdd 1]
    set nine 1.0
    foreach edge [measure::after_time [sauna::edges $data v(w9) $vdd] $t_launch] {
        if {[lindex $edge 1] > 0} { set nine [expr {[lindex $edge 0] - $t_launch}]; break }
    }
    bench::note [format "code %d, vtune %.4f V: w9 %.4g us after launch" $code $vtune [expr {$nine * 1e6}]]
    return $nine
}

# a code whose vtune range holds a 500 ns cell: a lower code gives a shorter delay
set runs 0
while 1 {
    if {[incr runs] > 8} { error "window: no code puts 4.5 chips inside the vtune range" }
    if {[ninth slow$runs 0.0] < 4.5 * $T} {
        if {$code >= 15} { error "window: the chain is faster than 4.5 chips at code 15 and vtune 0" }
        incr code
        continue
    }
    if {[ninth fast$runs $vdd] > 4.5 * $T} {
        if {$code <= 0} { error "window: the chain is slower than 4.5 chips at code 0 and vtune at vdd" }
        incr code -1
        continue
    }
    break
}

# vtune for w9 at 4.5 chips after launch; the 20 ns step leaves the edge times about
# 20 ns of jitter, so the closest vtune is kept if none falls within 0.005 chip
set low 0.0
set high $vdd
set best ""
for {set step 0} {$step < 14} {incr step} {
    set trial [expr {($low + $high) / 2.0}]
    set nine [ninth search$step $trial]
    set miss [expr {abs($nine - 4.5 * $T)}]
    if {$best eq "" || $miss < $best} { set best $miss; set vtune $trial }
    if {$miss < 0.005 * $T} break
    if {$nine > 4.5 * $T} { set low $trial } else { set high $trial }
}
if {$best > 0.02 * $T} {
    error "window: the vtune search left w9 [expr {$best * 1e9}] ns from 4.5 chips"
}
bench::note [format "window timed at code %d, vtune %.4f V, w9 %.3g ns from 4.5 chips" $code $vtune [expr {$best * 1e9}]]

# the pairs, each after a clear by rst
set rises {}
set rst [list 0 $vdd]
set reads {}
set start 8e-6
foreach gap {4.0 4.4 4.6 5.0 5.4 5.6} {
    lappend rst [format %.6g $start] $vdd [format %.6g [expr {$start + 20e-9}]] 0
    lappend rises [expr {$start + 1e-6}] [expr {$start + (1 + $gap) * $T}]
    set read [expr {$start + 9e-6}]
    lappend reads $gap $read
    lappend rst [format %.6g $read] 0 [format %.6g [expr {$read + 20e-9}]] $vdd
    set start [expr {$read + 1e-6}]
}
set data [run_window pairs $vtune $rises $rst $start {v(wake)}]
foreach {gap read} $reads {
    bench::figure wake_[string map {. p} $gap] {
        set level [measure::value_at [spice::column $data time] [spice::column $data v(wake)] $read]
        expr {$level > $vdd / 2.0 ? 1 : 0}
    }
}
bench::finish
