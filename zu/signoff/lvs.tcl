# zu/signoff/lvs.tcl -- the LVS gate of one cell, run from tclsh: Magic's
# extraction (zu::extract_cell, through zu::run_magic) against the hand
# schematic, compared by netgen (by exec) with the kit's set-up; and the
# SPICE port reader the LEF check shares.

# The LVS gate: extraction (zu::extract_cell, devices only) against the hand
# schematic, compared by netgen with the kit's set-up.  Passes only on
# "Circuits match uniquely", no property errors, and equal pin sets.
proc zu::signoff_lvs {gds cell schematic outdir} {
    zu::need_tool netgen
    set gds [file normalize $gds]; set outdir [file normalize $outdir]
    if {![file exists $schematic]} { error "signoff: no hand schematic $schematic" }
    file mkdir $outdir
    zu::run_magic $outdir [list zu::extract_cell $gds $cell $outdir lvs]
    return [zu::lvs_compare [file join $outdir $cell.lvs.spice] $cell $schematic $outdir]
}

# The netgen half of the LVS gate, on an extracted netlist (the layout's, or
# a copy damaged as a netlist).
proc zu::lvs_compare {ext cell schematic outdir} {
    zu::need_tool netgen
    set ext [file normalize $ext]
    set rep [file join $outdir [file rootname [file tail $ext]].txt]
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
