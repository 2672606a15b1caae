# zu/views/verilog.tcl -- the library Verilog: every cell's functional model
# (cells/<cell>/zuloom__<cell>.v) with its specify numbers read from the tt
# Liberty, so that they are never typed and never drift from it.
#
# A cell model marks each number it wants with a tag on its specparam line:
#     specparam tpd_D_Q_rise = 0.0;  // zu:lib Q D combinational cell_rise delay
#               ^name          ^value       ^pin ^related ^timing_type ^table ^kind
# and, for a binate input (two timing groups of one type), the sense of the
# group it reads (positive_unate or negative_unate) as a last word.
# kind names the point of spec.tcl's verilog_point the number is read at
# (delay or constraint).  zu::write_verilog replaces the value and appends
# the slews and load it was read at; nothing else in the model changes.

namespace eval zu::verilog {}

# The tagged specparams of a model text: a list of dicts
# {line name value pin related type table kind}.
proc zu::verilog::tags {text} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        if {[regexp {^\s*specparam\s+(\w+)\s*=\s*([^;]+);\s*//\s*zu:lib\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+(positive_unate|negative_unate))?} \
                $line -> name value pin related type table kind sense]} {
            lappend out [dict create line $n name $name value [string trim $value] pin $pin \
                related $related type $type table $table kind $kind sense $sense]
        }
        incr n
    }
    return $out
}

# One number of a Liberty table at the stated point of its kind.  Returns
# {value <v> at <text>}, text naming the slews/load it was read at.
proc zu::verilog::point_value {libdict cell tag} {
    set kind [dict get $tag kind]
    if {![dict exists $zu::spec::verilog_point $kind]} {
        error "zu:lib tag of [dict get $tag name]: kind '$kind' is not one of [dict keys $zu::spec::verilog_point]"
    }
    set i1 [dict get $zu::spec::verilog_point $kind index_1]
    set i2 [dict get $zu::spec::verilog_point $kind index_2]
    set t [zu::lib::table $libdict $cell [dict get $tag pin] [dict get $tag related] \
        [dict get $tag type] [dict get $tag table] [dict get $tag sense]]
    set ix1 [dict get $t index_1]
    set ix2 [expr {[dict exists $t index_2] ? [dict get $t index_2] : {}}]
    set vals [dict get $t values]
    set what "$cell [dict get $tag pin]/[dict get $tag related] [dict get $tag type] [dict get $tag table]"
    if {$i1 >= [llength $ix1]} { error "$what: index_1 has [llength $ix1] entries, no \[$i1\]" }
    if {[llength $ix2]} {
        if {$i2 >= [llength $ix2]} { error "$what: index_2 has [llength $ix2] entries, no \[$i2\]" }
        set v [lindex $vals $i1 $i2]
        set at [format "index_1\[%d\]=%s index_2\[%d\]=%s" $i1 [lindex $ix1 $i1] $i2 [lindex $ix2 $i2]]
    } else {
        set v [lindex [concat {*}$vals] $i1]
        set at [format "index_1\[%d\]=%s" $i1 [lindex $ix1 $i1]]
    }
    if {![string is double -strict $v]} { error "$what: no number at the point ($at)" }
    return [list value $v at $at]
}

# A model text with every tagged value read from the Liberty.
proc zu::verilog::fill {text libdict cell} {
    set lines [split $text \n]
    set tags [zu::verilog::tags $text]
    if {![llength $tags]} { error "$cell: its model carries no zu:lib specparam tags" }
    foreach tag $tags {
        set p [zu::verilog::point_value $libdict $cell $tag]
        set line [lindex $lines [dict get $tag line]]
        # Keep the tag, drop an older "@ ..." note, then say where it was read.
        regsub {\s*@.*$} $line {} line
        regsub {=\s*[^;]+;} $line "= [format %.7g [dict get $p value]];" line
        set lines [lreplace $lines [dict get $tag line] [dict get $tag line] "$line @ [dict get $p at]"]
    }
    return [join $lines \n]
}

# A model text without its numbers: what must be equal between a cell's
# model and its copy in the library file.
proc zu::verilog::skeleton {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*specparam\s+\w+\s*=)\s*[^;]+;(\s*//\s*zu:lib\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+)} $line -> a b]} {
            set line "$a _;$b"
        }
        lappend out $line
    }
    return [join $out \n]
}

proc zu::verilog::model_file {cell} {
    return [file join [zu::cell_dir $cell] [zu::full_name $cell].v]
}

proc zu::verilog::read_text {path} {
    if {![file exists $path]} { error "no file $path" }
    set f [open $path]; set t [read $f]; close $f
    return $t
}

# The tt Liberty beside the Verilog: write_verilog reads the Liberty of the
# same views folder, so build/views/zuloom.v comes from build/views' Liberty.
proc zu::verilog::tt_lib {dir} {
    return [file join $dir [zu::spec::corner tt lib]]
}

