# The leaf writer: pin order from the reference schematic, signal pins on router
# tracks (with must-fail copies just off a track), and the library LEF
# rebuilt byte for byte.
# tests/all.tcl: alone (zu::write_lef remakes every leaf under build/cells,
# which the other files read)
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set ul_dir [zu::build_dir tests unit_leaf]

foreach cell [zu::cells] {
    test leaf-pins-$cell "$cell: the reference schematic's pins are the definition's and the four supplies" -body {
        lsort [zu::schematic_pins $cell]
    } -result [lsort [concat [zu::cell::pins $cell] {VGND VNB VPB VPWR}]]
}

test leaf-pins-2 "an unknown cell has no schematic" -body {
    zu::schematic_pins nosuch
} -returnCodes error -match glob -result {unknown cell 'nosuch'*}

# Copy of a built .mag with one label moved by dx dy internal units (0.005 um).
proc ul_moved {cell pin dx dy} {
    set src [file join [zu::build_dir cells $cell] [zu::full_name $cell].mag]
    set f [open $src]; set text [read $f]; close $f
    set out {}
    foreach l [split $text \n] {
        # flabel <layer> [s] x1 y1 x2 y2 ... <text>
        if {[regexp "^(flabel \\S+(?: s)?) (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) (.* $pin)\$" $l -> a x1 y1 x2 y2 b]} {
            set l "$a [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}] $b"
        }
        lappend out $l
    }
    if {$out eq [split $text \n]} { error "ul_moved: no label $pin in $src" }
    set dst [file join $::ul_dir $cell.$pin.$dx.$dy.mag]
    set f [open $dst w]; puts -nonewline $f [join $out \n]; close $f
    return $dst
}

foreach cell [expr {[info exists env(ZU_CELLS)] ? $env(ZU_CELLS) : [zu::cells]}] {
    set mag [file join [zu::build_dir cells $cell] [zu::full_name $cell].mag]
    test leaf-tracks-$cell "$cell: every signal pin centred on an x track and a named y track" -body {
        set t [zu::pin_tracks $mag]
        puts "  $cell pins on tracks: $t"
        lsort [dict keys $t]
    } -result [lsort [lmap p [zu::cell::pins $cell] {
        if {[zu::cell::pin $cell $p use] ni {signal clock}} continue; set p }]]
    # Just past the limit (exact): one grid step off in x, then in y, fails.
    foreach {dx dy} {1 0 -1 0 0 1 0 -1} {
        test leaf-tracks-off-$cell-$dx-$dy "$cell: a pin ${dx},${dy} grid steps off its track is caught" -body {
            set p [lindex [zu::schematic_pins $cell] 0]
            zu::pin_tracks [ul_moved $cell $p $dx $dy]
        } -returnCodes error -match glob -result {pins off the router tracks*}
    }
}

test leaf-lef-1 "zuloom.lef rebuilt twice is byte-identical" -body {
    set a [zu::write_lef [file join $ul_dir a]]
    set b [zu::write_lef [file join $ul_dir b]]
    set fa [open $a]; fconfigure $fa -translation binary; set ta [read $fa]; close $fa
    set fb [open $b]; fconfigure $fb -translation binary; set tb [read $fb]; close $fb
    list [expr {$ta eq $tb}] [regexp -all {\nMACRO } $ta] [string match "*END LIBRARY\n" $ta]
} -result [list 1 [llength [zu::cells]] 1]

cleanupTests
