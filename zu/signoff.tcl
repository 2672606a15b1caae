# zu/signoff.tcl -- per-cell sign-off, each gate printing its figure:
#   Magic DRC (drc(full)) on abutment arrays built with kit cells read from the
#   kit GDS at run time; the kit's KLayout sign-off deck on the lone cell and
#   every array; LVS (Magic extraction against the hand schematic, netgen);
#   a LEF check (every pin rectangle on layout paint of its own net and layer,
#   SIZE = cell box, SITE, whole sites); router pin access (every signal pin
#   has an on-track li1->met1 via spot clear of the cell's met1, from the
#   LEF); and the damaged copies that show each gate catches what it guards.
# The gates run from tclsh and drive Magic (zu::run_magic), klayout and netgen
# by exec.  This file is sourced inside Magic as well: the procs under
# "Magic side" call Magic's commands (as magic::<cmd>; Magic does not know
# its commands by a ::<cmd> name) and run only there; zu::mag_*, zu::geo_* and
# the other zu::so_* helpers are plain Tcl used on both sides.
# Lengths: microns at the interfaces; internal units (the .mag grid) inside
# geometry, so that comparisons are exact integers.

namespace eval zu {
    # Kit cells the arrays use, read from the kit GDS at run time.
    variable so_kit {
        TAP   sky130_fd_sc_hd__tapvpwrvgnd_1
        LEFT  sky130_fd_sc_hd__inv_1
        RIGHT sky130_fd_sc_hd__dlrtp_1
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
    variable so_tech {}
}

# ---------------------------------------------------------------- numbers

proc zu::so_limit {key} {
    if {![dict exists $zu::spec::limits $key]} { error "spec.tcl: no limit '$key'" }
    return [dict get $zu::spec::limits $key]
}
proc zu::so_param {key} {
    if {![dict exists $zu::spec::signoff $key]} { error "spec.tcl: no signoff parameter '$key'" }
    return [dict get $zu::spec::signoff $key]
}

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
        lef [file join $b $full.lef] mag [file join $b $full.mag] \
        schematic [file join $cdir $full.spice] \
        viewslef [file join $zu::root views zuloom.lef] \
        out [zu::build_dir signoff $cell]]
}

# A fresh scratch folder for one gate or damage run; only folders under
# build/ are ever emptied.
proc zu::so_scratch {dir} {
    set dir [file normalize $dir]
    set build [file normalize [file join $zu::root build]]
    if {[string first $build/ $dir] != 0} { error "signoff: scratch folder $dir is not under $build" }
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc zu::so_slurp {path} {
    if {![file exists $path]} { error "signoff: no file $path" }
    set f [open $path]; set t [read $f]; close $f; return $t
}
proc zu::so_spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

# Lines "ZU-R key value" that the Magic side printed, as a dict.
proc zu::so_results {out} {
    set r [dict create]
    foreach line [split $out \n] {
        if {[regexp {^ZU-R (\S+) (.*)$} $line -> k v]} { dict set r $k [lindex $v 0] }
    }
    return $r
}

# ---------------------------------------------------------------- the tech

# Magic's layer names and contacts from the kit's tech file: the canonical
# name of every alias, and for each layer the types that carry it (the layer
# itself and every contact with it as a residue; a .mag stores a contact as
# its own type, so li1 under an mcon is written as viali, not locali).
proc zu::so_tech_load {} {
    variable so_tech
    if {$so_tech ne ""} { return $so_tech }
    set canon [dict create]; set residues [dict create]; set base ""
    set section ""
    foreach line [split [zu::so_slurp [zu::kit tech]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$section eq ""} {
            if {$line in {types contact}} { set section $line }
            if {[regexp {^scalefactor\s+(\d+)\s+nanometers} $line -> nm] && $base eq ""} {
                set base [expr {$nm / 1000.0}]
            }
            continue
        }
        if {$line eq "end"} { set section ""; continue }
        if {$section eq "types"} {
            set names [split [lindex $line 1] ,]
            foreach n $names { dict set canon $n [lindex $names 0] }
        } elseif {$section eq "contact" && [llength $line] >= 3} {
            dict set residues [lindex $line 0] [lrange $line 1 end]
        }
    }
    if {$base eq ""} { error "signoff: no scalefactor in [zu::kit tech]" }
    set cres [dict create]
    dict for {c rs} $residues {
        set cr {}
        foreach r $rs { lappend cr [zu::so_canon_in $canon $r] }
        dict set cres [zu::so_canon_in $canon $c] $cr
    }
    set so_tech [dict create canon $canon residues $cres lambda $base]
    return $so_tech
}
proc zu::so_canon_in {canon name} {
    if {[dict exists $canon $name]} { return [dict get $canon $name] }
    return $name
}
proc zu::so_canon {name} { return [zu::so_canon_in [dict get [zu::so_tech_load] canon] $name] }
proc zu::so_is_contact {type} { return [dict exists [dict get [zu::so_tech_load] residues] $type] }
proc zu::so_residues {type} { return [dict get [zu::so_tech_load] residues $type] }
proc zu::so_carriers {layer} {
    set l [zu::so_canon $layer]
    set out [list $l]
    dict for {c rs} [dict get [zu::so_tech_load] residues] {
        # Obstruction types (obs*) are abstract-view blockages, not metal.
        if {$l in $rs && ![string match obs* $c]} { lappend out $c }
    }
    return $out
}

# ---------------------------------------------------------------- .mag geometry

# A .mag file (as `select save` writes it) as a dict: unit (microns per
# internal unit), rects (type -> list of {x1 y1 x2 y2}), labels (list of
# {text layer x1 y1 x2 y2}).
proc zu::mag_read {path} {
    set lambda [dict get [zu::so_tech_load] lambda]
    set unit $lambda
    set rects [dict create]; set labels {}; set sect ""
    foreach line [split [zu::so_slurp $path] \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> n d]} {
            set unit [expr {$lambda * $n / double($d)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> sect]} {
        } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> a b c d]} {
            if {$sect ni {checkpaint labels properties end}} { dict lappend rects $sect [list $a $b $c $d] }
        } elseif {[regexp {^[fr]label\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s} $line -> lay a b c d]} {
            lappend labels [list [lindex $line end] $lay $a $b $c $d]
        }
    }
    return [dict create unit $unit rects $rects labels $labels]
}

