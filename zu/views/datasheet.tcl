# zu/views/datasheet.tcl -- a cell's one-page datasheet (cells/<cell>/README.md)
# and its layout picture, made from the views and the characterization report
# so that every figure on it is read from a run's output, never typed.

# A cell's layout picture, drawn from its built GDS (or the given one) into
# cells/<cell>/<cell>.png (or the given path).
proc zu::picture {cell {png {}} {gds {}}} {
    global env
    if {$gds eq ""} { set gds [file join [zu::build_dir cells $cell] [zu::full_name $cell].gds] }
    if {![file exists $gds]} { error "no layout for $cell: run `make leaf CELL=$cell` first" }
    set py [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    if {$png eq ""} { set png [file join [zu::cell_dir $cell] $cell.png] }
    exec $py [file join $zu::root zu views picture.py] $gds [zu::full_name $cell] $png
    return $png
}

# The figures section of a cell's datasheet, between the two markers below in
# cells/<cell>/README.md; the prose around it is not generated.  Figures
# come from the characterization report of the tt corner (our cell and its
# kit peer in the same ngspice run) and from the LEF.
namespace eval zu::datasheet {
    variable end   "<!-- end of figures -->"
}

# The opening marker of a cell's figures, in its datasheet and in the
# library's README alike.
proc zu::datasheet::begin {cell} {
    return "<!-- figures of $cell: written by zu::datasheet from reports/char_tt.txt; do not edit -->"
}

# The text between a cell's markers in a file, or an error.
proc zu::datasheet::current {cell path} {
    set f [open $path]; set text [read $f]; close $f
    set begin [zu::datasheet::begin $cell]
    set a [string first $begin $text]
    set b [string first $zu::datasheet::end $text $a]
    if {$a < 0 || $b < $a} { error "$path lacks the figure markers of $cell" }
    return [list $text [expr {$a + [string length $begin]}] $b]
}

# Where a cell's figures stand: its datasheet and the library's README.
proc zu::datasheet::files {cell} {
    return [list [file join [zu::cell_dir $cell] README.md] [file join $zu::root README.md]]
}

proc zu::datasheet::section {cell {report {}}} {
    if {$report eq ""} { set report [file join $zu::root reports char_tt.txt] }
    if {![file exists $report]} { error "no characterization report $report: run `make char CORNER=tt`" }
    set f [open $report]; set lines [split [read $f] \n]; close $f
    set full [zu::full_name $cell]
    set peer [zu::cell::peer $cell]
    # The cell's section: from its "== <cell> beside <peer>" line to the next.
    set top [lsearch -regexp $lines "^== $full beside "]
    if {$top < 0} { error "$report has no section for $full" }
    set bottom [lsearch -start [expr {$top + 1}] -regexp $lines {^(== |Calibration: )}]
    if {$bottom < 0} { set bottom [llength $lines] }
    set sec [lrange $lines $top [expr {$bottom - 1}]]
    # The figure table: the header row names the cells in columns.
    set head [lsearch -regexp $sec {^\s+figure\s}]
    if {$head < 0} { error "$report has no figure table for $full" }
    # Columns are set apart by two or more spaces (a figure's name and a
    # value may hold single ones).
    set split {apply {{line} {
        set out {}
        foreach w [regexp -all -inline {\S+(?: \S+)*} [string trim $line]] { lappend out $w }
        return $out
    }}}
    set cols [lrange [{*}$split [lindex $sec $head]] 1 end-1]
    if {$cols ne [list $full $peer]} { error "$report: the table of $full has columns {$cols}, not {$full $peer}" }
    set out [list "| figure | $full | $peer | unit |" "|---|---:|---:|---|"]
    for {set k [expr {$head + 1}]} {$k < [llength $sec]} {incr k} {
        set line [lindex $sec $k]
        if {![regexp {^  \S} $line]} break
        set words [{*}$split $line]
        if {[llength $words] != 4} { error "$report: cannot read the row '$line'" }
        lassign $words name ours theirs unit
        lappend out "| $name | $ours | $theirs | $unit |"
    }
    set conditions {}
    foreach line [lrange $sec 1 [expr {$head - 1}]] {
        if {[string trim $line] ne ""} { lappend conditions [string trim $line] }
    }
    # The calibration of the peer: its closing line in the calibration part.
    set at [lsearch -exact $lines "$peer:"]
    set cal [expr {$at < 0 ? -1 : [lsearch -start $at -regexp $lines {delays, transitions and pin capacitances together}]}]
    if {$cal < 0} { error "$report has no calibration of $peer" }
    set corner [lindex $lines 0]
    # Size from the library LEF, in sites of the template.
    set macros [zu::lef_macros [file join $zu::root views zuloom.lef]]
    if {![dict exists $macros $full]} { error "views/zuloom.lef has no MACRO $full" }
    lassign [dict get $macros $full size] w h
    set size [format "Size: %d sites, %.2f x %.2f um (views/zuloom.lef)." [expr {round($w / $zu::tpl::site)}] $w $h]
    return [join [list $size "" \
        "From [zu::datasheet::report_name $report]: [string trim $corner]; both cells extracted from their layouts the same way (capacitance, kit stress parameters) and simulated in the same ngspice run." \
        "" {*}$out "" \
        [join $conditions " "] "" \
        "Calibration of the characterizer, our $peer against the kit's own Liberty: [string trim [lindex $lines $cal]]." \
        "" [zu::datasheet::corners [file dirname $report]] \
        ] \n]
}

# A report named as the run that wrote it: its path in the repository and
# the command (`make char CORNER=<corner>`, zu::char), so that every figure
# the datasheets show names its run.
proc zu::datasheet::report_name {report} {
    set path [file normalize $report]
    set root [file normalize $zu::root]
    if {[string first $root/ $path] == 0} { set path [string range $path [string length $root/] end] }
    if {![regexp {^char_([a-z]+)\.txt$} [file tail $report] -> corner]} { error "$report is not a characterization report (char_<corner>.txt)" }
    return "$path, written by `make char CORNER=$corner` (or `make views`)"
}

# Which models each corner uses and the calibration it reached (every kit
# peer's delays and transitions against the kit's own Liberty), from the
# corners' reports in dir: a table for the datasheets and the README, under
# a line naming the reports and the runs that wrote them.
proc zu::datasheet::corners {dir} {
    set names [lmap c [dict keys $zu::spec::corners] {file tail [file join $dir char_$c.txt]}]
    set root [file normalize $zu::root]
    set where [file normalize $dir]
    if {[string first $root/ $where] == 0} { set where [string range $where [string length $root/] end] }
    set out [list "Models and calibration of each corner, from $where/[join $names {, }] (`make char CORNER=<corner>`, or `make views` for every corner):" ""]
    lappend out "| corner | models | calibration: every peer's delays and transitions, median \\|err\\| |" "|---|---|---:|"
    foreach corner [dict keys $zu::spec::corners] {
        set path [file join $dir char_$corner.txt]
        if {![file exists $path]} { error "no characterization report $path" }
        set f [open $path]; set text [read $f]; close $f
        if {![regexp -line {^Models: (.*)$} $text -> models]} { error "$path names no models" }
        if {![regexp -line {every peer: delays and transitions \(the calibration gate\): median \|err\| ([0-9.]+) %} $text -> med]} { error "$path has no calibration of delays and transitions" }
        lappend out "| $corner | $models | $med % |"
    }
    return [join $out \n]
}

# Rewrite the cell's figures in place in each file that shows them.
proc zu::datasheet {cell {report {}}} {
    set section [zu::datasheet::section $cell $report]
    foreach path [zu::datasheet::files $cell] {
        lassign [zu::datasheet::current $cell $path] text a b
        set f [open $path w]
        puts -nonewline $f "[string range $text 0 [expr {$a - 1}]]\n$section\n[string range $text $b end]"
        close $f
    }
    return [join [zu::datasheet::files $cell] \n]
}

# The clock pins of the library beside their kit peers' (the
# specification's clock-pin-c): for every cell with a clock input (its
# definition's pins, use clock), the report's "pin cap <pin> rise/fall" row,
# ours and the peer's from the same ngspice run.  A cell with a clock input
# whose report section lacks that row is an error.
proc zu::datasheet::clock_pins {report} {
    if {![file exists $report]} { error "no characterization report $report: run `make char CORNER=tt`" }
    set rows [zu::datasheet::report_rows $report]
    set out [list "Clock-pin capacitance beside the kit's, from [zu::datasheet::report_name $report]; each cell and its peer simulated in the same ngspice run:" "" \
        "| cell | clock pin | ours rise/fall | kit peer | peer rise/fall | unit |" "|---|---|---:|---|---:|---|"]
    set n 0
    foreach cell [zu::cells] {
        foreach pin [zu::cell::inputs $cell] {
            if {[zu::cell::pin $cell $pin use] ne "clock"} continue
            set full [zu::full_name $cell]
            set at [lsearch -exact -index 0 $rows "$full: pin cap $pin rise/fall"]
            if {$at < 0} { error "$report has no row 'pin cap $pin rise/fall' of $full" }
            lassign [lindex $rows $at] - unit nums
            if {[llength $nums] != 4} { error "$report: the row 'pin cap $pin rise/fall' of $full holds [llength $nums] numbers, not 4" }
            lassign $nums r f pr pf
            lappend out "| $cell | $pin | $r/$f | [zu::cell::peer $cell] | $pr/$pf | $unit |"
            incr n
        }
    }
    if {!$n} { error "no cell has a clock input" }
    return [join $out \n]
}

# Replace the text between a README block's markers (name: corners, clock
# pins) with body.
proc zu::datasheet::readme_block {text name body} {
    set begin "<!-- $name: written by zu::datasheets from reports/char_*.txt; do not edit -->"
    set end "<!-- end of $name -->"
    set a [string first $begin $text]; set b [string first $end $text]
    if {$a < 0 || $b < $a} { error "README.md lacks the $name markers" }
    return "[string range $text 0 [expr {$a + [string length $begin] - 1}]]\n$body\n[string range $text $b end]"
}

# The text between a README block's markers, as it stands.
proc zu::datasheet::readme_shown {name} {
    set f [open [file join $zu::root README.md]]; set text [read $f]; close $f
    set begin "<!-- $name: written by zu::datasheets from reports/char_*.txt; do not edit -->"
    set end "<!-- end of $name -->"
    set a [string first $begin $text]; set b [string first $end $text]
    if {$a < 0 || $b < $a} { error "README.md lacks the $name markers" }
    return [string trim [string range $text [expr {$a + [string length $begin]}] [expr {$b - 1}]]]
}

# Every cell's picture and figures, and the README's tables of corners and
# clock pins (the `views` target ends with this).
proc zu::datasheets {} {
    set out {}
    set readme [file join $zu::root README.md]
    set f [open $readme]; set text [read $f]; close $f
    set text [zu::datasheet::readme_block $text corners [zu::datasheet::corners [file join $zu::root reports]]]
    set text [zu::datasheet::readme_block $text "clock pins" [zu::datasheet::clock_pins [file join $zu::root reports char_tt.txt]]]
    set f [open $readme w]; puts -nonewline $f $text; close $f
    foreach cell [zu::cells] {
        zu::picture $cell
        lappend out [zu::datasheet $cell]
    }
    return [join $out \n]
}

# The figure table of a characterization report as {figure unit {numbers}}
# rows, for comparing a committed report with a regenerated one.
proc zu::datasheet::report_rows {report} {
    set f [open $report]; set lines [split [read $f] \n]; close $f
    set rows {}
    set intable 0
    set section {}
    foreach line $lines {
        if {[regexp {^== (\S+) beside} $line -> section]} { set intable 0; continue }
        if {[regexp {^\s+figure\s} $line]} { set intable 1; continue }
        if {!$intable} continue
        if {![regexp {^  \S} $line]} { set intable 0; continue }
        set words [regexp -all -inline {\S+(?: \S+)*} [string trim $line]]
        set nums [regexp -all -inline {[-+]?[0-9]+(?:\.[0-9]+)?} [join [lrange $words 1 end-1] " "]]
        lappend rows [list "$section: [lindex $words 0]" [lindex $words end] $nums]
    }
    if {![llength $rows]} { error "$report has no figure table" }
    return $rows
}

# Faults between two reports' figure tables: the same rows and units, and
# each number within the Liberty rebuild tolerance of its kind
# (zu::libcmp::within, in the Liberty's units); an area must be equal.
proc zu::datasheet::compare_reports {a b} {
    set kinds {ps {time 1e-3} fF {capacitance 1e-3} fJ {energy 1e-3} pW {leakage 1e-3} um2 {other 1.0}}
    set ra [zu::datasheet::report_rows $a]; set rb [zu::datasheet::report_rows $b]
    if {[llength $ra] != [llength $rb]} { return [list "rows: [llength $ra] against [llength $rb]"] }
    set faults {}
    foreach x $ra y $rb {
        lassign $x name unit na; lassign $y nameb unitb nb
        if {$name ne $nameb || $unit ne $unitb || [llength $na] != [llength $nb]} {
            lappend faults "row '$name' ($unit) against '$nameb' ($unitb)"; continue
        }
        if {![dict exists $kinds $unit]} { lappend faults "row '$name': no tolerance for unit $unit"; continue }
        lassign [dict get $kinds $unit] kind scale
        foreach u $na v $nb {
            if {![zu::libcmp::within $kind [expr {$u * $scale}] [expr {$v * $scale}]]} {
                lappend faults "$name: $u against $v $unit"
            }
        }
    }
    return $faults
}
