#!/usr/bin/env tclsh
# writes the kit's continuous model includes for one corner, as the sign-off header does,
# for block benches run by hand: tclsh tools/models.tcl tt|ss|ff|... > build/models/tt.spice

set process [lindex $argv 0]
array set rescap {tt nom ss high ff low sf nom fs nom}
if {![info exists rescap($process)]} {
    puts stderr "models.tcl: unknown process '$process'"
    exit 1
}
if {![info exists env(PDK_ROOT)] || ![file isdir $env(PDK_ROOT)/sky130A/libs.tech/combined]} {
    puts stderr "models.tcl: PDK_ROOT has no sky130A combined models"
    exit 1
}
set rc $rescap($process)
if {[llength $argv] > 1} { set rc [lindex $argv 1] }
set lib $env(PDK_ROOT)/sky130A/libs.tech/combined

puts "* $process models, res and cap $rc"
puts ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0"
puts ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1"
foreach file [list parameters_fet_$process parameters_res_$rc parameters_cap_$rc \
        models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
    puts ".include $lib/continuous/$file.spice"
}
puts ".include $lib/corners/$process.spice"
puts ".include $lib/corners/$process/specialized_cells.spice"
set rescap_file [string map {nom typical} $rc]
puts ".include $lib/rescap/res_${rescap_file}__cap_${rescap_file}.spice"
puts ".include $lib/rescap/res_${rescap_file}__cap_${rescap_file}__lin.spice"
