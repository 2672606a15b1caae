# Gate: bad input: an unknown cell, a bad corner and a missing tool each
# stop with a clear error and a non-zero status, and lose nothing: views/ is
# byte for byte what it was before the failed command.  Commands run as child
# processes, the way a user types them.
# tests/all.tcl: alone (it adds folders under cells/ for the length of a
# test, and its `make char` remakes every leaf under build/cells, which the
# other files read)
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set bi_root $zu::root
set bi_tclsh [info nameofexecutable]
set bi_dir [zu::build_dir tests badinput]

proc badinput_views {} {
    set out {}
    foreach p [lsort [glob -nocomplain -type f [file join $::bi_root views *]]] {
        set f [open $p rb]; dict set out [file tail $p] [read $f]; close $f
    }
    return $out
}

# A PATH like ours without the named tools: every PATH folder that holds one
# of them is replaced by a folder of links to its other programs.
proc badinput_path_without {tools} {
    global env
    set farm [file join $::bi_dir path_without_[join $tools _]]
    file delete -force $farm
    file mkdir $farm
    set out {}
    foreach d [split $env(PATH) :] {
        if {$d eq "" || ![file isdirectory $d]} continue
        set holds 0
        foreach t $tools { if {[file exists [file join $d $t]]} { set holds 1 } }
        if {!$holds} { lappend out $d; continue }
        foreach p [glob -nocomplain -directory $d *] {
            set n [file tail $p]
            if {$n in $tools || [file exists [file join $farm $n]]} continue
            file link -symbolic [file join $farm $n] $p
        }
        if {$farm ni $out} { lappend out $farm }
    }
    return [join $out :]
}

# Run in the repository with environment changes (VAR=value words);
# returns {status output views_unchanged}.
proc badinput_run {envset args} {
    set before [badinput_views]
    set here [pwd]
    cd $::bi_root
    set rc [catch {exec /usr/bin/env {*}$envset {*}$args < /dev/null 2>@1} out opts]
    cd $here
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "failed-to-run"}]
    }
    return [list $code $out [expr {[badinput_views] eq $before}]]
}

# Passes ("stops") when the command failed, its output matches pattern and
# views/ is unchanged; else says what happened.
proc badinput_stops {pattern envset args} {
    lassign [badinput_run $envset {*}$args] code out same
    if {$code ne "0" && [regexp -- $pattern $out] && $same} { return stops }
    return "status $code, matches '$pattern': [regexp -- $pattern $out], views unchanged: $same\n[zu::tail $out 15]"
}

# A Tcl script file under build/ for a child tclsh (which loads zuloom.tcl).
proc badinput_script {name text} {
    set p [file join $::bi_dir $name.tcl]
    set f [open $p w]; puts $f "source [list [file join $::bi_root zuloom.tcl]]\n$text"; close $f
    return $p
}

# A cell folder without its definition, or with an incomplete one, stops
# every step that reads it with an error naming the cell; views/ untouched.
# The folder lives under cells/ only for the length of the test.
proc badinput_with_folder {name files script} {
    set dir [file join $::bi_root cells $name]
    if {[file exists $dir]} { error "cells/$name exists already" }
    file mkdir $dir
    try {
        dict for {f text} $files { set h [open [file join $dir $f] w]; puts $h $text; close $h }
        return [uplevel 1 $script]
    } finally {
        file delete -force $dir
        dict unset zu::cell::cache $name
    }
}
test badinput-definition-missing "a cell folder without definition.tcl: make leaf and zu::char stop naming the cell, views/ untouched" -body {
    badinput_with_folder zz_nodef {} {
        list [badinput_stops {cell zz_nodef: no definition} {} make --no-print-directory leaf CELL=zz_nodef] \
             [badinput_stops {cell zz_nodef: no definition} {} $::bi_tclsh zu/cli.tcl char tt views zz_nodef]
    }
} -result {stops stops}
test badinput-definition-incomplete "a definition without its peer, or with an output lacking a function, is refused by name" -body {
    set d {summary x kind combinational pins {A {direction input use signal} X {direction output use signal}} stores {no none} figures {} benches {}}
    list [catch {zu::cell::validate zz_part $d} m1] $m1 \
         [catch {zu::cell::validate zz_part [dict set d peer {cell k pins {A A X X}}]} m2] $m2
} -result {1 {cell zz_part: definition incomplete: no 'peer'} 1 {cell zz_part: definition: output X: no function}}
test badinput-definition-garbled "a definition that is not a dict stops with its cell named" -body {
    badinput_with_folder zz_garbled {definition.tcl "kind latch pins"} {
        list [catch {zu::cell::get zz_garbled} m] $m
    }
} -match glob -result {1 {cell zz_garbled: definition.tcl is not a dict*}}

