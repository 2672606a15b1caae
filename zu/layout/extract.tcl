# zu/layout/extract.tcl -- extraction, done one way for our cells and the kit's, so
# that the two are compared on equal terms.  Runs inside Magic.
#   mode lvs : devices and nets only (for netgen)
#   mode c   : devices and every coupling/ground capacitance (cthresh 0);
#              the sound base for delay tables (KIT-NOTES, "Magic, batch
#              Tcl", on extresist)
#   mode rc  : devices, C and the parasitic resistance of extresist
# The netlist is written to outdir/<cell>.<mode>.spice.
proc zu::extract_cell {gds cell outdir mode} {
    if {$mode ni {lvs c rc}} { error "zu::extract_cell: mode '$mode' is not lvs, c or rc" }
    file mkdir $outdir
    gds readonly true
    gds rescale false
    gds read $gds
    load $cell
    select top cell
    extract path $outdir
    extract do local
    if {$mode eq "rc"} { extract do resistance }
    extract all
    ext2spice lvs
    if {$mode ne "lvs"} { ext2spice cthresh 0 }
    if {$mode eq "rc"} {
        extresist tolerance 10
        extresist all
        ext2spice extresist on
    }
    ext2spice -o [file join $outdir $cell.$mode.spice]
    return [file join $outdir $cell.$mode.spice]
}