# Rects of a .mag dict on the types that carry a layer.
proc zu::mag_layer_rects {mag layer} {
    set out {}
    foreach t [zu::so_carriers $layer] {
        if {[dict exists $mag rects $t]} { lappend out {*}[dict get $mag rects $t] }
    }
    return $out
}

proc zu::mag_contacts {mag} {
    set out {}
    dict for {t rs} [dict get $mag rects] {
        if {[zu::so_is_contact $t]} { foreach r $rs { lappend out [list $t {*}$r] } }
    }
    return $out
}

proc zu::mag_labels_named {mag text} {
    set out {}
    foreach l [dict get $mag labels] { if {[lindex $l 0] eq $text} { lappend out $l } }
    return $out
}

# Microns <-> internal units; an off-grid micron value is an error.
proc zu::geo_units {um unit} {
    set v [expr {$um / $unit}]
    set r [expr {round($v)}]
    if {abs($v - $r) > 1e-6} { error "$um um is off the [format %g $unit] um grid" }
    return $r
}
proc zu::geo_um {v unit} { return [format %.3f [expr {$v * $unit}]] }

# Pieces of rectangle r (x1 y1 x2 y2) that the rectangles in cover leave
# uncovered: empty when r lies wholly on them.
proc zu::geo_uncovered {r cover} {
    set left [list $r]
    foreach c $cover {
        lassign $c cx1 cy1 cx2 cy2
        set next {}
        foreach p $left {
            lassign $p x1 y1 x2 y2
            if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} { lappend next $p; continue }
            if {$cy1 > $y1} { lappend next [list $x1 $y1 $x2 $cy1] }
            if {$cy2 < $y2} { lappend next [list $x1 $cy2 $x2 $y2] }
            set ya [expr {max($y1, $cy1)}]; set yb [expr {min($y2, $cy2)}]
            if {$cx1 > $x1} { lappend next [list $x1 $ya $cx1 $yb] }
            if {$cx2 < $x2} { lappend next [list $cx2 $ya $x2 $yb] }
        }
        set left $next
        if {![llength $left]} break
    }
    return $left
}

# Do two rectangles share area (touching edges do not count)?
proc zu::geo_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

proc zu::geo_in {x y r} {
    lassign $r x1 y1 x2 y2
    return [expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}]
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
    set names [dict merge $zu::so_kit [dict create CELL $cell]]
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

# Save, as a .mag file, the net (paint electrically connected) at a point on
# a layer.  Returns the file.
proc zu::so_net_save {x y layer file} {
    magic::box $x $y $x $y
    magic::select clear
    # Start from every type that carries the layer: a label often sits on a
    # contact (an li1 label on an ndiffc, a met1 label on an mcon).
    magic::select net [join [zu::so_carriers $layer] ,]
    magic::select save $file
    magic::select clear
    return $file.mag
}

# The whole (flat) cell's paint and labels as a .mag file.
proc zu::so_dump {file} {
    magic::select top cell
    magic::select area
    magic::select save $file
    magic::select clear
    return $file.mag
}

# A point inside a label's box, in microns, on the internal grid.
proc zu::so_label_point {label unit} {
    lassign $label text layer x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]; set y [expr {($y1 + $y2) / 2}]
    return [list [expr {$x * $unit}] [expr {$y * $unit}]]
}

# Inside Magic, for the LEF check: the cell box and, for every label of each
# pin, the net it sits on, saved under dir.  Prints ZU-R lines.
proc zu::so_pin_nets {gds cell pins dir} {
    file mkdir $dir
    zu::so_read_gds $gds true
    set box [zu::so_cell_box $cell]
    puts "ZU-R box [list $box]"
    set mag [zu::mag_read [zu::so_dump [file join $dir _cell]]]
    set u [dict get $mag unit]
    foreach p $pins {
        set files {}
        set k 0
        foreach l [zu::mag_labels_named $mag $p] {
            lassign [zu::so_label_point $l $u] x y
            lappend files [zu::so_net_save $x $y [lindex $l 1] [file join $dir net_${p}_[incr k]]]
        }
        puts "ZU-R net:$p [list $files]"
    }
}

# ---- damage, inside Magic: each works on the cell loaded as paint (from its
# .mag or GDS), does one thing and prints ZU-R lines saying what it did; the
# caller (zu::signoff_damage) then writes the copy.

# The source is the generator's .mag when there is one (the copy is then
# written exactly as `zu::leaf` writes the cell), else the GDS read as paint.
proc zu::so_load_editable {src cell} {
    if {[file extension $src] eq ".mag"} {
        if {[file rootname [file tail $src]] ne $cell} { error "signoff: $src does not hold cell $cell" }
        magic::load [file rootname $src]
    } else {
        zu::so_read_gds $src false
    }
    zu::so_cell_box $cell
    # A cell that names its original GDS is written from those bytes, and a
    # damage painted into it would never reach the copy.
    if {[magic::property GDS_FILE] ne ""} { error "signoff: $cell is tied to [magic::property GDS_FILE]; its copy would not carry the damage" }
    magic::select top cell
}