test badinput-cell-make "make leaf CELL=nosuch: unknown cell, views/ untouched" -body {
    badinput_stops {unknown cell 'nosuch'} {} make --no-print-directory leaf CELL=nosuch
} -result stops

test badinput-cell-check "make check CELL=nosuch: unknown cell, views/ untouched" -body {
    badinput_stops {unknown cell 'nosuch'} {} make --no-print-directory check CELL=nosuch
} -result stops

test badinput-cell-leaf "zu::leaf nosuch inside Magic: unknown cell" -body {
    zu::run_magic [file join $bi_dir magic] {zu::leaf nosuch}
} -returnCodes error -match glob -result {*unknown cell 'nosuch'*}

test badinput-corner-make "make char CORNER=xx: unknown corner, views/ untouched" -body {
    badinput_stops {unknown corner 'xx'} {} make --no-print-directory char CORNER=xx
} -result stops

test badinput-corner-cli "tclsh zu/cli.tcl char xx <dir>: unknown corner" -body {
    badinput_stops {unknown corner 'xx'} {} $bi_tclsh zu/cli.tcl char xx [file join $bi_dir out]
} -result stops

test badinput-command "tclsh zu/cli.tcl nosuch: unknown command" -body {
    badinput_stops {unknown command 'nosuch'} {} $bi_tclsh zu/cli.tcl nosuch
} -result stops

test badinput-tool-magic-make "make leaf with no magic on PATH: missing tool 'magic', views/ untouched" -body {
    badinput_stops {missing tool: 'magic'} [list PATH=[badinput_path_without magic]] make --no-print-directory leaf
} -result stops

test badinput-tool-magic-proc "zu::run_magic with no magic on PATH: missing tool 'magic'" -body {
    badinput_stops {missing tool: 'magic'} [list PATH=[badinput_path_without magic]] $bi_tclsh \
        [badinput_script run_magic "zu::run_magic [list [file join $bi_dir magic]] {puts hi}"]
} -result stops

test badinput-tool-ngspice-proc "an ngspice bench with no ngspice on PATH: missing tool 'ngspice'" -body {
    badinput_stops {missing tool: 'ngspice'} [list PATH=[badinput_path_without ngspice]] $bi_tclsh \
        [badinput_script ngspice "zu::bench::ngspice [list [file join $bi_dir spice]] t {* empty\n.end} {}"]
} -result stops

test badinput-tool-ngspice-char "tclsh zu/cli.tcl char tt <dir> with no ngspice or magic on PATH: missing tool" -body {
    badinput_stops {missing tool: '(ngspice|magic)'} [list PATH=[badinput_path_without {ngspice magic}]] \
        $bi_tclsh zu/cli.tcl char tt [file join $bi_dir out]
} -result stops

test badinput-tool-ngspice-make "make char with no ngspice on PATH: missing tool 'ngspice', views/ untouched" -body {
    badinput_stops {missing tool: 'ngspice'} [list PATH=[badinput_path_without ngspice]] make --no-print-directory char CORNER=tt
} -result stops

test badinput-pathfarm "the stripped PATH really lacks the tools and keeps the rest" -body {
    set p [badinput_path_without {magic ngspice}]
    set have {}
    foreach t {magic ngspice tclsh make klayout} {
        set found 0
        foreach d [split $p :] { if {[file exists [file join $d $t]]} { set found 1 } }
        lappend have $t $found
    }
    set have
} -result {magic 0 ngspice 0 tclsh 1 make 1 klayout 1}

cleanupTests
