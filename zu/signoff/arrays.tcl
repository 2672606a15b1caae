# zu/signoff/arrays.tcl -- the DRC gates of one cell: Magic drc(full) on
# abutment arrays built with kit cells read from the kit GDS at run time
# (the cell between taps, beside itself, mirrored, in flipped rows sharing
# a rail, between kit cells), the kit's KLayout sign-off deck on the lone
# cell and every array, and the verdicts that hold their limits.
# zu::signoff_arrays runs from tclsh and drives Magic (zu::run_magic);
# klayout runs by exec.  The procs under "Magic side" call Magic's commands
# (as magic::<cmd>; Magic does not know its commands by a ::<cmd> name) and
# run only there; their GDS helpers (so_read_gds, so_need_cell, so_cell_box,
# so_drc_here) serve the LEF check, the damage copies and the block too.

namespace eval zu {
    # Kit cells the arrays use, read from the kit GDS at run time; the
    # neighbour on the right (RIGHT) is the cell's own kit peer (its
    # definition), added by zu::so_run_arrays.
    variable so_kit {
        TAP   sky130_fd_sc_hd__tapvpwrvgnd_1
        LEFT  sky130_fd_sc_hd__inv_1
    }
    # The abutment arrays.  A row is {orient ybase cells}: orient N, or FS
    # (flipped about x: rails swapped, as a placer flips every other row);
    # ybase is the row's bottom in row heights.  CELL is ours, CELL:FN ours
    # mirrored in x (DEF orientation names); in an FS row it becomes S.
    # Every row ends in taps so that the tap rules (nwell.4, LU.2, LU.3) are
    # met and only what abutment itself breaks is left to find.
    variable so_arrays {
        taps   {{N 0 {TAP CELL TAP}}}
        abut   {{N 0 {TAP CELL CELL TAP}}}
        mirror {{N 0 {TAP CELL CELL:FN TAP}}}
        vgnd   {{N 0 {TAP CELL CELL:FN TAP}} {FS -1 {TAP CELL CELL:FN TAP}}}
        vpwr   {{N 0 {TAP CELL CELL:FN TAP}} {FS 1 {TAP CELL CELL:FN TAP}}}
        kit    {{N 0 {TAP LEFT CELL RIGHT TAP}}}
    }
}

# ---------------------------------------------------------------- Magic side

proc zu::so_units {} { magic::units microns; magic::snap internal }

# Read a GDS.  Read-only keeps each cell's original bytes for `gds write`, so
# an array's GDS holds our cell and the kit's exactly as their own files do.
proc zu::so_read_gds {gds {readonly true}} {
    magic::gds readonly $readonly
    magic::gds rescale false
    magic::gds read $gds
}

proc zu::so_need_cell {cell} {
    if {$cell ni [magic::cellname list allcells]} { error "signoff: no cell $cell in the GDS read" }
}

# The cell's boundary in microns (FIXED_BBOX, from the GDS boundary layer).
proc zu::so_cell_box {cell} {
    zu::so_need_cell $cell
    magic::load $cell
    zu::so_units
    set fb [magic::property FIXED_BBOX]
    if {[llength $fb] != 4} { error "signoff: $cell has no cell boundary (FIXED_BBOX) in its GDS" }
    return $fb
}

# Place an instance with its boundary at x..x+w, y..y+h in orientation o.
proc zu::so_place {cell o x y w h} {
    switch -- $o {
        N  { set i [magic::getcell $cell child 0 0 parent $x $y] }
        FN { set i [magic::getcell $cell h child 0 0 parent [expr {$x + $w}] $y] }
        FS { set i [magic::getcell $cell v child 0 0 parent $x [expr {$y + $h}]] }
        S  { set i [magic::getcell $cell 180 child 0 0 parent [expr {$x + $w}] [expr {$y + $h}]] }
        default { error "signoff: orientation '$o' is not N FN FS S" }
    }
    return $i
}