# Two met1 probes beside a rail: one (space - under) from it, one exactly
# space from it.  Magic and KLayout must flag the first and not the second.
proc zu::so_dmg_spacing {dir} {
    set space [zu::so_param met1_space]; set under [zu::so_param space_under]
    set pw [zu::so_param probe_w]; set ph [zu::so_param probe_h]
    set mag [zu::mag_read [zu::so_dump [file join $dir _cell]]]
    set u [dict get $mag unit]
    lassign [magic::property FIXED_BBOX] bx1 by1 bx2 by2
    set W [zu::geo_units [expr {$bx2 - $bx1}] $u]
    set H [zu::geo_units $zu::tpl::height $u]
    set half [zu::geo_units [expr {$zu::tpl::rail_w / 2.0}] $u]
    set s [zu::geo_units $space $u]; set sb [zu::geo_units [expr {$space - $under}] $u]
    set pwu [zu::geo_units $pw $u]; set phu [zu::geo_units $ph $u]
    set obst [zu::mag_layer_rects $mag metal1]
    # Candidate x positions are tried left to right on a 0.01 um pitch.
    set step [zu::geo_units 0.01 $u]
    # Rail edges: VPWR's lower edge, VGND's upper edge.
    foreach {edge sign} [list [expr {$H - $half}] -1 $half 1] {
        set found {}
        foreach gap [list $sb $s] {
            if {$sign < 0} {
                set y2 [expr {$edge - $gap}]; set y1 [expr {$y2 - $phu}]
                set hy1 [expr {$y1 - $s}]; set hy2 $edge
            } else {
                set y1 [expr {$edge + $gap}]; set y2 [expr {$y1 + $phu}]
                set hy1 $edge; set hy2 [expr {$y2 + $s}]
            }
            set spot {}
            for {set x $s} {$x + $pwu + $s <= $W} {incr x $step} {
                set halo [list [expr {$x - $s}] $hy1 [expr {$x + $pwu + $s}] $hy2]
                set free 1
                foreach o $obst { if {[zu::geo_overlap $halo $o]} { set free 0; break } }
                if {$free} { set spot [list $x $y1 [expr {$x + $pwu}] $y2]; break }
            }
            if {$spot eq ""} break
            lappend found $spot
            lappend obst $spot
        }
        if {[llength $found] == 2} break
    }
    if {[llength $found] != 2} { error "signoff: no free room for the met1 probes beside either rail" }
    foreach r $found {
        lassign $r x1 y1 x2 y2
        magic::box [expr {$x1 * $u}] [expr {$y1 * $u}] [expr {$x2 * $u}] [expr {$y2 * $u}]
        magic::paint metal1
    }
    set um {}
    foreach r $found { set q {}; foreach v $r { lappend q [zu::geo_um $v $u] }; lappend um $q }
    puts "ZU-R under [list [lindex $um 0]]"
    puts "ZU-R at_rule [list [lindex $um 1]]"
}

# Remove the only contact of a pin's node: the first pin in pins whose net
# holds exactly one contact tile loses it (the residue layers stay, so only
# the connection between them goes).
proc zu::so_dmg_contact {dir pins} {
    set mag [zu::mag_read [zu::so_dump [file join $dir _cell]]]
    set u [dict get $mag unit]
    set k 0
    foreach p $pins {
        foreach l [zu::mag_labels_named $mag $p] {
            lassign [zu::so_label_point $l $u] x y
            set net [zu::mag_read [zu::so_net_save $x $y [lindex $l 1] [file join $dir net_[incr k]]]]
            set cs [zu::mag_contacts $net]
            if {[llength $cs] != 1} continue
            lassign [lindex $cs 0] t x1 y1 x2 y2
            magic::box [expr {$x1 * $u}] [expr {$y1 * $u}] [expr {$x2 * $u}] [expr {$y2 * $u}]
            magic::erase $t
            foreach r [zu::so_residues $t] { magic::paint $r }
            set after [zu::mag_read [zu::so_net_save $x $y [lindex $l 1] [file join $dir net_[incr k]]]]
            puts "ZU-R pin $p"
            puts "ZU-R contact [list [list $t [zu::geo_um $x1 $u] [zu::geo_um $y1 $u] [zu::geo_um $x2 $u] [zu::geo_um $y2 $u]]]"
            puts "ZU-R contacts_after [llength [zu::mag_contacts $after]]"
            return
        }
    }
    error "signoff: none of {$pins} has a node with a single contact"
}

# Swap the text of every label of pin a with every label of pin b.
proc zu::so_dmg_swap {dir a b} {
    set mag [zu::mag_read [zu::so_dump [file join $dir _cell]]]
    set u [dict get $mag unit]
    set la [zu::mag_labels_named $mag $a]; set lb [zu::mag_labels_named $mag $b]
    if {![llength $la] || ![llength $lb]} { error "signoff: no label $a or $b to swap" }
    foreach {labels from to} [list $la $a $b $lb $b $a] {
        foreach l $labels {
            lassign $l text layer x1 y1 x2 y2
            magic::box [expr {$x1 * $u}] [expr {$y1 * $u}] [expr {$x2 * $u}] [expr {$y2 * $u}]
            magic::select clear
            magic::select area labels
            set sel [lindex [magic::what -list] 1]
            set texts [lsort -unique [lmap s $sel {lindex $s 0}]]
            if {$texts ne [list $from]} { error "signoff: label box of $from at {$x1 $y1} selects {$texts}" }
            magic::setlabel text $to
            magic::select clear
        }
    }
    set after [zu::mag_read [zu::so_dump [file join $dir _after]]]
    puts "ZU-R swapped [list [list $a [llength $la] $b [llength $lb]]]"
    puts "ZU-R now [list [list [llength [zu::mag_labels_named $after $a]] [llength [zu::mag_labels_named $after $b]]]]"
}

