# zu/figures.tcl -- the one list of figures not yet met.
# reports/unmet.txt holds one row a figure:  <cell> <figure> <target>  # note
# A figure that misses its target passes its test only while its row is in
# that list; a row whose figure is met fails (the row must go).  Nothing else
# may hold a check back, and no release is cut while the list holds a row.
proc zu::unmet_file {} { return [file join $zu::root reports unmet.txt] }

proc zu::unmet_rows {} {
    set rows {}
    if {![file exists [zu::unmet_file]]} { return $rows }
    set f [open [zu::unmet_file]]
    foreach line [split [read $f] \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        lappend rows [lrange $line 0 2]
    }
    close $f
    return $rows
}

# Check one figure: cmp is <= or >=; returns "met" or "unmet (listed)" and
# raises an error for an unlisted miss or a listed figure that is met.
proc zu::figure {cell name measured cmp target} {
    set ok [expr "\$measured $cmp \$target"]
    set listed [expr {[list $cell $name $target] in [zu::unmet_rows]}]
    set text [format "%s %s: measured %s, target %s %s" $cell $name $measured $cmp $target]
    if {$ok && $listed} { error "$text -- met, but still listed in reports/unmet.txt: remove the row" }
    if {!$ok && !$listed} { error "$text -- missed, and not in reports/unmet.txt" }
    if {$ok} { return "met" }
    return "unmet (listed)"
}
