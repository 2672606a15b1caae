# zu/signoff/lef.tcl -- the LEF gate of one cell: a LEF reader, and the
# check that every pin rectangle lies wholly on layout paint of its own net
# and layer, SIZE is the cell box, SITE the row's, the width whole sites and
# the pins the reference schematic's; a LEF copy with one pin rectangle moved
# (its damage case); the cell box of a GDS.  zu::lef_check runs from tclsh
# and drives Magic (zu::run_magic); zu::so_pin_nets is its Magic side: it
# calls Magic's commands (as magic::<cmd>) and runs only there.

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
                            lassign [zu::lef_shapes $tok i] rects other
                            dict lappend p rects {*}$rects
                            foreach s $other { dict lappend m unsupported "$pin: $s" }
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
                    lassign [zu::lef_shapes $tok i] rects other
                    dict lappend m obs {*}$rects
                    dict lappend m obs_unsupported {*}$other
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

# The shapes of a PORT or OBS section whose keyword is at index i, which it
# moves past the section's END: {rects other}, rects as {layer x1 y1 x2 y2}
# (a MASK number dropped), other the statements besides LAYER and RECT.
proc zu::lef_shapes {tok iVar} {
    upvar 1 $iVar i
    set n [llength $tok]
    set layer ""; set rects {}; set other {}
    incr i
    while {$i < $n && [lindex $tok $i] ne "END"} {
        set st [zu::lef_statement $tok i]
        switch -- [lindex $st 0] {
            LAYER { set layer [lindex $st 1] }
            RECT {
                set c [lrange $st 1 end]
                if {[lindex $c 0] eq "MASK"} { set c [lrange $c 2 end] }
                lappend rects [list $layer {*}$c]
            }
            default { lappend other [join $st] }
        }
    }
    incr i
    return [list $rects $other]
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
# pins those of the reference schematic.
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

# A damaged LEF copy, for the tests: the first rectangle of one pin moved
# by dx microns.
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
