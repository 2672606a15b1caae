# zu/signoff/gates.tcl -- per-cell sign-off, each gate printing its figure:
#   Magic DRC (drc(full)) on abutment arrays built with kit cells read from the
#   kit GDS at run time; the kit's KLayout sign-off deck on the lone cell and
#   every array; LVS (Magic extraction against the reference schematic,
#   netgen); a LEF check (every pin rectangle on layout paint of its own net
#   and layer, SIZE = cell box, SITE, whole sites); router pin access (every
#   signal pin has an on-track li1->met1 via spot clear of the cell's met1,
#   from the LEF); and the damaged copies that show each gate catches what it
#   guards.
# This file holds the whole run of one cell (zu::signoff), the cells the
# gates run on and the files they read.  The gates are in arrays.tcl (DRC),
# lvs.tcl, lef.tcl and pinaccess.tcl, the damaged copies in damage.tcl, what
# they share in shared.tcl.
# The gates run from tclsh and drive Magic (zu::run_magic), klayout and netgen
# by exec.  Every file of zu/signoff is sourced inside Magic as well: the
# procs under "Magic side" (arrays.tcl) and the Magic-side procs of lef.tcl
# and damage.tcl call Magic's commands (as magic::<cmd>; Magic does not know
# its commands by a ::<cmd> name) and run only there; zu::mag_*, zu::geo_*
# and the other zu::so_* helpers (shared.tcl) are plain Tcl used on both
# sides.

# ---------------------------------------------------------------- files

# The cells the cell gates run on: env ZU_CELLS, else every cell.
proc zu::signoff_cells {} {
    global env
    if {[info exists env(ZU_CELLS)] && [string trim $env(ZU_CELLS)] ne ""} {
        foreach c $env(ZU_CELLS) { zu::cell_dir $c }
        return $env(ZU_CELLS)
    }
    return [zu::cells]
}

# The files sign-off reads for one of our cells.  The build products come from
# `make leaf`; when the GDS is missing the leaf is built here.
proc zu::signoff_files {cell} {
    set cdir [zu::cell_dir $cell]
    set full [zu::full_name $cell]
    set b [file join $zu::root build cells $cell]
    set gds [file join $b $full.gds]
    if {![file exists $gds]} {
        zu::run_magic [zu::build_dir cells $cell] [list zu::leaf $cell]
        if {![file exists $gds]} { error "signoff: zu::leaf $cell wrote no $gds" }
    }
    return [dict create cell $cell full $full gds $gds \
        lef [file join $b $full.lef] mag [file join $b $full.mag] cdl [file join $b $full.cdl] \
        schematic [file join $cdir $full.spice] \
        viewslef [file join $zu::root views zuloom.lef] \
        out [zu::build_dir signoff $cell]]
}

# Every sign-off gate for one cell, from tclsh (`tclsh zu/cli.tcl signoff
# cfglat_1`): one line a gate with its figure; an error naming the gates that
# failed when any did.  The tests (tests/cell_{drc,lvs,lef,pinaccess}.test) run the
# same gates one by one, with their damage cases.
proc zu::signoff {cell} {
    set f [zu::signoff_files $cell]
    set full [dict get $f full]
    set lines {}; set failed {}
    set arr [zu::signoff_arrays [dict get $f gds] $full [file join [dict get $f out] arrays]]
    dict for {a r} $arr {
        lappend lines "magic drc(full) $a: [dict get $r count] errors [join [zu::signoff_faults magic $r] {; }]"
        if {[catch {zu::signoff_drc_verdict $a [expr {max([dict get $r count], [llength [dict get $r rules]])}]}]} { lappend failed "magic $a" }
    }
    set runs [list lone [list [dict get $f gds] $full [file join [dict get $f out] $full.lyrdb]]]
    dict for {a r} $arr { lappend runs $a [list [dict get $r gds] [dict get $r top]] }
    foreach {a run} $runs {
        set k [zu::klayout_drc {*}$run]
        lappend lines "klayout $a: [dict get $k count] errors, [dict get $k categories] categories [join [zu::signoff_faults klayout $k] {; }]"
        if {[catch {zu::signoff_klayout_verdict $a [dict get $k count] [dict get $k categories]}]} { lappend failed "klayout $a" }
    }
    set l [zu::signoff_lvs [dict get $f gds] $full [dict get $f schematic] [file join [dict get $f out] lvs]]
    lappend lines "lvs: [dict get $l result]"
    if {![dict get $l pass]} { lappend failed lvs }
    foreach lef [list [dict get $f lef] [dict get $f viewslef]] tag {build views} {
        if {![file exists $lef]} { lappend lines "lef $tag: missing $lef"; lappend failed "lef $tag"; continue }
        # a LEF without the cell (views/ before `make views`) is a fault of
        # that line, and the other gates still report
        if {![dict exists [zu::lef_macros $lef] $full]} { lappend lines "lef $tag: no MACRO $full in $lef"; lappend failed "lef $tag"; continue }
        set c [zu::lef_check $lef $full [dict get $f gds] [file join [dict get $f out] lef-$tag] [dict get $f schematic]]
        lappend lines "lef $tag: [llength [dict get $c faults]] faults, [dict get $c rects] pin rects, [dict get $c sites] sites [join [dict get $c faults] {; }]"
        if {![dict get $c pass]} { lappend failed "lef $tag" }
        set pa [zu::pin_access $lef $full]
        lappend lines "pin access $tag: [zu::pin_access_text $pa] [join [dict get $pa faults] {; }]"
        if {![dict get $pa pass]} { lappend failed "pin access $tag" }
    }
    set text [join $lines \n]
    if {[llength $failed]} { error "$text\nfailed: [join $failed {, }]" }
    return $text
}
