# zu/signoff/shared.tcl -- the plain-Tcl helpers every sign-off file (and
# the block's) shares: the limits and parameters of spec.tcl, scratch
# folders and file text, the ZU-R result lines a Magic-side proc prints, the
# kit's tech file (canonical layer names, contacts and their residues), .mag
# files as data, rectangle geometry, and a memo for the tests.  No Magic
# command is called here: these run in tclsh and inside Magic alike.
# Lengths: microns at the interfaces; internal units (the .mag grid) inside
# geometry, so that comparisons are exact integers.

namespace eval zu {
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

# ---------------------------------------------------------------- memo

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
