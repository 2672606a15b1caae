# Per-cell DRC gates (zu/signoff/arrays.tcl).  Magic drc(full) on six abutment
# arrays built with kit cells read from the kit GDS (a cell alone always
# breaks the tap rules, so Magic judges it between taps and in rows); the
# kit's KLayout deck on the lone cell and on every array.  Each prints its
# figure.  Damage: met1 probes beside a rail, one 0.01 um under the met1
# spacing rule and one exactly at it, must be flagged by both checkers at the
# first probe only.  Limits: one error fails, none passes; KLayout must have
# checked over drc_min_rules categories.
# Test bodies call procs (drc_*): tests run in the global scope that
# tests/all.tcl shares, and must not touch its variables.
# tests/all.tcl: long (about 200 s on 2 cores: 35 KLayout runs; it starts first)
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

# The six arrays of a cell, built and checked in one Magic session.
proc drc_arrays {cell} {
    zu::so_memo arrays:$cell {
        set files [zu::signoff_files $cell]
        zu::signoff_arrays [dict get $files gds] [zu::full_name $cell] [file join [dict get $files out] arrays]
    }
}

proc drc_magic {cell a} {
    set r [dict get [drc_arrays $cell] $a]
    set boxes 0
    foreach rb [dict get $r rules] { incr boxes [llength [lindex $rb 1]] }
    puts "  $cell magic drc(full) $a: [dict get $r count] errors ([llength [dict get $r placed]] instances) [join [zu::signoff_faults magic $r] {; }]"
    zu::signoff_drc_verdict "$cell $a" [expr {max([dict get $r count], $boxes)}]
}

proc drc_klayout_lone {cell} {
    set files [zu::signoff_files $cell]
    set full [zu::full_name $cell]
    set k [zu::klayout_drc [dict get $files gds] $full [file join [dict get $files out] $full.lyrdb]]
    puts "  $cell klayout lone: [dict get $k count] errors, [dict get $k categories] categories [join [zu::signoff_faults klayout $k] {; }]"
    zu::signoff_klayout_verdict "$cell lone" [dict get $k count] [dict get $k categories]
}

proc drc_klayout_array {cell a} {
    set r [dict get [drc_arrays $cell] $a]
    set k [zu::klayout_drc [dict get $r gds] [dict get $r top]]
    puts "  $cell klayout $a: [dict get $k count] errors, [dict get $k categories] categories [join [zu::signoff_faults klayout $k] {; }]"
    zu::signoff_klayout_verdict "$cell $a" [dict get $k count] [dict get $k categories]
}

# Every box lies within rectangle r grown by g (microns).
proc drc_boxes_within {boxes r g} {
    lassign $r x1 y1 x2 y2
    foreach b $boxes {
        lassign $b bx1 by1 bx2 by2
        if {$bx1 < $x1 - $g - 1e-6 || $by1 < $y1 - $g - 1e-6 || $bx2 > $x2 + $g + 1e-6 || $by2 > $y2 + $g + 1e-6} { return 0 }
    }
    return 1
}

# Does one edge of a KLayout edge-pair lie on rectangle r (both ends on it)?
proc drc_edge_on {value r} {
    set n [regexp -all -inline -- {-?[0-9]+(?:\.[0-9]+)?} $value]
    if {[llength $n] != 8} { return 0 }
    lassign $r x1 y1 x2 y2
    foreach {ax ay bx by} $n {
        set on 1
        foreach {x y} [list $ax $ay $bx $by] {
            if {$x < $x1 - 1e-4 || $x > $x2 + 1e-4 || $y < $y1 - 1e-4 || $y > $y2 + 1e-4} { set on 0 }
        }
        if {$on} { return 1 }
    }
    return 0
}

# The spacing damage: a copy with the two probes, checked by Magic between
# taps and by KLayout alone.  Returns what each checker said, for -result.
proc drc_damage_spacing {cell} {
    set files [zu::signoff_files $cell]
    set full [zu::full_name $cell]
    set src [expr {[file exists [dict get $files mag]] ? [dict get $files mag] : [dict get $files gds]}]
    set dir [zu::build_dir damage $cell spacing]
    set d [zu::signoff_damage $src $full spacing $dir]
    set bad [dict get $d under]; set ok [dict get $d at_rule]
    set space [dict get $zu::spec::signoff met1_space]
    # Magic, the damaged copy between taps: only met1.2, only at the bad probe.
    set r [dict get [zu::signoff_arrays [dict get $d gds] $full [file join $dir arrays] taps] taps]
    set x0 [lindex [lsearch -inline -index 1 [dict get $r placed] $full] 3]
    lassign $bad bx1 by1 bx2 by2
    set badarr [list [expr {$bx1 + $x0}] $by1 [expr {$bx2 + $x0}] $by2]
    set mrules [lsort -unique [lmap rb [dict get $r rules] {lindex $rb 0}]]
    set mboxes {}
    foreach rb [dict get $r rules] { lappend mboxes {*}[lindex $rb 1] }
    # KLayout, the damaged lone cell: only m1.2, on the bad probe's edge.
    set k [zu::klayout_drc [dict get $d gds] $full]
    set kcats [lsort -unique [lmap it [dict get $k items] {lindex $it 0}]]
    set kbad 0; set kok 0
    foreach it [dict get $k items] {
        if {[drc_edge_on [lindex $it 2] $bad]} { incr kbad }
        if {[drc_edge_on [lindex $it 2] $ok]} { incr kok }
    }
    puts "  $cell damage spacing: probe {$bad} ([format %.2f [expr {$space - [dict get $zu::spec::signoff space_under]}]] um from the rail), probe {$ok} ($space um): magic [dict get $r count] errors {$mrules} [join [zu::signoff_faults magic $r] {; }]; klayout [dict get $k count] items {$kcats}"
    list magic [catch {zu::signoff_drc_verdict magic [dict get $r count]}] $mrules \
        [drc_boxes_within $mboxes $badarr $space] \
        klayout [catch {zu::signoff_klayout_verdict klayout [dict get $k count] [dict get $k categories]}] $kcats \
        [expr {$kbad == [dict get $k count]}] $kok
}

