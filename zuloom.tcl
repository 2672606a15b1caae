# zuloom.tcl -- the library's one entry point.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc zuloom.tcl
#   % zu::leaf cfglat_1
# Also sourced by tclsh-side tools (characterization, tests), which get every
# file but the painting ones.  zu/ holds one folder a stage:
#   layout/   row template, painting primitives, zu::leaf, extraction
#   signoff/  DRC arrays, LVS, LEF and pin access, damage copies, benches
#             after extraction (function, run mode), not-a-kit XOR
#   char/     characterization (jobs over the cores, one ngspice session a
#             group), its report,
#             the independent benches' driver
#   views/    Liberty, linear models, Verilog, datasheets
#   block/    the routed block
#   fabric/   tiles of cells (zu::tile), their bitstreams and benches
# and, beside them, what every stage shares: the kit, the cells' definitions,
# running tools, the unmet list.
set zu_here [file dirname [file normalize [info script]]]
source [file join $zu_here spec.tcl]
source [file join $zu_here zu kit.tcl]
if {[catch {zu::kit_root} zu_err]} {
    puts stderr "zuloom: $zu_err"
    # Tcl's exit, in Magic too: Magic's quit would end with status 0.
    exit 2
}
foreach zu_f {cell.tcl figures.tcl run.tcl} {
    source [file join $zu_here zu $zu_f]
}
# Every stage's files in the order of the stages; inside a stage, in name
# order (no file of a stage needs another's procs at load time).
foreach zu_stage {layout signoff char views block fabric} {
    foreach zu_f [lsort [glob -directory [file join $zu_here zu $zu_stage] *.tcl]] {
        # Painting and extraction need Magic; everything else runs in plain tclsh.
        if {[file tail $zu_f] in {paint.tcl extract.tcl} && [info commands magic::box] eq ""} continue
        source $zu_f
    }
}
unset zu_f zu_err zu_stage