# Cut an inner node: a vertical li1 wire of an unlabelled net that joins an
# n-diffusion contact and a p-diffusion contact loses a band of cut_h across
# its full width.  Connectivity is checked after the cut: the two ends must
# now be on different nets, each still reaching a contact; a cut that does
# not split is put back and the next wire is tried.
proc zu::so_dmg_cut {dir} {
    set mag [zu::mag_read [zu::so_dump [file join $dir _cell]]]
    set u [dict get $mag unit]
    set cut [zu::geo_units [zu::so_param cut_h] $u]
    # A wire must be long enough for the cut with 0.05 um of li1 left each side.
    set margin [zu::geo_units 0.05 $u]
    set dc [zu::so_canon ndc]; set pc [zu::so_canon pdc]
    set li [zu::so_canon li1]
    set wires {}
    if {[dict exists $mag rects $li]} {
        foreach r [dict get $mag rects $li] {
            lassign $r x1 y1 x2 y2
            if {$y2 - $y1 >= $cut + 2 * $margin && $y2 - $y1 > $x2 - $x1} { lappend wires $r }
        }
    }
    set k 0
    foreach r [lsort -integer -index 0 $wires] {
        lassign $r x1 y1 x2 y2
        set xp [expr {($x1 + $x2) / 2}]
        set lo [list [expr {$xp * $u}] [expr {($y1 + 1) * $u}]]
        set hi [list [expr {$xp * $u}] [expr {($y2 - 1) * $u}]]
        set net [zu::mag_read [zu::so_net_save {*}$lo $li [file join $dir net_[incr k]]]]
        if {[llength [dict get $net labels]]} continue
        set types [dict keys [dict get $net rects]]
        if {$dc ni $types || $pc ni $types} continue
        set ym [expr {($y1 + $y2) / 2}]
        set band [list $x1 [expr {$ym - $cut / 2}] $x2 [expr {$ym - $cut / 2 + $cut}]]
        magic::box {*}[lmap v $band {expr {$v * $u}}]
        magic::erase $li
        set a [zu::mag_read [zu::so_net_save {*}$lo $li [file join $dir net_[incr k]]]]
        set b [zu::mag_read [zu::so_net_save {*}$hi $li [file join $dir net_[incr k]]]]
        set joined 0
        foreach q [zu::mag_layer_rects $a li1] {
            if {[zu::geo_in [expr {$xp}] [expr {$y2 - 1}] $q]} { set joined 1 }
        }
        if {!$joined && [llength [zu::mag_contacts $a]] && [llength [zu::mag_contacts $b]]} {
            puts "ZU-R cut [list [lmap v $band {zu::geo_um $v $u}]]"
            puts "ZU-R sides [list [list [llength [zu::mag_contacts $a]] [llength [zu::mag_contacts $b]]]]"
            return
        }
        magic::paint $li
    }
    error "signoff: no inner li1 wire whose cut splits its node"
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

# The LVS gate: extraction (zu::extract_cell, devices only) against the hand
# schematic, compared by netgen with the kit's set-up.  Passes only on
# "Circuits match uniquely", no property errors, and equal pin sets.
proc zu::signoff_lvs {gds cell schematic outdir} {
    zu::need_tool netgen
    set gds [file normalize $gds]; set outdir [file normalize $outdir]
    if {![file exists $schematic]} { error "signoff: no hand schematic $schematic" }
    file mkdir $outdir
    zu::run_magic $outdir [list zu::extract_cell $gds $cell $outdir lvs]
    set ext [file join $outdir $cell.lvs.spice]
    set rep [file join $outdir $cell.lvs.txt]
    file delete -force $rep
    catch {exec netgen -batch lvs "$ext $cell" "[file normalize $schematic] $cell" [zu::kit netgen] $rep 2>@1} log
    zu::so_spit [file join $outdir $cell.netgen.log] $log
    if {![file exists $rep]} { error "signoff: netgen wrote no report\n[zu::tail $log 20]" }
    set text [zu::so_slurp $rep]
    set match [regexp {Final result:\s*Circuits match uniquely\.} $text]
    set props [regexp {Property errors were found} $text]
    set pl [zu::spice_ports $ext $cell]; set ps [zu::spice_ports $schematic $cell]
    set pins [expr {[lsort $pl] eq [lsort $ps]}]
    set result "no match"
    if {$match} { set result "match" }
    if {$match && $props} { set result "match with property errors" }
    if {$match && !$pins} { set result "match but pins differ" }
    return [dict create pass [expr {$match && !$props && $pins}] result $result \
        match $match property_errors $props pins_layout $pl pins_schematic $ps report $rep]
}

# The ports of a subcircuit in a SPICE file (continuation lines joined).
proc zu::spice_ports {path cell} {
    set text [regsub -all {\n\+} [zu::so_slurp $path] " "]
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            set ports {}
            foreach t [lrange $line 2 end] { if {![string match *=* $t]} { lappend ports $t } }
            return $ports
        }
    }
    error "signoff: no .subckt $cell in $path"
}

# ---- LEF

# The macros of a LEF file: name -> dict of size {w h}, origin {x y}, site,
# class, pins (name -> {use shape rects {{layer x1 y1 x2 y2} ...}}),
# unsupported (statements this check cannot judge, e.g. POLYGON), obs (the
# OBS rectangles as {layer x1 y1 x2 y2}) and obs_unsupported.
proc zu::lef_macros {path} {
    set text [regsub -all -line {#.*$} [zu::so_slurp $path] ""]
    set tok [regexp -all -inline {\S+} [string map {";" " ; "} $text]]
    set n [llength $tok]
    set macros [dict create]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $tok $i] ne "MACRO"} continue
        set name [lindex $tok [incr i]]
        set m [dict create size {} origin {0 0} site {} class {} pins {} unsupported {} obs {} obs_unsupported {}]
        incr i
        while {$i < $n} {
            set kw [lindex $tok $i]
            if {$kw eq "END" && [lindex $tok [expr {$i + 1}]] eq $name} { incr i; break }
            switch -- $kw {
                PIN {
                    set pin [lindex $tok [incr i]]
                    set p [dict create use {} shape {} rects {}]
                    incr i
                    while {$i < $n && !([lindex $tok $i] eq "END" && [lindex $tok [expr {$i + 1}]] eq $pin)} {
                        set k2 [lindex $tok $i]
                        if {$k2 eq "PORT"} {
                            set layer ""
                            incr i
                            while {$i < $n && [lindex $tok $i] ne "END"} {
                                set st [zu::lef_statement $tok i]
                                switch -- [lindex $st 0] {
                                    LAYER { set layer [lindex $st 1] }
                                    RECT {
                                        set c [lrange $st 1 end]
                                        if {[lindex $c 0] eq "MASK"} { set c [lrange $c 2 end] }
                                        dict lappend p rects [list $layer {*}$c]
                                    }
                                    default { dict lappend m unsupported "$pin: [join $st]" }
                                }
                            }
                            incr i
                        } else {
                            set st [zu::lef_statement $tok i]
                            if {[lindex $st 0] in {USE SHAPE DIRECTION}} { dict set p [string tolower [lindex $st 0]] [lindex $st 1] }
                        }
                    }
                    incr i 2
                    dict set m pins $pin $p
                }
                OBS {
                    # Obstructions as {layer x1 y1 x2 y2} (for zu::pin_access);
                    # statements other than LAYER and RECT are kept aside.
                    set layer ""
                    incr i
                    while {$i < $n && [lindex $tok $i] ne "END"} {
                        set st [zu::lef_statement $tok i]
                        switch -- [lindex $st 0] {
                            LAYER { set layer [lindex $st 1] }
                            RECT {
                                set c [lrange $st 1 end]
                                if {[lindex $c 0] eq "MASK"} { set c [lrange $c 2 end] }
                                dict lappend m obs [list $layer {*}$c]
                            }
                            default { dict lappend m obs_unsupported [join $st] }
                        }
                    }
                    incr i
                }
                default {
                    set st [zu::lef_statement $tok i]
                    switch -- [lindex $st 0] {
                        SIZE   { dict set m size [list [lindex $st 1] [lindex $st 3]] }
                        ORIGIN { dict set m origin [lrange $st 1 2] }
                        SITE   { dict set m site [lindex $st 1] }
                        CLASS  { dict set m class [lrange $st 1 end] }
                    }
                }
            }
        }
        dict set macros $name $m
    }
    return $macros
}

