# Per-cell LEF gate (zu/signoff/lef.tcl): in the cell's LEF (build/) and in the
# library's views/zuloom.lef, every PIN RECT lies on layout paint of its own
# net and layer (li1 pins on the li1 carrying the pin's label, rails on met1
# across the cell, pwell ports off nwell), SIZE equals the cell boundary,
# SITE is the row's, the width is whole sites and the pins are the reference
# schematic's.  Damaged LEF copies must fail: a pin rectangle moved by one li1
# track, SIZE one site wider, half a site wider, another SITE.
# Test bodies call procs (lef_*): tests run in the global scope that
# tests/all.tcl shares, and must not touch its variables.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

# The LEF check of one LEF file against the cell's GDS.
proc lef_run {cell lef tag} {
    set files [zu::signoff_files $cell]
    zu::lef_check $lef [zu::full_name $cell] [dict get $files gds] \
        [file join [dict get $files out] lef-$tag] [dict get $files schematic]
}

# A copy of the cell's LEF with one regsub applied.
proc lef_edited {cell tag pattern replacement} {
    set files [zu::signoff_files $cell]
    set text [zu::so_slurp [dict get $files lef]]
    set n [regsub -line $pattern $text $replacement text]
    if {$n != 1} { error "lef_edited: '$pattern' matched $n times" }
    zu::so_spit [file join [zu::build_dir damage $cell lef-$tag] [zu::full_name $cell].lef] $text
}

proc lef_clean {cell tag what} {
    set files [zu::signoff_files $cell]
    set c [lef_run $cell [dict get $files [expr {$tag eq "build" ? "lef" : "viewslef"}]] $tag]
    puts "  $cell lef ($what): [llength [dict get $c faults]] faults, [dict get $c rects] pin rectangles on their nets, SIZE [join [dict get $c size] { BY }] = [dict get $c sites] sites [join [dict get $c faults] {; }]"
    dict get $c faults
}

proc lef_moved {cell} {
    set files [zu::signoff_files $cell]
    set full [zu::full_name $cell]
    set pins [dict keys [dict get [zu::lef_macros [dict get $files lef]] $full pins]]
    set pin [expr {"D" in $pins ? "D" : [lindex $pins 0]}]
    set dx [dict get $zu::spec::signoff lef_shift]
    set copy [zu::signoff_damage_lef [dict get $files lef] $full $pin $dx \
        [file join [zu::build_dir damage $cell lef-moved] $full.lef]]
    set c [lef_run $cell $copy moved]
    puts "  $cell lef, first rectangle of pin $pin moved by $dx um: [join [dict get $c faults] {; }]"
    list [dict get $c pass] [llength [lsearch -all -glob [dict get $c faults] "PIN $pin RECT *not on*"]]
}

# SIZE made wider by dw microns than the cell boundary in the GDS.
proc lef_wider {cell tag dw glob} {
    set files [zu::signoff_files $cell]
    set w [lindex [zu::signoff_cell_box [dict get $files gds] [zu::full_name $cell]] 2]
    set c [lef_run $cell [lef_edited $cell $tag {^(\s*SIZE\s+)([0-9.]+)} "\\1[format %.3f [expr {$w + $dw}]]"] $tag]
    puts "  $cell lef, SIZE $dw um wider: [join [dict get $c faults] {; }]"
    list [dict get $c pass] [llength [lsearch -all -glob [dict get $c faults] $glob]]
}

proc lef_site {cell} {
    set c [lef_run $cell [lef_edited $cell site {^(\s*SITE\s+)(\S+)} {\1unithddbl}] site]
    puts "  $cell lef, SITE unithddbl: [join [dict get $c faults] {; }]"
    list [dict get $c pass] [llength [lsearch -all -glob [dict get $c faults] "SITE *"]]
}

# USE and DIRECTION of every signal pin against the cell's definition (a
# clock input, such as a flip-flop's or a clock gate's CLK, is USE CLOCK as
# in the kit's LEF): the faults, empty when every pin agrees.
proc lef_uses {cell lef} {
    set full [zu::full_name $cell]
    set m [zu::lef_macros $lef]
    if {![dict exists $m $full]} { return [list "$lef has no MACRO $full"] }
    set faults {}
    foreach pin [zu::cell::pins $cell] {
        if {![dict exists $m $full pins $pin]} { lappend faults "no PIN $pin"; continue }
        set want_use [string toupper [zu::cell::pin $cell $pin use]]
        set want_dir [string toupper [zu::cell::pin $cell $pin direction]]
        set use [dict get $m $full pins $pin use]; set dir [dict get $m $full pins $pin direction]
        if {$use ne $want_use} { lappend faults "PIN $pin USE '$use', the definition's $want_use" }
        if {$dir ne $want_dir} { lappend faults "PIN $pin DIRECTION '$dir', the definition's $want_dir" }
    }
    return $faults
}

# The coverage the pin check rests on (internal units): a rectangle on two
# abutting shapes is covered; a one-unit gap between them, or one unit of
# overhang, is found.
test lef-cover "pin coverage: abutting shapes cover, a one-unit gap or overhang does not" -body {
    list [zu::geo_uncovered {2 2 18 8} {{0 0 10 10} {10 0 20 10}}] \
        [zu::geo_uncovered {2 2 18 8} {{0 0 10 10} {11 0 20 10}}] \
        [zu::geo_uncovered {2 2 18 11} {{0 0 10 10} {10 0 20 10}}]
} -result {{} {{10 2 11 8}} {{2 10 18 11}}}