proc zu::verilog::need_reader {} {
    if {[info commands ::zu::lib::table] eq "" || [info commands ::zu::lib::read] eq ""} {
        error "zu::write_verilog needs the Liberty reader zu::lib::read / zu::lib::table (zu/views/liberty.tcl), which is not loaded"
    }
}

# The text of the library Verilog from a Liberty file.
proc zu::verilog::library_text {libfile} {
    zu::verilog::need_reader
    if {![file exists $libfile]} { error "no tt Liberty $libfile: run the characterization (make char CORNER=tt) first" }
    set lib [zu::lib::read $libfile]
    set d [dict get $zu::spec::verilog_point delay]
    set c [dict get $zu::spec::verilog_point constraint]
    set text "// zuloom.v -- the zuloom library's Verilog, written by zu::write_verilog; do not edit.\n"
    append text "// Functional models of every cell (cells/<cell>/zuloom__<cell>.v) with specify numbers read\n"
    append text "// from [file tail $libfile]: delays at input slew index_1\[[dict get $d index_1]\], load index_2\[[dict get $d index_2]\];\n"
    append text "// constraints at index_1\[[dict get $c index_1]\], index_2\[[dict get $c index_2]\] (spec.tcl verilog_point).\n"
    append text "// Each specparam names its table and the values it was read at.\n"
    foreach cell [zu::cells] {
        set model [zu::verilog::read_text [zu::verilog::model_file $cell]]
        append text "\n// ---- [zu::full_name $cell]\n"
        append text [zu::verilog::fill $model $lib [zu::full_name $cell]]
    }
    return $text
}

# Write outdir/zuloom.v from outdir's tt Liberty.
proc zu::write_verilog {outdir} {
    set text [zu::verilog::library_text [zu::verilog::tt_lib $outdir]]
    file mkdir $outdir
    set path [file join $outdir zuloom.v]
    set f [open $path.tmp w]; puts -nonewline $f $text; close $f
    file rename -force $path.tmp $path
    return $path
}

# Relative agreement of a specify number with its Liberty number
# (spec.tcl limits specify_rel): |v - lib| <= rel * |lib|.
proc zu::verilog::agrees {value libvalue} {
    set rel [dict get $zu::spec::limits specify_rel]
    return [expr {abs($value - $libvalue) <= $rel * abs($libvalue)}]
}

# Check a library Verilog file against a Liberty file: every tagged number of
# every cell agrees with its table at the stated point.  Returns one line a
# number; raises an error listing every disagreement.
proc zu::verilog::check {vfile libfile} {
    zu::verilog::need_reader
    set lib [zu::lib::read $libfile]
    set text [zu::verilog::read_text $vfile]
    set rows {}
    set bad {}
    foreach cell [zu::cells] {
        set body [zu::verilog::module_text $text [zu::full_name $cell]]
        set tags [zu::verilog::tags $body]
        if {![llength $tags]} { lappend bad "[zu::full_name $cell]: no tagged specparams in $vfile" }
        foreach tag $tags {
            set p [zu::verilog::point_value $lib [zu::full_name $cell] $tag]
            set v [dict get $tag value]
            set l [dict get $p value]
            set row [format "%s %s = %s, Liberty %s (%s)" [zu::full_name $cell] [dict get $tag name] $v $l [dict get $p at]]
            if {![string is double -strict $v] || ![zu::verilog::agrees $v $l]} {
                lappend bad "$row -- disagrees beyond specify_rel [dict get $zu::spec::limits specify_rel]"
            }
            lappend rows $row
        }
    }
    if {[llength $bad]} { error [join $bad \n] }
    return [join $rows \n]
}

# The part of a library file that belongs to one cell: from its "// ---- "
# marker to the next.
proc zu::verilog::module_text {text full} {
    set start [string first "// ---- $full\n" $text]
    if {$start < 0} { error "no model of $full in the library Verilog" }
    set end [string first "\n// ---- " $text [expr {$start + 1}]]
    if {$end < 0} { set end [string length $text] }
    return [string range $text $start $end]
}

# The datasheet's line on the Verilog's numbers: where in the tt Liberty they
# were read, in slews and load.
proc zu::verilog::point_text {libfile cell} {
    zu::verilog::need_reader
    set lib [zu::lib::read $libfile]
    set full [zu::full_name $cell]
    set text [zu::verilog::read_text [zu::verilog::model_file $cell]]
    set seen {}
    foreach tag [zu::verilog::tags $text] {
        set kind [dict get $tag kind]
        if {[dict exists $seen $kind]} continue
        dict set seen $kind [dict get [zu::verilog::point_value $lib $full $tag] at]
    }
    set out "Verilog (views/zuloom.v) specify numbers: [file tail $libfile]"
    dict for {kind at} $seen { append out ", ${kind}s at $at" }
    return $out
}
