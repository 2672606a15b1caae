# zu/fabric/tilereport.tcl -- the tile's layout as a whole run and its short
# report: zu::tile_layout_build routes the tile on the kit's tracks (the
# set the tile uses: every gate) and once more on the 1:1 set (the
# track-ratio figure: its route and DRC), and writes the report
# (zu::tile_layout_report_text) into build/tiles/<name>/layout/report.txt;
# `zu::tile` (make tile) copies the spec tile's into reports/tile_<kind>.txt
# and draws its picture (zu::tile_picture).

namespace eval zu {
    # The track sets a tile is routed on: the one it uses (every gate runs
    # on it) and the one it is compared with (SPEC.md track-ratio).
    variable tile_track_use {uses kit compared 1to1}
}

# The whole layout run of a tile: both track sets, then the report.
# Returns dict report (its path), runs (set -> summary).
proc zu::tile_layout_build {t} {
    set runs [dict create]
    set use [dict get $zu::tile_track_use uses]
    set cmp [dict get $zu::tile_track_use compared]
    dict set runs $use [zu::tile_layout_run $t $use]
    dict set runs $cmp [zu::tile_layout_run $t $cmp [dict create pairs 0]]
    set p [zu::tile_place $t]
    set timing [zu::tile_layout_timing $t [zu::tile_layout_dir $t $use]]
    set text [zu::tile_layout_report_text $t $p $runs $timing]
    set out [file join [zu::build_dir tiles [dict get $t name] layout] report.txt]
    zu::so_spit $out $text
    return [dict create report $out runs $runs]
}

# `make test`'s build of the tiles the gates read: the spec tile (both
# sets, the report) and -lut 3 -tracks 2 (the set the tiles use).
proc zu::tile_layout_builds {} {
    set out {}
    foreach kind [zu::tile_kinds] {
        set t [zu::tile_build $kind]
        lappend out [dict get [zu::tile_layout_build $t] report]
        set lo [lindex [zu::tile_spec $kind lut] 0]; set to [lindex [zu::tile_spec $kind tracks] 0]
        set s [zu::tile_build $kind -lut $lo -tracks $to]
        zu::tile_layout_run $s [dict get $zu::tile_track_use uses]
        lappend out [dict get $s name]
    }
    return [join $out \n]
}

# The gates a layout build failed, on the track set the tile uses (the
# compared set's route is a figure: its DRC is reported, not gated):
# "<set> <what> <gate>: faults" each.
proc zu::tile_layout_failed {b} {
    set out {}
    set set [dict get $zu::tile_track_use uses]
    set sum [dict get $b runs $set]
    if {![dict get $sum placement pass]} { lappend out "$set placement: [join [dict get $sum placement faults] {, }]" }
    if {[dict get $sum route router_drc] != 0} { lappend out "$set route: [dict get $sum route router_drc] router violations" }
    foreach what {tile pair_h pair_v} {
        if {![dict exists $sum $what]} { lappend out "$set $what: not run"; continue }
        foreach g {drc_magic drc_klayout lvs} {
            if {![dict get $sum $what $g pass]} { lappend out "$set $what $g: [join [dict get $sum $what $g faults] {, }]" }
        }
    }
    return $out
}

# The longest track-to-track path through the LUT, by OpenSTA on the
# configured tile (the LUT configuration of zu::tile_sta_configs, ff0) with
# the wires OpenRCX extracts from the routed tile at each corner of
# tt and ss (the issue's two; zu/fabric/tilewires.tcl).  dir: the run
# folder of the track set the tile uses.  Returns corner -> the
# zu::tile_layout_sta dict.
proc zu::tile_layout_timing {t dir} {
    set cfg [dict get [zu::tile_sta_configs $t] ff0]
    set out [dict create]
    set odb [file join $dir route routed.odb]
    foreach c {tt ss} {
        set td [file join $dir report_timing $c]
        file delete -force $td
        file mkdir $td
        set sp [zu::tile_layout_spef $odb $c [file join $td [dict get $t name].$c.spef] $t]
        dict set out $c [zu::tile_layout_sta $t $cfg [dict get $sp spef] $c $td]
    }
    return $out
}

# Cells of a placement by master, our cells first: {master count ...}.
proc zu::tile_cell_count {p} {
    set n [dict create]
    foreach i [dict get $p insts] { dict incr n [lindex $i 1] }
    set ours [lsort [lmap k [dict keys $n] {expr {[string match zuloom__* $k] ? $k : [continue]}}]]
    set kit [lsort [lmap k [dict keys $n] {expr {[string match zuloom__* $k] ? [continue] : $k}}]]
    set out {}
    foreach k [concat $ours $kit] { lappend out $k [dict get $n $k] }
    return $out
}

# A gate's verdict as words: "0 (pass)" or "3 (FAIL: ...)".
proc zu::tile_verdict {g} {
    return [expr {[dict get $g pass] ? "pass" : "FAIL: [join [dict get $g faults] {; }]"}]
}

