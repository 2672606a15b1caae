# zu/signoff/pinaccess.tcl -- the router pin access gate of one cell, read
# from its LEF alone (plain Tcl, no tool), the LEF copies that damage it, and
# the kit rules its numbers repeat.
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

# A damaged LEF copy, for the tests: the OBS met1 rectangle nearest to pin's
# access points grown to cover every pad of them (both orientations).
# Writes the copy to out; returns {copy before after} (rectangles in
# microns).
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
    # A cell with no inner met1 (no OBS met1 to grow) gets one over the
    # access points: the same obstruction, drawn anew.
    if {![llength [dict get $s m1]]} {
        zu::pa_lef_add_obs $lef $cell [list $bb] $out
        return [dict create copy $out before {} after [lmap v $bb {zu::pa_um $v}]]
    }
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