# Build one array cell from rows (see zu::so_arrays), names mapping TAP LEFT
# RIGHT CELL to cell names, boxes mapping cell names to FIXED_BBOX.  Returns
# the instances as {name cell orient x1 y1 x2 y2}, each checked against the
# abutment box Magic reports.
proc zu::so_build_array {top rows names boxes} {
    magic::load $top -silent
    zu::so_units
    set h $zu::tpl::height
    set placed {}
    foreach row $rows {
        lassign $row ro yb cells
        set x 0.0
        set y [expr {$yb * $h}]
        foreach c $cells {
            lassign [split $c :] key co
            if {$co eq ""} { set co N }
            set name [dict get $names $key]
            lassign [dict get $boxes $name] bx1 by1 bx2 by2
            set w [expr {$bx2 - $bx1}]
            if {abs(($by2 - $by1) - $h) > 1e-6} { error "signoff: $name is [expr {$by2-$by1}] um high, not $h" }
            set o [zu::so_orient $ro $co]
            zu::so_place $name $o $x $y $w $h
            # Magic finds an instance by its id across every cell, and each
            # array's ids would restart at <cell>_0: name them per array.
            set inst ${top}_i[llength $placed]
            magic::identify $inst
            set ab [magic::instance list abutment $inst]
            set want [list $x $y [expr {$x + $w}] [expr {$y + $h}]]
            foreach a $ab b $want {
                if {abs($a - $b) > 1e-6} { error "signoff: $inst placed at {$ab}, wanted {$want}" }
            }
            lappend placed [list $inst $name $o {*}$want]
            # On the nanometre grid, so that sums of widths stay exact.
            set x [expr {round(($x + $w) * 1000) / 1000.0}]
        }
    }
    return $placed
}

# A row orientation composed with a cell's own.
proc zu::so_orient {row cell} {
    set t {N,N N N,FN FN FS,N FS FS,FN S}
    set k $row,$cell
    if {![dict exists $t $k]} { error "signoff: row $row with cell $cell is not an orientation" }
    return [dict get $t $k]
}

# drc(full) over the loaded cell and everything under it: the count Magic
# gives and each rule with its error boxes (microns, top cell frame).
proc zu::so_drc_here {} {
    magic::select top cell
    magic::drc check
    magic::drc catchup
    set n [magic::drc list count total]
    if {$n eq ""} { set n 0 }
    set rules {}
    foreach {why boxes} [magic::drc listall why] {
        lappend rules [list [zu::so_rule_name $why] $boxes]
    }
    return [dict create count $n rules $rules]
}

proc zu::so_rule_name {why} {
    if {[regexp {\(([^()]+)\)\s*$} $why -> r]} { return $r }
    return $why
}

# Build and check the arrays named in which for cell (read from gds), write
# each as GDS into outdir.  Prints ZU-R <array> {dict}.
proc zu::so_run_arrays {gds cell outdir which} {
    zu::so_read_gds [zu::kit hdgds] true
    if {[file normalize $gds] ne [file normalize [zu::kit hdgds]]} { zu::so_read_gds $gds true }
    zu::so_units
    magic::drc style drc(full)
    set names [dict merge $zu::so_kit [dict create CELL $cell RIGHT [zu::cell::peer [zu::short_name $cell]]]]
    set boxes [dict create]
    dict for {k n} $names { dict set boxes $n [zu::so_cell_box $n] }
    foreach a $which {
        set top ${cell}__so_$a
        set placed [zu::so_build_array $top [dict get $zu::so_arrays $a] $names $boxes]
        set d [zu::so_drc_here]
        set out [file join $outdir $top.gds]
        magic::gds write $out
        dict set d gds $out
        dict set d top $top
        dict set d placed $placed
        puts "ZU-R $a [list $d]"
    }
}

# ---------------------------------------------------------------- tclsh gates

# Build every array (or those in which) for one layout and count Magic
# drc(full) errors on each.  Returns array -> {count rules gds top placed}.
proc zu::signoff_arrays {gds cell outdir {which {}}} {
    if {$which eq ""} { set which [dict keys $zu::so_arrays] }
    foreach a $which {
        if {![dict exists $zu::so_arrays $a]} { error "signoff: no array '$a' (have [dict keys $zu::so_arrays])" }
    }
    set gds [file normalize $gds]
    file mkdir $outdir
    set out [zu::run_magic $outdir [list zu::so_run_arrays $gds $cell [file normalize $outdir] $which]]
    set r [zu::so_results $out]
    foreach a $which {
        if {![dict exists $r $a]} { error "signoff: Magic gave no result for array $a\n[zu::tail $out 20]" }
    }
    return $r
}

