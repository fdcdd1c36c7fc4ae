# runs a command bench outside signoff at one corner of the limits file:
#   tclsh tools/standalone.tcl CORNER BENCH.tcl
# It writes the header and cell netlist that signoff would give the bench, sets the
# SIGNOFF_* variables and runs the bench in build/standalone/CORNER/BENCH.

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv corner_name script
if {$script eq "" || ![file readable $script]} {
    puts stderr "usage: tclsh tools/standalone.tcl CORNER BENCH.tcl"
    exit 2
}

# corners from the limits file: [[corner]] tables of key = value lines
proc read_corners {file} {
    set channel [open $file]
    set corners {}
    set current ""
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            if {$current ne ""} { lappend corners $current }
            set current [dict create res nom cap nom]
        } elseif {[string match {\[*} $line]} {
            if {$current ne ""} { lappend corners $current }
            set current ""
        } elseif {$current ne "" && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$current ne ""} { lappend corners $current }
    close $channel
    return $corners
}

set corner ""
foreach candidate [read_corners $root/signoff/sauna.limits.toml] {
    if {[dict get $candidate name] eq $corner_name} { set corner $candidate }
}
if {$corner eq ""} {
    puts stderr "standalone: no corner $corner_name in signoff/sauna.limits.toml"
    exit 2
}

set dir $root/build/standalone/$corner_name/[file rootname [file tail $script]]
if {[info exists env(SAUNA_SOLVER)] && $env(SAUNA_SOLVER) ne "bench"} {
    append dir -$env(SAUNA_SOLVER)
}
file delete -force $dir
file mkdir $dir

# header: the corner's models, then seed, temperature and supply
set process [dict get $corner process]
set header [exec tclsh $root/tools/models.tcl $process [dict get $corner res]]
append header "\n.option seed=1\n.temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
set channel [open $dir/header.spice w]
puts $channel $header
close $channel

# cells: the leaf netlists that the build writes from xschem
set channel [open $dir/cells.spice w]
foreach file [lsort [glob -nocomplain $root/build/xschem/*.spice]] {
    set in [open $file]
    puts $channel [read $in]
    close $in
}
close $channel

# the kit's ngspice settings, as the sign-off run gives them: HSPICE compatibility for
# the kit's models, where W is the total width over nf fingers
set channel [open $dir/.spiceinit w]
puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $channel
set env(HOME) $dir

set env(SIGNOFF_HEADER) $dir/header.spice
set env(SIGNOFF_NETLIST) $dir/cells.spice
set env(SIGNOFF_DIR) $dir
set env(SIGNOFF_VDD) [dict get $corner vdd]
set env(SIGNOFF_TEMP) [dict get $corner temp]
set env(SIGNOFF_CORNER) $corner_name
set env(SIGNOFF_PROCESS) $process
set env(SIGNOFF_SEED) ""
cd $root
exec tclsh $script {*}[lrange $argv 2 end] >@ stdout 2>@ stderr
