# zu/layout/leaf.tcl -- draw one leaf cell and write its views:
#   zu::leaf cfglat_1            (inside Magic)
# writes build/cells/cfglat_1/zuloom__cfglat_1.{mag,gds,lef,cdl}.
# Sourced by tclsh too, for zu::write_lef; only zu::leaf needs Magic.
# The generator (cells/<cell>/<cell>.tcl, proc zu::gen::<cell>) paints into
# the edit cell and labels the pins; this file makes the labels ports in the
# order of the reference schematic, sets the LEF properties, writes the mask
# hints (full-width implant and NPC bands) and writes every view.
#
# Also here, for tclsh: zu::write_lef outdir (one LEF holding every cell).

# Pins of a cell in the order of its reference schematic's .subckt line.
proc zu::schematic_pins {cell} {
    set sch [file join [zu::cell_dir $cell] [zu::full_name $cell].spice]
    if {![file exists $sch]} { error "zu::schematic_pins: no reference schematic $sch" }
    return [zu::spice_ports $sch [zu::full_name $cell]]
}

proc zu::leaf {cell} {
    set dir [zu::cell_dir $cell]     ;# errors on an unknown cell
    zu::cell::get $cell              ;# and on a missing or incomplete definition
    set name [zu::full_name $cell]
    set gen [file join $dir $cell.tcl]
    if {![file exists $gen]} { error "zu::leaf: no generator $gen" }
    set out [zu::build_dir cells $cell]
    set pins [zu::schematic_pins $cell]
    # The reference schematic and the definition must name the same signal pins.
    set sig [lsearch -all -inline -not -regexp $pins {^(VGND|VNB|VPB|VPWR)$}]
    if {[lsort $sig] ne [lsort [zu::cell::pins $cell]]} {
        error "zu::leaf $cell: the reference schematic's pins {$sig} are not the definition's {[zu::cell::pins $cell]}"
    }

    # A fresh cell: never pick up an old .mag from the search path.
    if {[::magic::cellname list exists $name] ne "0"} { ::magic::cellname delete $name }
    ::magic::cellname create $name
    ::magic::load $name
    zu::paint::setup
    source $gen
    set info [zu::gen::$cell]
    set w [dict get $info width]
    set h $zu::tpl::height

    # Ports: every schematic pin must be a label of the generator, and no
    # label may be left that is not a pin.
    ::magic::select top cell
    set i 0
    foreach p $pins {
        incr i
        if {[catch {::magic::port $p make $i} err]} { error "zu::leaf: pin $p has no label in $name ($err)" }
        lassign [zu::cell::pin_kind $cell $p] class use
        ::magic::port $p class $class
        ::magic::port $p use $use
    }

    ::magic::property LEFclass CORE
    ::magic::property LEFsite $zu::tpl::site_name
    ::magic::property LEFsymmetry "X Y"
    ::magic::property FIXED_BBOX "0 0 $w $h"
    ::magic::select clear
    ::magic::box values 0um 0um ${w}um ${h}um

    # Save, add the mask hints as text (Magic's `property` stores these
    # empty), and read the cell back so that GDS and LEF see them.
    set mag [file join $out $name.mag]
    ::magic::save $mag
    zu::check_ports $mag
    zu::add_mask_hints $mag [zu::paint::mask_hints $w [dict get $info npc]]
    ::magic::cellname delete $name
    ::magic::load $mag
    ::magic::select top cell

    ::magic::gds write [file join $out $name.gds]
    ::magic::lef write [file join $out $name.lef]
    file copy -force [file join $dir $name.spice] [file join $out $name.cdl]

    set sites [expr {int(round($w / $zu::tpl::site))}]
    set area [expr {$w * $h}]
    set msg [format "zu::leaf %s: %d sites, width %.2f um, area %.4f um2\n%s" $name $sites $w $area [zu::tpl::report]]
    puts $msg
    return [dict create cell $name sites $sites width $w area $area dir $out]
}

