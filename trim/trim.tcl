# production trim of the SAUNA reference: one trial per code, centre of the passing codes
#
#   tclsh trim/trim.tcl table FILE
#   tclsh trim/trim.tcl ngspice          (reads the SIGNOFF_* environment, see benches/lib/trial.tcl)
#
# A backend is a command prefix; `{*}$backend CODE` runs one trial and returns WAKE as 0 or 1.

namespace eval trim {
    variable codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
}

# search
proc trim::search {backend} {
    variable codes
    set table {}
    foreach code $codes {
        set wake [{*}$backend $code]
        if {$wake ne "0" && $wake ne "1"} {
            error "trim: trial at code $code returned '$wake', not 0 or 1"
        }
        dict set table $code $wake
    }
    return [trim::pick $table]
}

# pick from a full pass table (dict code -> 0/1)
proc trim::pick {table} {
    variable codes
    if {[dict size $table] != [llength $codes]} {
        error "trim: pass table has [dict size $table] codes, not [llength $codes]"
    }
    set passing {}
    foreach code $codes {
        if {![dict exists $table $code]} {
            error "trim: pass table lacks code $code"
        }
        if {[dict get $table $code]} { lappend passing $code }
    }
    if {![llength $passing]} {
        error "trim: no code passes"
    }

    # lower of the two middle codes on an even count
    set code [lindex $passing [expr {([llength $passing] - 1) / 2}]]

    set notes {}
    set first [lindex $passing 0]
    set last [lindex $passing end]
    if {$last - $first + 1 != [llength $passing]} {
        lappend notes "gap in the passing codes $passing"
    }
    if {$first == 0} { lappend notes "passing run touches code 0" }
    if {$last == 15} { lappend notes "passing run touches code 15" }

    return [dict create code $code passing $passing table $table notes $notes]
}

# tester backend reading a table: one "code wake" pair a line, # comments
proc trim::table_backend {file code} {
    variable table_cache
    if {![info exists table_cache($file)]} {
        set table_cache($file) [trim::read_table $file]
    }
    if {![dict exists $table_cache($file) $code]} {
        error "trim: table $file has no code $code"
    }
    return [dict get $table_cache($file) $code]
}

proc trim::read_table {file} {
    if {![file readable $file]} {
        error "trim: cannot read table $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    set table {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} continue
        if {![regexp {^([0-9]+)\s+([01])$} $line -> code wake]} {
            error "trim: $file line $number not understood: '$line'"
        }
        set code [scan $code %d]
        if {$code > 15} {
            error "trim: $file line $number: code $code out of range"
        }
        if {[dict exists $table $code]} {
            error "trim: $file line $number: code $code given twice"
        }
        dict set table $code $wake
    }
    if {[dict size $table] != 16} {
        error "trim: $file gives [dict size $table] codes, not 16"
    }
    return $table
}

proc trim::report {result} {
    set lines {}
    lappend lines "code wake"
    dict for {code wake} [dict get $result table] {
        lappend lines [format "%4d %4d" $code $wake]
    }
    lappend lines "trim code [dict get $result code]"
    foreach note [dict get $result notes] {
        lappend lines "note: $note"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    switch -- $mode {
        table {
            if {[llength $argv] != 2} {
                puts stderr "usage: tclsh trim/trim.tcl table FILE"
                exit 2
            }
            set backend [list trim::table_backend [lindex $argv 1]]
        }
        ngspice {
            source [file join [file dirname [info script]] .. benches lib trial.tcl]
            trial::run_ahead $trim::codes
            set backend [list trial::run]
        }
        default {
            puts stderr "usage: tclsh trim/trim.tcl table FILE | ngspice"
            exit 2
        }
    }
    if {[catch {trim::search $backend} result]} {
        puts stderr $result
        exit 1
    }
    puts [trim::report $result]
}
