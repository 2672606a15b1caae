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
    # Tcl's exit, in Magic too: Magic's quit would end with status 0.
    exit 2
}
foreach zu_f {template.tcl figures.tcl run.tcl signoff.tcl verilog.tcl bench.tcl function.tcl runmode.tcl notkit.tcl block.tcl leaf.tcl} {
    source [file join $zu_here zu $zu_f]
}
# Characterization: Liberty reader/writer and rebuild comparison, linear
# delay model, ngspice session, characterizer and its report.
foreach zu_f {liberty.tcl linmodel.tcl libcompare.tcl libcheck.tcl ngspice.tcl char.tcl charreport.tcl independent.tcl datasheet.tcl} {
    source [file join $zu_here zu $zu_f]
}
# Layout and extraction need Magic; everything else runs in plain tclsh.
if {[info commands magic::box] ne ""} {
    foreach zu_f {paint.tcl extract.tcl} {
        source [file join $zu_here zu $zu_f]
    }
}
unset zu_f zu_err