# The deck with its switches left off checks no rule and reports clean.
proc drc_switches_off {cell} {
    set files [zu::signoff_files $cell]
    set full [zu::full_name $cell]
    set k [zu::klayout_drc [dict get $files gds] $full [file join [zu::build_dir damage $cell switches] $full.lyrdb] {}]
    puts "  $cell klayout, switches off: [dict get $k count] errors, [dict get $k categories] categories"
    list [dict get $k count] [catch {zu::signoff_klayout_verdict "$cell switches off" [dict get $k count] [dict get $k categories]} msg] $msg
}

proc drc_bad_input {} {
    set res {}
    foreach script {
        {zu::signoff_files nocell}
        {zu::signoff_arrays x.gds x [zu::build_dir signoff bad] nosuch}
        {zu::signoff_damage x.mag x nosuch [zu::build_dir damage bad]}
        {zu::signoff_damage [file join [zu::build_dir damage bad] none.mag] x none [zu::build_dir damage bad]}
        {zu::signoff_damage [zu::kit hdgds] x none /tmp/zuloom-not-build}
    } {
        catch $script msg
        lappend res [lindex [split $msg \n] 0]
    }
    return $res
}

# The cells come from env ZU_CELLS (else every cell); a name zuloom does not
# have fails here rather than silently leaving nothing checked.
set drc_cells {}
test drc-cells "the cells to check are cells zuloom has" -body {
    set drc_cells [zu::signoff_cells]
    expr {[llength $drc_cells] > 0}
} -result 1

foreach drc_cell $drc_cells {
    foreach drc_a [dict keys $zu::so_arrays] {
        test drc-magic-$drc_a-$drc_cell "$drc_cell: Magic drc(full), array $drc_a: no error" -body {
            drc_magic $drc_cell $drc_a
        } -match glob -result "* 0 DRC errors"
    }

    test drc-klayout-lone-$drc_cell "$drc_cell: KLayout sign-off deck on the lone cell: no error, over the minimum of rules" -body {
        drc_klayout_lone $drc_cell
    } -match glob -result "* 0 DRC errors, * categories checked"

    foreach drc_a [dict keys $zu::so_arrays] {
        test drc-klayout-$drc_a-$drc_cell "$drc_cell: KLayout sign-off deck on array $drc_a: no error" -body {
            drc_klayout_array $drc_cell $drc_a
        } -match glob -result "* 0 DRC errors, * categories checked"
    }

    test drc-damage-spacing-$drc_cell "$drc_cell: a met1 spacing 0.01 um under the rule is flagged by Magic and KLayout, one at the rule is not" -body {
        drc_damage_spacing $drc_cell
    } -result {magic 1 met1.2 1 klayout 1 m1.2 1 0}

    test drc-klayout-switches-$drc_cell "$drc_cell: the deck with its switches off checks too few rules and fails" -body {
        drc_switches_off $drc_cell
    } -match glob -result {0 1 {*must be over*}}
}

test drc-limit-count "DRC gate: one error fails, none passes" -body {
    list [catch {zu::signoff_drc_verdict x 1}] [catch {zu::signoff_drc_verdict x 0}]
} -result {1 0}

test drc-limit-categories "KLayout gate: drc_min_rules categories fail (the limit is over it), one more passes; an error fails at any count" -body {
    list [catch {zu::signoff_klayout_verdict x 0 [zu::so_limit drc_min_rules]}] \
        [catch {zu::signoff_klayout_verdict x 0 [expr {[zu::so_limit drc_min_rules] + 1}]}] \
        [catch {zu::signoff_klayout_verdict x 1 [expr {[zu::so_limit drc_min_rules] + 1}]}]
} -result {1 0 1}

test signoff-bad-input "sign-off names what is wrong: unknown cell, array, damage kind, missing layout, a scratch folder outside build/" -body {
    drc_bad_input
} -match glob -result {{unknown cell 'nocell'*} {signoff: no array 'nosuch'*} {signoff: no damage kind 'nosuch'*} {signoff: no layout *none.mag to damage} {signoff: scratch folder /tmp/zuloom-not-build is not under *}}

cleanupTests