# The report.  runs: track set -> zu::tile_layout_run summary (the set the
# tile uses with its pairs); timing: zu::tile_layout_timing's.
proc zu::tile_layout_report_text {t p runs timing} {
    set use [dict get $zu::tile_track_use uses]
    set n [dict get $t name]
    set pr [dict get $t params]
    set W [dict get $p width]; set H [dict get $p height]
    set area [expr {$W * $H}]
    set bits [llength [dict get $t bits]]
    set lef [zu::lef_macros [dict get $p lef]]
    set cellarea 0.0
    foreach i [dict get $p insts] {
        if {[dict exists $lef [lindex $i 1]]} { set cellarea [expr {$cellarea + [::tcl::mathop::* {*}[dict get $lef [lindex $i 1] size]]}] }
    }
    set s "Tile $n ([dict get $t kind], -lut [dict get $pr lut] -tracks [dict get $pr tracks]): its layout.\n"
    append s "Written by zu::tile_layout_build (zu/fabric/tilereport.tcl), run by `make tile`; the runs are under build/tiles/$n/layout/.\n\n"
    append s [format "size %.3f x %.3f um (%d sites x %d rows of %s um), area %.2f um2\n" $W $H [dict get $p sites] [dict get $p rows] [dict get $p row_h] $area]
    append s [format "area per configuration bit %.2f um2 (%d bits)\n" [expr {$area / $bits}] $bits]
    append s [format "utilization %.1f %% (the tile's own cells, %.2f um2; taps and fills not counted)\n" [expr {100.0 * $cellarea / $area}] $cellarea]
    append s "cells:"
    foreach {m c} [zu::tile_cell_count $p] { append s " $c $m," }
    set s [string trimright $s ,]
    append s "\n\n"
    append s "track sets (met1:met2 track ratio against SPEC.md track-ratio's 4:3 = 1.333):\n"
    dict for {set sum} $runs {
        set r [dict get $sum route]
        set tr [zu::tile_tracks $set]
        set ratio [zu::tile_track_ratio $set]
        set rules [lsort -unique [concat [dict get $sum tile drc_magic rules] [dict get $sum tile drc_klayout rules]]]
        append s [format "  %-5s met1 %.2f, met2 %.2f um, ratio %.3f: wire %d um (met1 %d, met2 %d, met3 %d, met4 %d, met5 %d), %d vias, router DRC %d after %d iterations; magic drc(full) %d, klayout %d%s; detailed route %d s on %s cores (a measurement, not a gate)\n" \
            $set [lindex [dict get $tr met1] 3] [lindex [dict get $tr met2] 1] $ratio \
            [dict get $r wire] [dict get $r wire_met1] [dict get $r wire_met2] [dict get $r wire_met3] [dict get $r wire_met4] [dict get $r wire_met5] \
            [dict get $r vias] [dict get $r router_drc] [dict get $r iterations] \
            [dict get $sum tile drc_magic count] [dict get $sum tile drc_klayout count] \
            [expr {[llength $rules] ? " (rules [join $rules {, }])" : ""}] [dict get $r route_s] [zu::num_cores]]
    }
    append s "  the tile uses $use: [zu::tile_track_why $runs]\n\n"
    set u [dict get $runs $use]
    append s "gates on the $use route:\n"
    foreach {key what} {tile "the tile" pair_h "two tiles side by side" pair_v "two tiles stacked"} {
        if {![dict exists $u $key]} { append s "  $what: not run\n"; continue }
        set g [dict get $u $key]
        append s [format "  %-24s magic drc(full) %d errors (%s); klayout %d errors in %d categories (%s); LVS %s (%s)\n" \
            $what: [dict get $g drc_magic count] [zu::tile_verdict [dict get $g drc_magic]] \
            [dict get $g drc_klayout count] [dict get $g drc_klayout categories] [zu::tile_verdict [dict get $g drc_klayout]] \
            [dict get $g lvs result] [zu::tile_verdict [dict get $g lvs]]]
    }
    append s "  placement check (the routed DEF: rows, sites, overlaps, ports opposite their partners): [zu::tile_verdict [dict get $u placement]]\n\n"
    append s "timing: OpenSTA's longest track-to-track path through the LUT, the tile configured as a LUT (zu::tile_sta_configs ff0), with the wires OpenRCX extracted from the $use route (zu/fabric/tilewires.tcl), our Liberty and the kit's; delay from the input track to the output track, the late derate in it:\n"
    dict for {c st} $timing {
        append s "  [zu::tile_layout_sta_line $st]\n"
        if {[llength [dict get $st faults]]} { append s "    OpenSTA verdict: FAIL: [join [dict get $st faults] {; }]\n" }
    }
    return $s
}

# Why the tile uses its track set, with the two runs' figures.
proc zu::tile_track_why {runs} {
    set use [dict get $zu::tile_track_use uses]
    set cmp [dict get $zu::tile_track_use compared]
    set a [dict get $runs $use route]; set b [dict get $runs $cmp route]
    set cd [expr {[dict get $runs $cmp tile drc_magic count] + [dict get $runs $cmp tile drc_klayout count]}]
    return [format "against %s it routes with %+.1f %% wire and %+.1f %% vias, in %d s of detailed route against %d s, and %s; the kit's tracks are also the ones the block that places the tile routes on, so that the tile's pins and straps lie on the block's tracks" \
        $cmp [expr {100.0 * ([dict get $a wire] - [dict get $b wire]) / [dict get $b wire]}] \
        [expr {100.0 * ([dict get $a vias] - [dict get $b vias]) / [dict get $b vias]}] \
        [dict get $a route_s] [dict get $b route_s] \
        [expr {$cd ? "the $cmp route left sign-off DRC errors the router does not check" : "both come out clean in sign-off DRC"}]]
}

# A picture of a layout, readable at page width (KLayout, the kit's layer
# colours): zu/views/picture.py at width x height pixels.
proc zu::tile_picture {gds cell png {width 1000} {height 936}} {
    global env
    if {![info exists env(PYTHON_EXE)]} { error "PYTHON_EXE is not set (the Python with the klayout module)" }
    exec $env(PYTHON_EXE) [file join $zu::root zu views picture.py] $gds $cell $png $width $height
    return $png
}