# Every label of a saved .mag must be a port (a label that is not a pin of
# the schematic would be a stray pin-like text in every view).
proc zu::check_ports {mag} {
    set f [open $mag]; set lines [split [read $f] \n]; close $f
    set stray {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {![regexp {^[fr]label\s} $l] || [string match "*comment*" $l]} continue
        if {![string match "port *" [lindex $lines [expr {$i + 1}]]]} { lappend stray [lindex $l end] }
    }
    if {[llength $stray]} { error "zu::leaf: labels that are not schematic pins in [file tail $mag]: $stray" }
}

# Write MASKHINTS_<layer> lines (internal units, 0.005 um with magscale 1 2)
# into the properties section of a saved .mag.
proc zu::add_mask_hints {mag hints} {
    set f [open $mag]; set text [read $f]; close $f
    if {![regexp {magscale\s+1\s+2} $text]} {
        error "zu::add_mask_hints: $mag is not in magscale 1 2 units"
    }
    set lines {}
    foreach {layer box} $hints {
        set v {}
        foreach c $box { lappend v [expr {int(round($c / 0.005))}] }
        lappend lines "string MASKHINTS_$layer [join $v { }]"
    }
    if {![regsub {<< properties >>\n} $text "<< properties >>\n[join $lines \n]\n" text]} {
        regsub {<< end >>} $text "<< properties >>\n[join $lines \n]\n<< end >>" text
    }
    set f [open $mag w]; puts -nonewline $f $text; close $f
}

# The library LEF: every cell drawn afresh (zu::leaf in a batch Magic) and
# its MACRO copied, in cell order, into outdir/zuloom.lef.  Magic's LEF
# carries no date, so a rebuild is byte-identical to the last one.
proc zu::write_lef {outdir} {
    set outdir [file normalize $outdir]
    file mkdir $outdir
    set macros {}
    foreach cell [zu::cells] {
        set name [zu::full_name $cell]
        set dir [zu::build_dir cells $cell]
        file delete [file join $dir $name.lef]
        zu::run_magic $dir "zu::leaf $cell"
        set f [open [file join $dir $name.lef]]; set text [read $f]; close $f
        if {![regexp "(?s)\nMACRO $name\n.*?\nEND $name\n" $text macro]} {
            error "zu::write_lef: no MACRO $name in [file join $dir $name.lef]"
        }
        append macros [string trimleft $macro \n]
    }
    set lef [file join $outdir zuloom.lef]
    set f [open $lef w]
    puts -nonewline $f "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\n"
    puts -nonewline $f $macros
    puts -nonewline $f "END LIBRARY\n"
    close $f
    return $lef
}

# Signal pins on router tracks: every signal port label of a saved .mag
# (magscale 1 2) must be centred on x = li1_x0 + k * li1_xpitch and on one of
# the named y tracks, on li1.  Returns a dict pin -> {x y track}; raises an
# error naming each pin that is off its track.  Exact: coordinates are on
# the 0.005 um grid, so any shift is a miss.
proc zu::pin_tracks {mag} {
    set f [open $mag]; set lines [split [read $f] \n]; close $f
    set out {}; set bad {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        # flabel <layer> [s] x1 y1 x2 y2 rotate font size ... text (s: sticky)
        if {![regexp {^flabel\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s.*\s(\S+)$} $l -> layer x1 y1 x2 y2 name]} continue
        set port [lindex $lines [expr {$i + 1}]]
        if {![string match "port *" $port] || [lindex $port 3] ni {signal clock}} continue
        set x [expr {($x1 + $x2) * 0.0025}]; set y [expr {($y1 + $y2) * 0.0025}]
        set k [expr {($x - $zu::tpl::li1_x0) / $zu::tpl::li1_xpitch}]
        set track {}
        dict for {t ty} $zu::tpl::ytrack { if {abs($y - $ty) < 1e-6} { set track $t } }
        if {$layer ne "locali" || abs($k - round($k)) > 1e-6 || $track eq ""} {
            lappend bad [format "%s at (%.3f, %.3f) on %s" $name $x $y $layer]
        } else {
            dict set out $name [list [format %.3f $x] [format %.3f $y] $track]
        }
    }
    if {[llength $bad]} { error "pins off the router tracks in [file tail $mag]: [join $bad {; }]" }
    if {![dict size $out]} { error "no signal pin labels in [file tail $mag]" }
    return $out
}