# One statement (tokens up to ';') from index i, which it moves past the ';'.
proc zu::lef_statement {tok iVar} {
    upvar 1 $iVar i
    set st {}
    while {$i < [llength $tok] && [lindex $tok $i] ne ";"} { lappend st [lindex $tok $i]; incr i }
    incr i
    return $st
}

# The LEF check of one macro against its layout.  Returns a dict with pass,
# faults (one line each), size, sites, rects (number of pin rectangles
# checked).  Each pin rectangle must lie wholly on paint of its LEF layer
# (li1, met1, ...) belonging to a net that carries a label of the pin's name;
# VPWR and VGND must be met1 rails across the full width; SIZE must equal the
# cell boundary with ORIGIN 0 0; SITE the row's; the width whole sites; the
# pins those of the hand schematic.
proc zu::lef_check {lef cell gds workdir {schematic {}}} {
    set faults {}
    set macros [zu::lef_macros $lef]
    if {![dict exists $macros $cell]} { error "signoff: $lef has no MACRO $cell" }
    set m [dict get $macros $cell]
    set pins [dict get $m pins]
    set workdir [zu::so_scratch $workdir]
    set out [zu::run_magic $workdir [list zu::so_pin_nets [file normalize $gds] $cell [dict keys $pins] $workdir]]
    set r [zu::so_results $out]
    set cellmag [zu::mag_read [file join $workdir _cell.mag]]
    lassign [dict get $r box] bx1 by1 bx2 by2
    set site $zu::spec::row
    lassign [dict get $m size] w h
    if {$w eq "" || $h eq ""} { lappend faults "no SIZE"; set w 0; set h 0 }
    foreach v {bx1 by1 bx2 by2} { set $v [format %.3f [set $v]] }
    if {[dict get $m origin] ne "0 0" && [lmap v [dict get $m origin] {format %.3f $v}] ne {0.000 0.000}} {
        lappend faults "ORIGIN [dict get $m origin], not 0 0"
    }
    if {[list $bx1 $by1] ne {0.000 0.000} || [format %.3f $w] ne [format %.3f [expr {$bx2 - $bx1}]] \
            || [format %.3f $h] ne [format %.3f [expr {$by2 - $by1}]]} {
        lappend faults "SIZE $w BY $h, cell box {$bx1 $by1 $bx2 $by2}"
    }
    if {[format %.3f $h] ne [format %.3f [dict get $site height]]} {
        lappend faults "height $h, row height [dict get $site height]"
    }
    if {[dict get $m site] ne [dict get $site site_name]} {
        lappend faults "SITE '[dict get $m site]', not [dict get $site site_name]"
    }
    set sites [expr {$w / [dict get $site site]}]
    if {abs($sites - round($sites)) > 1e-6} { lappend faults "width $w is [format %.4f $sites] sites, not a whole number" }
    foreach s [dict get $m unsupported] { lappend faults "unsupported statement in PORT: $s" }
    if {$schematic ne ""} {
        set want [lsort [zu::spice_ports $schematic $cell]]
        if {[lsort [dict keys $pins]] ne $want} { lappend faults "pins {[lsort [dict keys $pins]]}, schematic has {$want}" }
    }
    set nrects 0
    dict for {pin p} $pins {
        set nets {}
        foreach f [dict get $r net:$pin] {
            set net [zu::mag_read $f]
            if {[llength [zu::mag_labels_named $net $pin]]} { lappend nets $net }
        }
        if {![llength $nets]} { lappend faults "PIN $pin: no label $pin on any layout net"; continue }
        set u [dict get [lindex $nets 0] unit]
        set rails 0
        set substrate_labelled 0
        foreach rect [dict get $p rects] {
            incr nrects
            lassign $rect layer x1 y1 x2 y2
            if {[catch {lmap v [list $x1 $y1 $x2 $y2] {zu::geo_units $v $u}} ru]} {
                lappend faults "PIN $pin RECT $x1 $y1 $x2 $y2: $ru"; continue
            }
            if {[zu::so_canon $layer] eq "pwell"} {
                # No mask draws pwell: it is the substrate wherever nwell is
                # not (Magic's pwell read from GDS is diffusion grown for
                # extraction, not a layer).  A pwell port must keep off nwell,
                # and the pin's label must sit on one of its rectangles.
                foreach nw [zu::mag_layer_rects $cellmag nwell] {
                    if {[zu::geo_overlap $ru $nw]} {
                        lappend faults "PIN $pin RECT $x1 $y1 $x2 $y2 (pwell): overlaps nwell {[lmap v $nw {zu::geo_um $v $u}]}"
                        break
                    }
                }
                foreach l [zu::mag_labels_named $cellmag $pin] {
                    lassign $l - - lx1 ly1 lx2 ly2
                    if {[zu::geo_in $lx1 $ly1 $ru] && [zu::geo_in $lx2 $ly2 $ru]} { set substrate_labelled 1 }
                }
                continue
            }
            set best ""
            foreach net $nets {
                set left [zu::geo_uncovered $ru [zu::mag_layer_rects $net $layer]]
                if {![llength $left]} { set best ok; break }
                if {$best eq "" || [llength $left] < [llength $best]} { set best $left }
            }
            if {$best ne "ok"} {
                set piece [lmap v [lindex $best 0] {zu::geo_um $v $u}]
                lappend faults "PIN $pin RECT $x1 $y1 $x2 $y2 ($layer): not on $layer of net $pin (uncovered from {$piece})"
            } elseif {$layer eq "met1" && [format %.3f $x1] eq $bx1 && [format %.3f $x2] eq $bx2} {
                incr rails
            }
        }
        if {$pin in {VPWR VGND} && !$rails} { lappend faults "PIN $pin: no met1 rail across the cell width" }
        set wells [lsearch -all -inline -index 0 [dict get $p rects] pwell]
        if {[llength $wells] && !$substrate_labelled} { lappend faults "PIN $pin: no pwell rectangle holds a label $pin" }
    }
    return [dict create pass [expr {![llength $faults]}] faults $faults size [list $w $h] \
        sites [expr {round($sites)}] rects $nrects]
}

