# Gate: the Liberty rebuild.  `make test` characterizes every corner again
# into build/views; the committed views/*.lib must hold the same cells, pins,
# arcs and tables, every number within rebuild_rel (1 %) or the floor of its
# kind (time rebuild_abs_ps 0.5 ps; capacitance, energy, leakage floors in
# spec limits, reasons there), whichever is larger (zu/views/libcompare.tcl).
# Limits cases run the same comparison on figures moved just past and just
# inside each tolerance, both ways; damage cases compare copies with a delay
# table halved and an arc removed.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc spit {path text} { file mkdir [file dirname $path]; set f [open $path w]; puts -nonewline $f $text; close $f; return $path }

set committed [file join $zu::root views]
set rebuilt [file join $zu::root build views]

foreach corner [dict keys $zu::spec::corners] {
    set lib [zu::spec::corner $corner lib]
    test rebuild-lib-$corner "views/$lib and the rebuilt build/views/$lib hold the same figures within tolerance" -body {
        set fa [zu::lib::figures [zu::lib::read $committed/$lib]]
        set fb [zu::lib::figures [zu::lib::read $rebuilt/$lib]]
        set diff [zu::libcmp::compare_figures $fa $fb]
        set worst 0.0
        dict for {k a} $fa {
            if {[dict exists $fb $k] && [string is double -strict $a] && [string is double -strict [dict get $fb $k]]} {
                set worst [expr {max($worst, abs($a - [dict get $fb $k]))}]
            }
        }
        puts "cell_rebuild_lib: $lib: [dict size $fa] figures compared, [llength $diff] outside tolerance, largest difference $worst"
        join [lrange $diff 0 9] \n
    } -result ""
}

# ---- limits: the real comparison on one figure moved ------------------------------
set tt [zu::spec::corner tt lib]
set base [zu::lib::figures [zu::lib::read $committed/$tt]]

# One time figure well above 50 ps in magnitude (1 % > 0.5 ps: the relative
# tolerance rules) and one below 25 ps (1 % < 0.25 ps: the floor rules).
proc pick_time {figs cmp bound {glob *.values*}} {
    dict for {k v} $figs {
        if {[zu::libcmp::kind $k] ne "time" || ![string match $glob $k] || ![string is double -strict $v]} continue
        set m [expr {abs($v)}]
        if {$m > 0 && [expr "\$m $cmp \$bound"]} { return $k }
    }
    error "no time figure $cmp $bound ns in the Liberty"
}
proc moved {figs key value} {
    dict set figs $key $value
    return $figs
}
proc verdict {figs key value} {
    set d [zu::libcmp::compare_figures $::base [moved $figs $key $value]]
    expr {[llength $d] ? "fails" : "passes"}
}

set rel [dict get $zu::spec::limits rebuild_rel]
set absns [expr {[dict get $zu::spec::limits rebuild_abs_ps] / 1000.0}]