# The cells come from env ZU_CELLS (else every cell); a name zuloom does not
# have fails here rather than silently leaving nothing checked.
set lef_cells {}
test lef-cells "the cells to check are cells zuloom has" -body {
    set lef_cells [zu::signoff_cells]
    expr {[llength $lef_cells] > 0}
} -result 1

foreach lef_cell $lef_cells {
    foreach {lef_tag lef_what} {build {build/cells LEF} views {views/zuloom.lef}} {
        test lef-$lef_tag-$lef_cell "$lef_cell: $lef_what: every pin rectangle on its net's layout, SIZE, SITE, sites" -body {
            lef_clean $lef_cell $lef_tag $lef_what
        } -result {}
    }

    test lef-use-$lef_cell "$lef_cell: USE and DIRECTION of every signal pin are the definition's, in the cell's LEF and in views/zuloom.lef" -body {
        set files [zu::signoff_files $lef_cell]
        set out {}
        foreach k {lef viewslef} {
            set f [lef_uses $lef_cell [dict get $files $k]]
            puts "  $lef_cell lef USE/DIRECTION ([file tail [dict get $files $k]]): [expr {[llength $f] ? [join $f {; }] : {as defined}}]"
            lappend out $f
        }
        set out
    } -result {{} {}}

    # a copy whose first input pin has the other USE (CLOCK for SIGNAL or
    # SIGNAL for CLOCK) fails by that pin's name
    test lef-damage-use-$lef_cell "$lef_cell: a copy with one input's USE swapped (CLOCK and SIGNAL) fails" -body {
        set pin [lindex [zu::cell::inputs $lef_cell] 0]
        set use [string toupper [zu::cell::pin $lef_cell $pin use]]
        set other [expr {$use eq "CLOCK" ? "SIGNAL" : "CLOCK"}]
        set files [zu::signoff_files $lef_cell]
        set text [zu::so_slurp [dict get $files lef]]
        set n [regsub "(PIN $pin\\s+(?:\[^E\]|E(?!ND $pin))*?USE\\s+)$use" $text "\\1$other" text]
        if {$n != 1} { error "no USE $use under PIN $pin" }
        set copy [zu::so_spit [file join [zu::build_dir damage $lef_cell lef-use] [zu::full_name $lef_cell].lef] $text]
        lef_uses $lef_cell $copy
    } -result [list "PIN [lindex [zu::cell::inputs $lef_cell] 0] USE '[expr {[zu::cell::pin $lef_cell [lindex [zu::cell::inputs $lef_cell] 0] use] eq "clock" ? "SIGNAL" : "CLOCK"}]', the definition's [string toupper [zu::cell::pin $lef_cell [lindex [zu::cell::inputs $lef_cell] 0] use]]"]

    # a copy whose first input pin has lost its USE line, and a LEF
    # without the cell, each fail by name
    test lef-damage-use-garbled-$lef_cell "$lef_cell: a copy without one input's USE line, and a LEF without the cell, fail" -body {
        set pin [lindex [zu::cell::inputs $lef_cell] 0]
        set files [zu::signoff_files $lef_cell]
        set text [zu::so_slurp [dict get $files lef]]
        set n [regsub "(PIN $pin\\s+(?:\[^E\]|E(?!ND $pin))*?)USE\\s+\\S+\\s*;" $text {\1} text]
        if {$n != 1} { error "no USE under PIN $pin" }
        set dir [zu::build_dir damage $lef_cell lef-use-garbled]
        set copy [zu::so_spit [file join $dir [zu::full_name $lef_cell].lef] $text]
        set other [zu::so_spit [file join $dir other.lef] "VERSION 5.7 ;\nEND LIBRARY\n"]
        list [lef_uses $lef_cell $copy] [lef_uses $lef_cell $other]
    } -result [list [list "PIN [lindex [zu::cell::inputs $lef_cell] 0] USE '', the definition's [string toupper [zu::cell::pin $lef_cell [lindex [zu::cell::inputs $lef_cell] 0] use]]"] \
        [list "[file join [zu::build_dir damage $lef_cell lef-use-garbled] other.lef] has no MACRO [zu::full_name $lef_cell]"]]

    test lef-damage-moved-$lef_cell "$lef_cell: a pin rectangle moved one li1 track off its shape fails" -body {
        lef_moved $lef_cell
    } -result {0 1}

    test lef-damage-size-$lef_cell "$lef_cell: SIZE one site wider than the cell fails" -body {
        lef_wider $lef_cell size $zu::tpl::site "SIZE *"
    } -result {0 1}

    test lef-damage-halfsite-$lef_cell "$lef_cell: a width of half a site more is not whole sites and fails" -body {
        lef_wider $lef_cell halfsite [expr {$zu::tpl::site / 2.0}] "*not a whole number"
    } -result {0 1}

    test lef-damage-site-$lef_cell "$lef_cell: another SITE fails" -body {
        lef_site $lef_cell
    } -result {0 1}
}
cleanupTests