# ---- damage copies (each under build/damage/<cell>/<kind>/)

# Make one damaged copy of a layout (src: the cell's .mag or GDS): kind is
# none (a plain round trip, the control), spacing, contact, swap, cut.  args: for contact the pins to try
# in order, for swap the two pins.  Returns {gds <copy> ...what was done}.
proc zu::signoff_damage {src cell kind dir args} {
    if {$kind ni {none spacing contact swap cut}} { error "signoff: no damage kind '$kind' (none spacing contact swap cut)" }
    if {![file exists $src]} { error "signoff: no layout $src to damage" }
    set dir [zu::so_scratch $dir]
    set copy [file join $dir $cell.gds]
    if {[file extension $src] eq ".mag"} {
        # Work on a copy of the .mag, so that nothing can write the original.
        file mkdir [file join $dir src]
        file copy $src [file join $dir src]
        set src [file join $dir src [file tail $src]]
    }
    switch -- $kind {
        none     { set act {} }
        spacing  { set act [list zu::so_dmg_spacing $dir] }
        contact  { set act [list zu::so_dmg_contact $dir $args] }
        swap     { set act [list zu::so_dmg_swap $dir {*}$args] }
        cut      { set act [list zu::so_dmg_cut $dir] }
    }
    set script "zu::so_load_editable [list [file normalize $src]] [list $cell]\n$act\nmagic::select top cell\nmagic::gds write [list $copy]"
    set out [zu::run_magic $dir $script]
    if {![file exists $copy]} { error "signoff: damage $kind wrote no copy" }
    return [dict merge [zu::so_results $out] [dict create gds $copy]]
}

