# zuloom.tcl -- the library's one entry point.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc zuloom.tcl
#   % zu::leaf cfglat_1
# Also sourced by tclsh-side tools (characterization, tests), which get every
# file but the painting ones.
set zu_here [file dirname [file normalize [info script]]]
source [file join $zu_here spec.tcl]
source [file join $zu_here zu kit.tcl]
if {[catch {zu::kit_root} zu_err]} {
    puts stderr "zuloom: $zu_err"
    if {[info commands magic::quit] ne ""} { quit -noprompt }
    exit 2
}
foreach zu_f {template.tcl figures.tcl run.tcl} {
    source [file join $zu_here zu $zu_f]
}
# Layout and extraction need Magic; everything else runs in plain tclsh.
if {[info commands magic::box] ne ""} {
    foreach zu_f {paint.tcl leaf.tcl extract.tcl} {
        if {[file exists [file join $zu_here zu $zu_f]]} { source [file join $zu_here zu $zu_f] }
    }
}
unset zu_f zu_err
