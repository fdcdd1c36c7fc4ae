# runs every test file; a failure fails the run unless tests/misses lists it

set here [file dirname [file normalize [info script]]]
set misses {}
if {[file readable $here/misses]} {
    set channel [open $here/misses]
    foreach line [split [read $channel] \n] {
        set line [string trim [regsub {#.*} $line {}]]
        if {$line ne ""} { lappend misses [lindex $line 0] }
    }
    close $channel
}

set passed 0
set failed 0
set unexpected {}
set listed {}
foreach file [lsort [glob $here/*.test]] {
    catch {exec tclsh $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no summary line, counted as a failure"
        incr failed
        lappend unexpected [file tail $file]
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip tests skipped, counted as failures"
        incr failed $skip
        lappend unexpected "[file tail $file] skipped"
    }
    incr passed $pass
    incr failed $fail
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$name in $misses} { lappend listed $name } else { lappend unexpected $name }
    }
}

if {[llength $listed]} { puts "listed misses: $listed" }
if {[llength $unexpected]} { puts "unlisted failures: $unexpected" }
puts "tests: $passed passed, $failed failed"
exit [expr {[llength $unexpected] ? 1 : 0}]
