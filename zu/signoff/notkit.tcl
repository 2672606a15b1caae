# zu/signoff/notkit.tcl -- a cell of ours must not be a kit cell under another name.
# The XOR itself is KLayout's (zu/signoff/notkit_xor.py, klayout.db); this file runs
# it, reads its answer and judges it.  The kit GDS is read where it lies.

namespace eval zu::notkit {
    variable script [file join [file dirname [file normalize [info script]]] notkit_xor.py]
    variable prefix sky130_fd_sc_hd__
}

# The Python that has the klayout module: $PYTHON_EXE, else python3 if it
# imports klayout.db; otherwise a missing-tool error.
proc zu::notkit::python {} {
    global env
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        if {[auto_execok $env(PYTHON_EXE)] eq ""} { error "missing tool: PYTHON_EXE '$env(PYTHON_EXE)' is not a program" }
        return $env(PYTHON_EXE)
    }
    if {[auto_execok python3] ne "" && ![catch {exec python3 -c "import klayout.db" 2>@1}]} { return python3 }
    error "missing tool: no Python with the klayout module (set PYTHON_EXE)"
}

proc zu::notkit::run_script {args} {
    variable script
    set rc [catch {exec [zu::notkit::python] $script {*}$args 2>@1} out]
    if {[regexp -line {^error (.*)$} $out -> msg]} { error "notkit: $msg" }
    if {$rc} { error "notkit: $script failed:\n$out" }
    return $out
}

# XOR one cell of a GDS against every kit cell.  Returns a dict:
#   kitcells samesize samesize_samearea exact : counts
#   nearest {cell orient area_um2}   equal {{cell orient} ...}   ours_area_um2
proc zu::notkit::xor {gds cell} {
    variable prefix
    if {![file exists $gds]} { error "notkit: no GDS $gds" }
    set out [zu::notkit::run_script compare [file normalize $gds] $cell [zu::kit hdgds] $prefix]
    set res [dict create equal {}]
    foreach line [split $out \n] {
        set w [split [string trim $line]]
        switch -- [lindex $w 0] {
            kitcells - samesize - samesize_samearea - exact - ours_area_um2 { dict set res [lindex $w 0] [lindex $w 1] }
            nearest { dict set res nearest [lrange $w 1 3] }
            equal   { dict lappend res equal [lrange $w 1 2] }
        }
    }
    foreach k {kitcells exact nearest} {
        if {![dict exists $res $k]} { error "notkit: no '$k' in the XOR's answer:\n$out" }
    }
    if {[dict get $res kitcells] < 1} { error "notkit: the kit GDS gave no $prefix cells" }
    return $res
}

# The gate: pass (returning a report line) when no kit cell is equal on the
# compared layers in any orientation; error naming every equal one.
proc zu::notkit::judge {cell res} {
    lassign [dict get $res nearest] ncell norient narea
    set text [format "%s: nearest kit cell %s (%s), XOR area %.3f um2 of %.3f um2 ours; %d kit cells, %d of the same size, %d exact XORs" \
        $cell $ncell $norient $narea [dict get $res ours_area_um2] [dict get $res kitcells] \
        [dict get $res samesize] [dict get $res exact]]
    if {[llength [dict get $res equal]]} {
        error "$cell is a kit cell: equal to [join [lmap e [dict get $res equal] {join $e { in }}] {, }] -- $text"
    }
    return $text
}

# A disguised copy, for the tests: a kit cell flattened, in orientation
# orient, moved by dx dy (um), renamed, optionally without one layer
# ("n/d"), as its own GDS, for the not-a-kit-cell check to judge.
proc zu::notkit::copy_kit_cell {kitcell outgds newname orient dx dy {drop {}}} {
    file mkdir [file dirname $outgds]
    set a [list copy [zu::kit hdgds] $kitcell [file normalize $outgds] $newname $orient $dx $dy]
    if {$drop ne ""} { lappend a $drop }
    zu::notkit::run_script {*}$a
    return $outgds
}