test rebuild-lib-limit-rel "a delay moved just past 1 % fails, over and under; just inside passes" -body {
    set krel [pick_time $base > 0.1 {*/cell_rise(*.values*}]
    set v [dict get $base $krel]
    puts "cell_rebuild_lib: relative case on $krel = $v ns"
    list [verdict $base $krel [expr {$v * (1 + $rel * 1.01)}]] [verdict $base $krel [expr {$v * (1 + $rel * 0.99)}]] \
         [verdict $base $krel [expr {$v * (1 - $rel * 1.01)}]] [verdict $base $krel [expr {$v * (1 - $rel * 0.99)}]]
} -result {fails passes fails passes}

test rebuild-lib-limit-abs "a small time figure moved just past 0.5 ps fails, over and under; just inside passes" -body {
    set kabs [pick_time $base < 0.025]
    set v [dict get $base $kabs]
    puts "cell_rebuild_lib: absolute case on $kabs = $v ns"
    list [verdict $base $kabs [expr {$v + $absns * 1.02}]] [verdict $base $kabs [expr {$v + $absns * 0.98}]] \
         [verdict $base $kabs [expr {$v - $absns * 1.02}]] [verdict $base $kabs [expr {$v - $absns * 0.98}]]
} -result {fails passes fails passes}

# The other kinds' floors and the relative rule on a real pin capacitance, on
# the comparison proc itself (no figure of ours sits where a floor rules).
test rebuild-lib-limit-kinds "capacitance, energy and leakage: just past their floor fails, just inside passes, both ways" -body {
    set out {}
    foreach {kind key} {capacitance rebuild_abs_cap_pf energy rebuild_abs_energy_pj leakage rebuild_abs_leak_nw} {
        set fl [dict get $zu::spec::limits $key]
        set a [expr {10 * $fl}]
        lappend out $kind [zu::libcmp::within $kind $a [expr {$a + 1.02 * $fl}]] [zu::libcmp::within $kind $a [expr {$a + 0.98 * $fl}]] \
            [zu::libcmp::within $kind $a [expr {$a - 1.02 * $fl}]] [zu::libcmp::within $kind $a [expr {$a - 0.98 * $fl}]]
    }
    set out
} -result {capacitance 0 1 0 1 energy 0 1 0 1 leakage 0 1 0 1}

test rebuild-lib-limit-cap-rel "a pin capacitance moved just past 1 % fails, over and under" -body {
    set c [lindex [zu::cells] 0]
    set pin [lindex [zu::cell::inputs $c] 0]
    set k [lindex [lsearch -all -inline -glob [dict keys $base] "*cell([zu::full_name $c])/pin($pin).rise_capacitance"] 0]
    set v [dict get $base $k]
    list [verdict $base $k [expr {$v * (1 + $rel * 1.01)}]] [verdict $base $k [expr {$v * (1 + $rel * 0.99)}]] \
         [verdict $base $k [expr {$v * (1 - $rel * 1.01)}]] [verdict $base $k [expr {$v * (1 - $rel * 0.99)}]]
} -result {fails passes fails passes}

# ---- damage: copies under build/ ------------------------------------------------------
set ddir [zu::build_dir damage rebuild_lib]

# The text span {open close} of one cell's timing group (pin, related pin,
# timing type) in a Liberty text, found by its attributes and braces, never
# by its place in the file.
proc timing_span {text full pin rel type} {
    set c [string first "cell (\"$full\")" $text]
    if {$c < 0} { error "no cell $full" }
    set cend [zu::lib::brace_end $text [string first "\{" $text $c]]
    set p [string first "pin (\"$pin\")" $text $c]
    if {$p < 0 || $p > $cend} { error "no pin $pin in $full" }
    set pend [zu::lib::brace_end $text [string first "\{" $text $p]]
    set at $p
    while {[set t [string first "timing () \{" $text $at]] >= 0 && $t < $pend} {
        set tend [zu::lib::brace_end $text [expr {$t + 10}]]
        set body [string range $text $t $tend]
        if {[string match "*related_pin : \"$rel\";*" $body] && [string match "*timing_type : \"$type\";*" $body]} { return [list $t $tend] }
        set at $tend
    }
    error "no timing $rel $type in pin $pin of $full"
}

foreach c [zu::cells] {
    set full [zu::full_name $c]
    lassign [lindex [zu::libcheck::arcs $c] 0] dpin drel dtype
    test rebuild-lib-damage-halved-$c "$c: a copy with its $drel->$dpin cell_rise table halved fails, naming every entry of that table" -body {
        set text [slurp $committed/$tt]
        lassign [timing_span $text $full $dpin $drel $dtype] t tend
        set at [string first "cell_rise (" $text $t]
        set end [zu::lib::brace_end $text [string first "\{" $text $at]]
        set body [string range $text $at $end]
        set vstart [string first "values(" $body]
        set head [string range $body 0 [expr {$vstart - 1}]]
        set vals [string range $body $vstart end]
        set n [llength [regexp -all -inline {[-0-9.]+(?:[eE][-+]?[0-9]+)?} $vals]]
        set halved [regsub -all {[-0-9.]+(?:[eE][-+]?[0-9]+)?} $vals {[expr {\0 / 2.0}]}]
        set halved [subst -nobackslashes -novariables $halved]
        set copy [spit $ddir/halved_$c.lib [string replace $text $at $end "$head$halved"]]
        set diff [zu::libcmp::compare_files $committed/$tt $copy]
        set named [llength [lsearch -all $diff "*cell($full)/pin($dpin)/timing\{related_pin=$drel,timing_type=$dtype*cell_rise*values*"]]
        puts "cell_rebuild_lib: $c halved copy: [llength $diff] differences, $named in its $drel->$dpin cell_rise table of $n entries, e.g. [lindex $diff 0]"
        expr {[llength $diff] == $n && $named == $n && $n > 0}
    } -result 1

    test rebuild-lib-damage-arc-$c "$c: a copy without its $drel->$dpin timing group fails: the sets of arcs differ" -body {
        set text [slurp $committed/$tt]
        lassign [timing_span $text $full $dpin $drel $dtype] open close
        set copy [spit $ddir/noarc_$c.lib [string replace $text $open $close ""]]
        set diff [zu::libcmp::compare_files $committed/$tt $copy]
        expr {[llength $diff] > 0 && [llength [lsearch -all $diff "only in the first:*cell($full)/pin($dpin)/timing\{related_pin=$drel,timing_type=$dtype*"]] == [llength $diff]}
    } -result 1
}

cleanupTests
