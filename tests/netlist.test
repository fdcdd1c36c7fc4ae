package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# ports of the leaves as the SPICE levels above instantiate them
set ports {
    ref        {en_i trim[3] trim[2] trim[1] trim[0] nbias ntrim ntimer vdd vss}
    seq        {en ntrim en_i preset rst vdd vss}
    schmitt    {din rst di vdd vss}
    delay_cell {in q ntrim vtune rst vdd vss}
    pd         {di q2 te rst up dn nbias vdd vss}
    cp         {up dn te nbias vtune vdd vss}
    vpre       {preset ntrim vtune vdd vss}
    matcher    {q1 q3 q5 q7 q9 w9 w11 rst te launch wrst wake nbias vdd vss}
}

proc subckt_ports {file name} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    # join continuation lines
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $name} {
            return [lrange $line 2 end]
        }
    }
    error "no subckt $name in $file"
}

proc instance_count {file name} {
    set channel [open $file]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    set count 0
    foreach line [split $text \n] {
        if {[string match -nocase x* [lindex $line 0]] && [lindex $line end] eq $name} { incr count }
    }
    return $count
}

foreach {leaf expected} $ports {
    test ports-$leaf "the $leaf netlist written from xschem has the planned ports" {
        join [subckt_ports $root/build/xschem/$leaf.spice $leaf] " "
    } $expected
}

test levels-1 {the core holds nine delay cells} {
    instance_count $root/spice/core.spice delay_cell
} 9
test levels-2 {the window holds eleven delay cells} {
    instance_count $root/spice/window.spice delay_cell
} 11
test levels-3 {the macro has the pins of the plan} {
    join [subckt_ports $root/spice/sauna.spice sauna] " "
} {vdd vss en din trim[3] trim[2] trim[1] trim[0] wake}
test levels-4 {no m= on an instance of the project's own subcircuits} {
    set found {}
    foreach file [glob $root/spice/*.spice] {
        set channel [open $file]
        foreach line [split [read $channel] \n] {
            if {[string match -nocase x* $line] && [regexp -nocase {\mm\s*=} $line]
                    && ![string match *sky130_fd_pr__* $line]} {
                lappend found $line
            }
        }
        close $channel
    }
    set found
} {}

cleanupTests