# A LEF copy with the first rectangle of one pin moved by dx microns.
proc zu::signoff_damage_lef {lef cell pin dx out} {
    set lines [split [zu::so_slurp $lef] \n]
    set inmacro 0; set inpin 0; set done 0
    set res {}
    foreach line $lines {
        set t [string trim $line]
        if {[regexp {^MACRO\s+(\S+)} $t -> n]} { set inmacro [expr {$n eq $cell}] }
        if {$inmacro && [regexp {^PIN\s+(\S+)} $t -> n]} { set inpin [expr {$n eq $pin}] }
        if {$inmacro && $inpin && !$done && [regexp {^(\s*RECT\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> pre x1 y1 x2 y2 post]} {
            set line [format "%s%.3f %s %.3f %s%s" $pre [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2 $post]
            set done 1
        }
        lappend res $line
    }
    if {!$done} { error "signoff: no RECT of pin $pin in macro $cell of $lef" }
    return [zu::so_spit $out [join $res \n]]
}

# The cell boundary of a layout (FIXED_BBOX from its GDS), in microns.
proc zu::signoff_cell_box {gds cell} {
    set dir [zu::build_dir signoff box]
    set out [zu::run_magic $dir "zu::so_read_gds [list [file normalize $gds]] true\nputs \"ZU-R box \[list \[zu::so_cell_box [list $cell]\]\]\""]
    return [dict get [zu::so_results $out] box]
}

# Run script once per key in the caller's scope and keep its result (or its
# error) for later calls: the tests share one Magic session per array set.
proc zu::so_memo {key script} {
    variable so_memo_cache
    if {![info exists so_memo_cache($key)]} {
        set code [catch {uplevel 1 $script} res]
        set so_memo_cache($key) [list $code $res]
    }
    lassign $so_memo_cache($key) code res
    if {$code} { error $res }
    return $res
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

# ---------------------------------------------------------------- pin access
#
# Can OpenROAD's router reach every signal pin?  In sky130hd it routes on
# met1 and up (MIN_ROUTING_LAYER met1) and reaches an li1 pin through an
# mcon: the kit's L1M1_PR* via, an mcon with a met1 pad 0.06 past it on one
# pair of sides and 0.03 on the other, either way round.  An access point is
# such a via centred on a track crossing (x on the li1/met2 tracks, y on the
# met1 tracks, zu::tpl) whose mcon lies on the pin's li1 and whose pad, in at
# least one orientation, keeps the met1 spacing from every met1 shape of the
# cell that is not the pin's own: OBS, the rails, other pins.  The router
# stops with DRT-0073 ("No access point") when a pin has none.  Numbers:
# zu::spec::pin_access (from the kit's tech LEF).  Lengths inside are integer
# nanometres, so every comparison is exact.

proc zu::pa_param {key} {
    if {![dict exists $zu::spec::pin_access $key]} { error "spec.tcl: no pin_access parameter '$key'" }
    return [dict get $zu::spec::pin_access $key]
}
proc zu::pa_nm {um} { return [expr {int(round($um * 1000.0))}] }
proc zu::pa_um {nm} { return [format %.3f [expr {$nm / 1000.0}]] }

# The via centred on x y (nm): li1, the area its mcon needs on li1 (mcon
# grown by li1_enc); H and V, its met1 pad 0.06 past the mcon left and right
# (H) or above and below (V), 0.03 on the other sides.
proc zu::pa_via {x y} {
    set m [zu::pa_nm [zu::pa_param mcon]]
    set lo [expr {$m / 2}]; set hi [expr {$m - $lo}]
    set e [zu::pa_nm [zu::pa_param li1_enc]]
    set a [zu::pa_nm [zu::pa_param m1_enc]]; set b [zu::pa_nm [zu::pa_param m1_enc_end]]
    return [dict create \
        li1 [list [expr {$x - $lo - $e}] [expr {$y - $lo - $e}] [expr {$x + $hi + $e}] [expr {$y + $hi + $e}]] \
        H   [list [expr {$x - $lo - $b}] [expr {$y - $lo - $a}] [expr {$x + $hi + $b}] [expr {$y + $hi + $a}]] \
        V   [list [expr {$x - $lo - $a}] [expr {$y - $lo - $b}] [expr {$x + $hi + $a}] [expr {$y + $hi + $b}]]]
}

# Is rectangle pad at least space from every rectangle in obst (all nm)?
# The distance is Euclidean between nearest points (corner to corner too),
# as the kit's DRC decks measure it; overlapping or touching shapes are 0
# apart.
proc zu::pa_clear {pad obst space} {
    lassign $pad px1 py1 px2 py2
    foreach o $obst {
        lassign $o ox1 oy1 ox2 oy2
        set dx [expr {max(0, $ox1 - $px2, $px1 - $ox2)}]
        set dy [expr {max(0, $oy1 - $py2, $py1 - $oy2)}]
        if {$dx * $dx + $dy * $dy < $space * $space} { return 0 }
    }
    return 1
}

# The access points of every signal pin (USE other than POWER, GROUND) of
# macro cell in a LEF file.  Returns a dict: pass (every signal pin has at
# least min_points), pins (pin -> list of {x y orientations}, microns, the
# orientations of the pad that fit, H and/or V), faults (one line a pin
# short of points).  Errors on what it cannot judge: no such macro, an
# ORIGIN other than 0 0, a shape that is not a RECT, a met1 shape wide
# enough for the wide-metal spacing.
proc zu::pin_access {lef cell} {
    set macros [zu::lef_macros $lef]
    if {![dict exists $macros $cell]} { error "pin access: $lef has no MACRO $cell" }
    set m [dict get $macros $cell]
    lassign [dict get $m size] w h
    if {$w eq "" || $h eq ""} { error "pin access: MACRO $cell in $lef has no SIZE" }
    if {[lmap v [dict get $m origin] {format %.3f $v}] ne {0.000 0.000}} {
        error "pin access: MACRO $cell has ORIGIN [dict get $m origin], not 0 0"
    }
    set odd [concat [dict get $m unsupported] [dict get $m obs_unsupported]]
    if {[llength $odd]} { error "pin access: MACRO $cell has shapes this gate cannot read: [join $odd {; }]" }
    set space [zu::pa_nm [zu::pa_param met1_space]]
    set wide [zu::pa_nm [zu::pa_param met1_wide]]
    set min [zu::pa_param min_points]
    # Every met1 shape of the cell, as {owner rect}: owner a pin, or "" (OBS).
    set m1 {}
    foreach r [dict get $m obs] {
        if {[lindex $r 0] eq "met1"} { lappend m1 [list "" [lmap v [lrange $r 1 4] {zu::pa_nm $v}]] }
    }
    dict for {pin p} [dict get $m pins] {
        foreach r [dict get $p rects] {
            if {[lindex $r 0] eq "met1"} { lappend m1 [list $pin [lmap v [lrange $r 1 4] {zu::pa_nm $v}]] }
        }
    }
    foreach e $m1 {
        lassign [lindex $e 1] x1 y1 x2 y2
        if {min($x2 - $x1, $y2 - $y1) >= $wide} {
            error "pin access: met1 [lmap v [lindex $e 1] {zu::pa_um $v}] of $cell is [zu::pa_um $wide] um wide or more (wide-metal spacing, which this gate does not model)"
        }
    }
    set x0 [zu::pa_nm $zu::tpl::li1_x0]; set px [zu::pa_nm $zu::tpl::li1_xpitch]
    set y0 [zu::pa_nm $zu::tpl::li1_y0]; set py [zu::pa_nm $zu::tpl::li1_ypitch]
    set W [zu::pa_nm $w]; set H [zu::pa_nm $h]
    set out [dict create]; set faults {}
    dict for {pin p} [dict get $m pins] {
        if {[string toupper [dict get $p use]] in {POWER GROUND}} continue
        set li {}
        foreach r [dict get $p rects] {
            if {[lindex $r 0] eq "li1"} { lappend li [lmap v [lrange $r 1 4] {zu::pa_nm $v}] }
        }
        set obst {}
        foreach e $m1 { if {[lindex $e 0] ne $pin} { lappend obst [lindex $e 1] } }
        set pts {}
        for {set x $x0} {$x < $W} {incr x $px} {
            for {set y $y0} {$y < $H} {incr y $py} {
                set v [zu::pa_via $x $y]
                if {[llength [zu::geo_uncovered [dict get $v li1] $li]]} continue
                set fit {}
                foreach o {H V} { if {[zu::pa_clear [dict get $v $o] $obst $space]} { lappend fit $o } }
                if {[llength $fit]} { lappend pts [list [zu::pa_um $x] [zu::pa_um $y] $fit] }
            }
        }
        dict set out $pin $pts
        if {[llength $pts] < $min} { lappend faults "PIN $pin: [llength $pts] router access points, at least $min needed" }
    }
    if {![dict size $out]} { error "pin access: MACRO $cell has no signal pin" }
    return [dict create pass [expr {![llength $faults]}] pins $out faults $faults]
}

# One line: each signal pin with its number of access points and where.
proc zu::pin_access_text {r} {
    set parts {}
    dict for {pin pts} [dict get $r pins] {
        lappend parts "$pin [llength $pts] ([join [lmap q $pts {format {%s %s %s} {*}[lrange $q 0 1] [join [lindex $q 2] /]}] {, }])"
    }
    return [join $parts {; }]
}

# The gate: errors with the faults when a pin has too few access points.
proc zu::pin_access_verdict {lef cell} {
    set r [zu::pin_access $lef $cell]
    set text "[file tail $lef] $cell: [zu::pin_access_text $r]"
    if {![dict get $r pass]} { error "$text\n[join [dict get $r faults] \n]" }
    return $text
}

# ---- damaged LEF copies for the pin access gate

# The lines of a LEF file and, for macro cell, the index of its OBS line,
# of its END line, and of each RECT under LAYER met1 in its OBS.
proc zu::pa_lef_scan {lef cell} {
    set lines [split [zu::so_slurp $lef] \n]
    set in 0; set inobs 0; set layer ""; set obs -1; set end -1; set m1 {}
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set t [string trim [lindex $lines $k]]
        if {[regexp {^MACRO\s+(\S+)} $t -> n]} { set in [expr {$n eq $cell}]; continue }
        if {!$in} continue
        if {$t eq "END $cell"} { set end $k; break }
        if {$t eq "OBS"} { set inobs 1; set obs $k; continue }
        if {$inobs && $t eq "END"} { set inobs 0; continue }
        if {$inobs && [regexp {^LAYER\s+(\S+)} $t -> layer]} continue
        if {$inobs && $layer eq "met1" && [regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $t -> a b c d]} {
            lappend m1 [list $k [list $a $b $c $d]]
        }
    }
    if {$end < 0} { error "pin access: $lef has no MACRO $cell" }
    return [dict create lines $lines obs $obs end $end m1 $m1]
}

proc zu::pa_rect_line {r} { return [format "        RECT %s %s %s %s ;" {*}[lmap v $r {zu::pa_um $v}]] }

# A copy of the LEF at out with met1 rectangles (nm) added to the OBS of
# macro cell (an OBS section is made when it has none).
proc zu::pa_lef_add_obs {lef cell rects out} {
    set s [zu::pa_lef_scan $lef $cell]
    set add [list "      LAYER met1 ;"]
    foreach r $rects { lappend add [zu::pa_rect_line $r] }
    set lines [dict get $s lines]
    if {[dict get $s obs] >= 0} {
        set lines [linsert $lines [expr {[dict get $s obs] + 1}] {*}$add]
    } else {
        set lines [linsert $lines [dict get $s end] "  OBS" {*}$add "  END"]
    }
    return [zu::so_spit $out [join $lines \n]]
}

# Damage: the OBS met1 rectangle nearest to pin's access points grown to
# cover every pad of them (both orientations).  Writes the copy to out;
# returns {copy before after} (rectangles in microns).
proc zu::pin_access_damage_grow {lef cell pin out} {
    set r [zu::pin_access $lef $cell]
    if {![dict exists $r pins $pin]} { error "pin access: $cell has no signal pin $pin" }
    set pts [dict get $r pins $pin]
    if {![llength $pts]} { error "pin access: pin $pin of $cell has no access point to cover" }
    set bb {}
    foreach q $pts {
        set v [zu::pa_via [zu::pa_nm [lindex $q 0]] [zu::pa_nm [lindex $q 1]]]
        foreach o {H V} { set bb [zu::pa_bbox $bb [dict get $v $o]] }
    }
    set s [zu::pa_lef_scan $lef $cell]
    if {![llength [dict get $s m1]]} { error "pin access: MACRO $cell has no OBS met1 rectangle to grow" }
    set best {}
    foreach e [dict get $s m1] {
        set rect [lmap v [lindex $e 1] {zu::pa_nm $v}]
        lassign $rect ox1 oy1 ox2 oy2; lassign $bb bx1 by1 bx2 by2
        set dx [expr {max(0, $ox1 - $bx2, $bx1 - $ox2)}]; set dy [expr {max(0, $oy1 - $by2, $by1 - $oy2)}]
        set d [expr {$dx * $dx + $dy * $dy}]
        if {$best eq "" || $d < [lindex $best 0]} { set best [list $d [lindex $e 0] $rect] }
    }
    lassign $best - k rect
    set grown [zu::pa_bbox $rect $bb]
    set lines [lreplace [dict get $s lines] $k $k [zu::pa_rect_line $grown]]
    zu::so_spit $out [join $lines \n]
    return [dict create copy $out before [lmap v $rect {zu::pa_um $v}] after [lmap v $grown {zu::pa_um $v}]]
}

proc zu::pa_bbox {a b} {
    if {$a eq ""} { return $b }
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# Limits: OBS met1 around access points of pin (indices into its list, or
# all), gap microns from their pads: right and left of the H pad, above and
# below the V pad, each piece a copy of that pad (a neighbouring via's pad).
# At gap = met1_space both orientations still fit; any closer, neither.
# Returns {copy points} (the points fenced).
proc zu::pin_access_fence {lef cell pin which gap out} {
    set r [zu::pin_access $lef $cell]
    if {![dict exists $r pins $pin]} { error "pin access: $cell has no signal pin $pin" }
    set pts [dict get $r pins $pin]
    if {$which ne "all"} { set pts [lmap i $which {lindex $pts $i}] }
    if {![llength $pts] || "" in $pts} { error "pin access: pin $pin of $cell has no access point {$which}" }
    set g [zu::pa_nm $gap]
    set rects {}
    foreach q $pts {
        set v [zu::pa_via [zu::pa_nm [lindex $q 0]] [zu::pa_nm [lindex $q 1]]]
        lassign [dict get $v H] x1 y1 x2 y2
        set d [expr {$x2 - $x1 + $g}]
        lappend rects [list [expr {$x1 + $d}] $y1 [expr {$x2 + $d}] $y2] [list [expr {$x1 - $d}] $y1 [expr {$x2 - $d}] $y2]
        lassign [dict get $v V] x1 y1 x2 y2
        set d [expr {$y2 - $y1 + $g}]
        lappend rects [list $x1 [expr {$y1 + $d}] $x2 [expr {$y2 + $d}]] [list $x1 [expr {$y1 - $d}] $x2 [expr {$y2 - $d}]]
    }
    zu::pa_lef_add_obs $lef $cell $rects $out
    return [dict create copy $out points $pts]
}

# The met1:mcon numbers of the kit's tech LEF that spec.tcl's pin_access
# repeats: mcon WIDTH, ENCLOSURE BELOW, ENCLOSURE ABOVE, met1's first
# SPACINGTABLE entry and its wide-metal row.
proc zu::pin_access_kit_rules {} {
    set t [regsub -all -line {#.*$} [zu::so_slurp [zu::kit techlef]] ""]
    if {![regexp {LAYER mcon\s.*?END mcon} $t mc]} { error "pin access: no LAYER mcon in [zu::kit techlef]" }
    if {![regexp {LAYER met1\s.*?END met1} $t m1]} { error "pin access: no LAYER met1 in [zu::kit techlef]" }
    regexp {WIDTH\s+(\S+)\s*;} $mc -> w
    regexp {ENCLOSURE\s+BELOW\s+(\S+)\s+(\S+)\s*;} $mc -> b1 b2
    regexp {ENCLOSURE\s+ABOVE\s+(\S+)\s+(\S+)\s*;} $mc -> a1 a2
    regexp {SPACINGTABLE.*?WIDTH\s+0\s+(\S+)\s+WIDTH\s+(\S+)\s+\S+\s*;} $m1 -> sp wd
    foreach v {w b1 b2 a1 a2 sp wd} {
        if {![info exists $v]} { error "pin access: could not read the mcon/met1 rules of [zu::kit techlef]" }
    }
    return [dict create mcon $w li1_enc [expr {max($b1, $b2)}] m1_enc [expr {min($a1, $a2)}] \
        m1_enc_end [expr {max($a1, $a2)}] met1_space $sp met1_wide $wd]
}