# The kit's KLayout sign-off deck on one layout.  Exit code 0 does not mean
# clean: the items in the report are counted, and the categories it checked.
# Every switch of the deck defaults to off; switches (the full set unless a
# test asks otherwise) turns them on.
proc zu::klayout_drc {gds top {report {}} {switches {feol 1 beol 1 offgrid 1}}} {
    zu::need_tool klayout
    set gds [file normalize $gds]
    if {![file exists $gds]} { error "signoff: no GDS $gds" }
    if {$report eq ""} { set report [file rootname $gds].lyrdb }
    set report [file normalize $report]
    set log [file rootname $report].klayout.log
    file delete -force $report
    set rd {}
    dict for {k v} $switches { lappend rd -rd $k=$v }
    set rc [catch {exec klayout -b -r [zu::kit drcdeck] -rd input=$gds -rd report=$report \
        {*}$rd -rd thr=2 -rd top_cell=$top >$log 2>@1} err]
    if {![file exists $report]} {
        error "signoff: klayout wrote no report for $top ([string trim $err]); see $log"
    }
    set r [zu::lyrdb_read $report]
    dict set r report $report
    dict set r exit $rc
    return $r
}

# A KLayout report: categories checked, and the items as {category cell
# value} (the value in the coordinates of that cell).
proc zu::lyrdb_read {path} {
    set text [zu::so_slurp $path]
    set head $text
    set i [string first <items> $text]
    if {$i >= 0} { set head [string range $text 0 $i] }
    set cats [regexp -all {<category>\s*<name>} $head]
    set items {}
    foreach it [regexp -all -inline {<item>.*?</item>} $text] {
        regexp {<category>'?([^<']*)'?</category>} $it -> c
        set cell ""; set v ""
        regexp {<cell>([^<]*)</cell>} $it -> cell
        regexp {<value>([^<]*)</value>} $it -> v
        lappend items [list $c $cell $v]
    }
    return [dict create categories $cats count [llength $items] items $items]
}

# ---- verdicts: the limits the gates hold, as procs the tests call on the
# real numbers and on numbers just past each limit.

proc zu::signoff_drc_verdict {what errors} {
    set max [zu::so_limit drc_max_errors]
    if {$errors > $max} { error "$what: $errors DRC errors, at most $max allowed" }
    return "$what: $errors DRC errors"
}

proc zu::signoff_klayout_verdict {what errors categories} {
    set min [zu::so_limit drc_min_rules]
    if {!($categories > $min)} { error "$what: KLayout checked $categories rule categories, must be over $min" }
    return "[zu::signoff_drc_verdict $what $errors], $categories categories checked"
}

# One line per rule of a Magic or KLayout result, for the report.
# The two DRC gates of a laid-out block or tile: Magic drc(full) on the
# flattened top cell (zu::block_drc_magic) and the kit's KLayout deck,
# each as {count rules ... faults pass} under drc_magic and drc_klayout.
proc zu::signoff_drc_gates {gds top dir} {
    set m [zu::block_drc_magic $gds $top $dir]
    set bad {}
    if {[catch {zu::signoff_drc_verdict "magic drc(full)" [dict get $m count]} e]} { lappend bad $e }
    set r [dict create drc_magic [dict create count [dict get $m count] \
        rules [lsort -unique [lmap rb [dict get $m rules] {lindex $rb 0}]] faults $bad pass [expr {![llength $bad]}]]]
    set k [zu::klayout_drc $gds $top [file join $dir $top.lyrdb]]
    set bad {}
    if {[catch {zu::signoff_klayout_verdict "klayout sky130A_mr.drc" [dict get $k count] [dict get $k categories]} e]} { lappend bad $e }
    dict set r drc_klayout [dict create count [dict get $k count] categories [dict get $k categories] \
        rules [lsort -unique [lmap it [dict get $k items] {lindex $it 0}]] faults $bad pass [expr {![llength $bad]}]]
    return $r
}

proc zu::signoff_faults {kind r} {
    set out {}
    if {$kind eq "magic"} {
        foreach rb [dict get $r rules] {
            lassign $rb rule boxes
            lappend out "$rule: [llength $boxes] box(es), first at {[lindex $boxes 0]}"
        }
    } else {
        foreach it [dict get $r items] { lappend out "[lindex $it 0] in [lindex $it 1] at [lindex $it 2]" }
    }
    return $out
}
