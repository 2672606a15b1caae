# zu/signoff/damage.tcl -- makes damaged copies of a cell's layout for the
# tests, which show that each gate catches what it guards: two met1 probes
# beside a rail (one closer than the spacing rule), a pin's only contact
# removed, two pins' labels swapped, an inner node cut; and a plain round
# trip, the control.  The copies go under build/; the cell's own layout is
# never written.
# zu::signoff_damage runs from tclsh and drives Magic (zu::run_magic); the
# rest is the Magic side: it calls Magic's commands (as magic::<cmd>; Magic
# does not know its commands by a ::<cmd> name) and runs only there.
# zu::so_net_save, zu::so_dump and zu::so_label_point serve the LEF check's
# zu::so_pin_nets too.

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

# ---- damage copies (each under build/damage/<cell>/<kind>/)

# Make one damaged copy of a layout for the tests (src: the cell's .mag or
# GDS): kind is none (a plain round trip, the control), spacing, contact,
# swap, cut.  args: for contact the pins to try in order, for swap the two
# pins.  Returns {gds <copy> ...what was done}.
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
