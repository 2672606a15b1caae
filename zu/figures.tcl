# zu/figures.tcl -- the one list of figures not yet met.
# reports/unmet.txt holds one row a figure:  <cell> <figure> <target>  # note
# A figure that misses its target passes its test only while its row is in
# that list; a row whose figure is met fails (the row must go).  Nothing else
# may hold a check back, and no release is cut while the list holds a row.
# The figures themselves stand in each cell's definition (zu/cell.tcl).
proc zu::unmet_file {} { return [file join $zu::root reports unmet.txt] }

# The rows of the list: {cell figure target note line} each.  A row is read
# as words, never as a Tcl list, so that no character in a note (an
# unbalanced quote or brace) can stop a reader; a row without three words
# before its note is returned as {{} {} {} <text> <line>} for the gate that
# refuses malformed rows.
proc zu::unmet_rows {{path {}}} {
    if {$path eq ""} { set path [zu::unmet_file] }
    set rows {}
    if {![file exists $path]} { return $rows }
    set f [open $path]
    set n 0
    foreach line [split [read $f] \n] {
        incr n
        if {[string trim $line] eq ""} continue
        set hash [string first # $line]
        set head [string trim [expr {$hash < 0 ? $line : [string range $line 0 [expr {$hash - 1}]]}]]
        set note [expr {$hash < 0 ? "" : [string trim [string range $line [expr {$hash + 1}] end]]}]
        if {$head eq ""} continue
        if {[regexp {^(\S+)\s+(\S+)\s+(\S+)$} $head -> c fig target]} {
            lappend rows [list $c $fig $target $note $n]
        } else {
            lappend rows [list {} {} {} $line $n]
        }
    }
    close $f
    return $rows
}

# Is {cell figure target} a row of the list?
proc zu::unmet_listed {cell name target} {
    foreach r [zu::unmet_rows] {
        if {[lrange $r 0 2] eq [list $cell $name $target]} { return 1 }
    }
    return 0
}

# Check one figure: cmp is <= or >=; target is a number, or `peer` with the
# peer's value given as value.  Returns "met" or "unmet (listed)" and
# raises an error for an unlisted miss or a listed figure that is met.
proc zu::figure {cell name measured cmp target {value {}}} {
    if {$cmp ni {<= >=}} { error "zu::figure: comparison '$cmp' is not <= or >=" }
    set against [expr {$value eq "" ? $target : $value}]
    if {![string is double -strict $measured] || ![string is double -strict $against]} {
        error "zu::figure $cell $name: '$measured' against '$against' is not a comparison of numbers"
    }
    set ok [expr "\$measured $cmp \$against"]
    set listed [zu::unmet_listed $cell $name $target]
    set text [format "%s %s: measured %s, target %s %s%s" $cell $name $measured $cmp $target \
        [expr {$value eq "" ? "" : " ($value)"}]]
    if {$ok && $listed} { error "$text -- met, but still listed in reports/unmet.txt: remove the row" }
    if {!$ok && !$listed} { error "$text -- missed, and not in reports/unmet.txt" }
    if {$ok} { return "met" }
    return "unmet (listed)"
}

# One figure of a cell's definition, measured: sites from the layout's box,
# the rest from the tt characterization (results of zu::char, ours and the
# peer from the same run; figures in ps and fF).  Returns the verdict line;
# the error of zu::figure on an unlisted miss or a listed met figure.
proc zu::cell_figure {cell name {results {}}} {
    set f [dict get [zu::cell::figures $cell] $name]
    set cmp [expr {[lindex $f 0] eq "max" ? "<=" : ">="}]
    set target [lindex $f 1]
    set opts [lrange $f 2 end]
    if {$name eq "sites"} {
        set files [zu::signoff_files $cell]
        lassign [zu::signoff_cell_box [dict get $files gds] [zu::full_name $cell]] x1 y1 x2 y2
        set sites [expr {($x2 - $x1) / $zu::tpl::site}]
        if {abs($sites - round($sites)) > 1e-6} { error "$cell is [expr {$x2 - $x1}] um wide: [format %.4f $sites] sites, not a whole number" }
        return "[zu::figure $cell sites [expr {round($sites)}] $cmp $target]: [expr {round($sites)}] sites, target $cmp $target"
    }
    if {$results eq ""} { set results [zu::char::results tt] }
    set full [zu::full_name $cell]
    set ours [zu::cell_figure_value $cell [dict get $results cells $full lib] [dict get $opts measure]]
    set peer [zu::cell_figure_value $cell [dict get $results cells [zu::cell::peer $cell] lib] [dict get $opts measure]]
    set value [expr {$target eq "peer" ? $peer : ""}]
    return "[zu::figure $cell $name $ours $cmp $target $value]: ours $ours, [zu::cell::peer $cell] $peer (tt, same run)"
}

# A measure of a cell's characterized Liberty data (lib, with its role ->
# pin map): {delay <pin> <related> <type> <table>} at the report point in
# ps, {cap <pin>} the larger of rise and fall in fF ({cap <pin> rise|fall}
# the one edge).  Pins are the zuloom
# cell's (cell); the peer's are found through the roles they share.
proc zu::cell_figure_value {cell L measure} {
    set P [dict get $L pins]
    switch -- [lindex $measure 0] {
        delay {
            # a binate input's two arcs (keys with a sense) count by the
            # slower: the figure holds for both
            lassign $measure - pin rel type tn
            set key [list [dict get $P [zu::char::role_of $cell $pin]] [dict get $P [zu::char::role_of $cell $rel]] $type $tn]
            set vals {}
            dict for {k t} [dict get $L tables] {
                if {[lrange $k 0 3] eq $key} { lappend vals [zu::charreport::at $t] }
            }
            if {![llength $vals]} { error "no table $key" }
            return [format %.1f [expr {1000 * [tcl::mathfunc::max {*}$vals]}]]
        }
        cap {
            # {cap <pin>}: the larger of rise and fall; {cap <pin> rise|fall}: that one
            set c [dict get $L caps [dict get $P [zu::char::role_of $cell [lindex $measure 1]]]]
            switch -- [lindex $measure 2] {
                ""   { return [format %.2f [expr {1000 * max([dict get $c rise], [dict get $c fall])}]] }
                rise - fall { return [format %.2f [expr {1000 * [dict get $c [lindex $measure 2]]}]] }
                default { error "figure measure {$measure}: the edge is rise or fall" }
            }
        }
        energy {
            # an energy of the report point (a clock gate's cycle), fJ
            return [format %.2f [expr {1000 * [dict get $L energy [lindex $measure 1]]}]]
        }
        default { error "figure measure '[lindex $measure 0]' is not delay, cap or energy" }
    }
}
