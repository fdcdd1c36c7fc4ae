#!/usr/bin/env tclsh
# block benches at the crossings of the specification's process, supply and temperature
# ranges, outside the sign-off run: tclsh tools/crossings.tcl [CROSSING ...]
# tclsh tools/crossings.tcl tight runs the signoff decks at tt with reltol 1e-4 at a
# quarter of their step, for the solver comparison

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build work crossings]

# name, process, res and cap, temperature, supply
set crossings {
    ss_cold_high ss high 0  1.98
    ff_hot_low   ff low  70 1.62
    ss_rc_low    ss low  27 1.8
    ff_rc_high   ff high 27 1.8
    tt           tt nom  27 1.8
}

# signoff decks take vdd from {vdd}; the hand-run decks have 1.8 V written in
set benches {
    pd      benches/pd.sp                   signoff
    cp      benches/cp.sp                   signoff
    matcher benches/matcher.sp              signoff
    line    benches/line.sp                 signoff
    refseq  benches/blocks/refseq.sp        hand
    schmitt benches/blocks/logic_schmitt.sp hand
}

set figures {
    pd      {flip_rise_ns flip_fall_ns flips_rise flips_fall pulses_te_low}
    cp      {up_mv_0p4 dn_mv_0p4 ratio_0p4 up_mv_0p65 dn_mv_0p65 ratio_0p65 up_mv_0p9 dn_mv_0p9 ratio_0p9}
    matcher {pass_50ns pass_150ns pass_350ns launch_350ns filter_ns}
    line    {rise_fall_pct delay_rise_ns delay_fall_ns ntrim_pp_mv preset_us}
    refseq  {start_us preset_us err_at_preset_pct}
    schmitt {vth_up vth_dn hyst}
}

# the rows of signoff/sauna.toml and the reference's start-up row
set limits {
    flip_rise_ns {-10 10} flip_fall_ns {-10 10} flips_rise {1 1} flips_fall {1 1}
    pulses_te_low {{} 0} ratio_0p4 {0.9 1.1} ratio_0p65 {0.9 1.1} ratio_0p9 {0.9 1.1}
    pass_50ns {{} 0} pass_150ns {{} 0} pass_350ns {1 {}} rise_fall_pct {{} 2}
    ntrim_pp_mv {{} 2} start_us {{} 20}
}

proc cell_includes {} {
    global root
    lmap file [lsort [glob -directory [file join $root build xschem] *.spice]] { set file ".include $file" }
}

proc signoff_deck {text name process rc temp vdd tight} {
    global root
    set lines [lrange [split [string map [list \$ROOT $root] $text] \n] 1 end]
    set deck [list "* $name: $process, res and cap $rc, $temp C, $vdd V" ".include models.spice" \
        ".option seed=1" ".temp $temp" ".param vdd=$vdd" {*}[cell_includes]]
    foreach line $lines {
        if {$tight} {
            regsub {reltol=1e-3} $line {reltol=1e-4} line
            if {[regexp {^tran (\S+)n (\S+) 0 (\S+)n$} $line -> step stop tmax]} {
                set quarter [expr {$step / 4.0}]
                set line "tran ${quarter}n $stop 0 ${quarter}n"
            }
        }
        lappend deck $line
    }
    join $deck \n
}

# The hand-run decks carry tt models, 27 C and 1.8 V; their includes, temperature and
# supply levels are replaced. Half-supply thresholds (0.9) follow the supply too.
proc hand_deck {text name process rc temp vdd} {
    set deck [list "* $name: $process, res and cap $rc, $temp C, $vdd V" ".include models.spice" {*}[cell_includes]]
    set half [expr {$vdd / 2.0}]
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp -nocase {^\.include} $line]} continue
        if {[regexp -nocase {^\.temp} $line]} { set line ".temp $temp" }
        regsub -all {(^|[^\d.])1\.8(?!\d)} $line "\\1$vdd" line
        regsub -all {(^|[^\d.])0\.9(?!\d)} $line "\\1$half" line
        lappend deck $line
    }
    join $deck \n
}

proc prepare {crossing process rc temp vdd bench file kind tight} {
    global root work
    set dir [file join $work $crossing $bench]
    file mkdir $dir
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel
    exec tclsh [file join $root tools models.tcl] $process $rc > [file join $dir models.spice]
    set channel [open [file join $root $file]]
    set text [read $channel]
    close $channel
    if {$kind eq "signoff"} {
        set deck [signoff_deck $text $bench $process $rc $temp $vdd $tight]
    } else {
        set deck [hand_deck $text $bench $process $rc $temp $vdd]
    }
    set channel [open [file join $dir run.sp] w]
    puts $channel $deck
    close $channel
    return $dir
}

# at most two ngspice runs at once, one thread each
set queue {}
set running 0
proc start_next {} {
    global queue running
    while {$running < 2 && [llength $queue]} {
        set dir [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set command "cd [list $dir] && exec /usr/bin/time -f '%U %S' -o cpu.txt ngspice -b run.sp > run.log 2>&1"
        set channel [open |[list sh -c $command] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finished $channel $dir]
        incr running
        puts stderr "started $dir"
    }
    if {$running == 0} { set ::done 1 }
}

proc finished {channel dir} {
    global running
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} { puts stderr "$dir: $message" }
    incr running -1
    start_next
}

proc values {log} {
    set found {}
    set channel [open $log]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)} $line -> name value]} {
            dict lappend found [string tolower $name] $value
        }
        if {[regexp {Transient timepoints = (\d+)} $line -> points]} { dict lappend found tranpoints $points }
        if {[regexp {Transient iterations = (\d+)} $line -> iterations]} { dict lappend found traniter $iterations }
    }
    close $channel
    return $found
}

proc verdict {name value} {
    global limits
    if {![dict exists $limits $name]} { return "" }
    lassign [dict get $limits $name] low high
    if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} { return " MISS" }
    return ""
}

set tight [expr {[lindex $argv 0] eq "tight"}]
set chosen [expr {$tight ? {tt} : ($argc ? $argv : {ss_cold_high ff_hot_low ss_rc_low ff_rc_high})}]
set runs {}
foreach {crossing process rc temp vdd} $crossings {
    if {$crossing ni $chosen} continue
    foreach {bench file kind} $benches {
        if {$tight && $kind ne "signoff"} continue
        set name [expr {$tight ? "tight" : $crossing}]
        set dir [prepare $name $process $rc $temp $vdd $bench $file $kind $tight]
        lappend queue $dir
        lappend runs $name $bench $dir
    }
}
start_next
if {$running} { vwait done }

# one line a figure: crossing, bench, figure, values (one a run of the deck)
foreach {crossing bench dir} $runs {
    set found [values [file join $dir run.log]]
    foreach name [concat [dict get $figures $bench] tranpoints traniter] {
        set list [expr {[dict exists $found $name] ? [dict get $found $name] : "missing"}]
        set marks ""
        foreach value $list {
            if {$value ne "missing"} { append marks [verdict $name $value] }
        }
        puts [format "%-13s %-8s %-18s %s%s" $crossing $bench $name [join $list " "] [expr {$marks eq "" ? "" : "  MISS"}]]
    }
    set cpu missing
    if {[file exists [file join $dir cpu.txt]]} {
        set channel [open [file join $dir cpu.txt]]
        set cpu [format %.1f [expr [join [lrange [split [string trim [read $channel]]] end-1 end] +]]]
        close $channel
    }
    puts [format "%-13s %-8s %-18s %s" $crossing $bench cpu_s $cpu]
}
