# zu/views/liberty.tcl -- the Liberty format: a reader (any Liberty, ours or the
# kit's) and the writer of zuloom's own libraries.  Plain tclsh.
#
# Reader API (stable; zu/views/verilog.tcl and the gates use it):
#   zu::lib::read path            -> libdict (the whole file parsed)
#   zu::lib::read_text text       -> libdict from text
#   zu::lib::kit_cell corner cell -> libdict holding one cell of the kit's
#                                    Liberty at that corner (read at run time)
#   zu::lib::cells libdict        -> cell names
#   zu::lib::table libdict cell pin related_pin timing_type table_name
#        -> dict {index_1 {..} index_2 {..} values {{row} {row} ..}}
#           index_2 is absent for 1-D tables (then values is one row).
#           Example: zu::lib::table $l zuloom__cfglat_1 Q WL rising_edge cell_rise
#           min_pulse_width: pin and related_pin are the same input.
#   zu::lib::pin_cap libdict cell pin ?capacitance|rise_capacitance|fall_capacitance?
#   zu::lib::leakage libdict cell ?when?   -> nW; no when: cell_leakage_power
#   zu::lib::leakage_states libdict cell   -> {when value when value ...}
#   zu::lib::power libdict cell pin related_pin rise_power|fall_power ?when?
#        -> table dict as above; related_pin "" for an input pin's own power;
#           when picks one of several groups of a related pin (a tri-state
#           enable's, by the data input's state)
#   zu::lib::area libdict cell
#   zu::lib::cell_attr libdict cell name
#   zu::lib::timing_groups libdict cell pin -> list of group nodes
#   zu::lib::figures libdict      -> flat {key value ...} of every attribute and
#                                    table entry, keys naming where they sit
#   zu::lib::lookup table x1 ?x2?  -> bilinear interpolation in a table dict
# Writer: zu::lib::write_file path data (data from zu::char::derive).
#
# A libdict is {name <library> root <node>}; a node is a dict
#   {type T args {..} attrs {name value ...} complex {{name {args}} ...} groups {node ...}}
# Values keep their text (quotes removed); numbers are Tcl-readable.
namespace eval zu::lib {}

proc zu::lib::read {path} {
    if {![file exists $path]} { error "zu::lib::read: no Liberty file $path" }
    set f [open $path]; set text [::read $f]; close $f
    if {[catch {zu::lib::read_text $text} lib]} { error "zu::lib::read $path: $lib" }
    return $lib
}

proc zu::lib::read_text {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set toks [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
    set i 0
    set nodes [dict get [zu::lib::parse_body $toks i] groups]
    if {[llength $nodes] != 1 || [dict get [lindex $nodes 0] type] ne "library"} {
        error "not a Liberty library (expected one library group)"
    }
    set root [lindex $nodes 0]
    return [dict create name [lindex [dict get $root args] 0] root $root]
}

# The statements of one group body, up to its closing brace (or the end of
# the text at top level), as a node; the caller fills in type and args.
proc zu::lib::parse_body {toks iVar} {
    upvar 1 $iVar i
    set node [dict create type {} args {} attrs {} complex {} groups {}]
    set n [llength $toks]
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "\}"} { incr i; break }
        if {$t eq ";"} { incr i; continue }
        set name $t
        set nx [lindex $toks [expr {$i + 1}]]
        if {$nx eq ":"} {
            # simple attribute: name : value ;   (value may span words)
            set j [expr {$i + 2}]
            set v {}
            while {$j < $n && [lindex $toks $j] ni {; \}}} {
                lappend v [string trim [lindex $toks $j] \"]
                incr j
            }
            dict set node attrs $name [join $v " "]
            set i $j
            if {[lindex $toks $i] eq ";"} { incr i }
        } elseif {$nx eq "("} {
            set j [expr {$i + 2}]
            set args {}
            while {$j < $n && [lindex $toks $j] ne ")"} {
                set a [lindex $toks $j]
                if {$a ne ","} { lappend args [string trim $a \"] }
                incr j
            }
            if {$j >= $n} { error "unclosed '(' after '$name'" }
            incr j
            if {[lindex $toks $j] eq "\{"} {
                set i [expr {$j + 1}]
                set child [zu::lib::parse_body $toks i]
                dict set child type $name
                dict set child args $args
                dict lappend node groups $child
            } else {
                dict lappend node complex [list $name $args]
                set i $j
                if {[lindex $toks $i] eq ";"} { incr i }
            }
        } else {
            error "unexpected token '$name' near token $i"
        }
    }
    return $node
}

# ---- accessors --------------------------------------------------------------

proc zu::lib::root {lib} { return [dict get $lib root] }

proc zu::lib::attr {node name {default __none__}} {
    set a [dict get $node attrs]
    if {[dict exists $a $name]} { return [dict get $a $name] }
    if {$default ne "__none__"} { return $default }
    error "no attribute '$name' in [dict get $node type] ([join [dict get $node args] ,])"
}

proc zu::lib::complex {node name} {
    foreach c [dict get $node complex] {
        if {[lindex $c 0] eq $name} { return [lindex $c 1] }
    }
    return {}
}

proc zu::lib::children {node type} {
    set out {}
    foreach g [dict get $node groups] {
        if {[dict get $g type] eq $type} { lappend out $g }
    }
    return $out
}

proc zu::lib::cells {lib} {
    set out {}
    foreach c [zu::lib::children [zu::lib::root $lib] cell] { lappend out [lindex [dict get $c args] 0] }
    return $out
}

proc zu::lib::cell {lib cell} {
    foreach c [zu::lib::children [zu::lib::root $lib] cell] {
        if {[lindex [dict get $c args] 0] eq $cell} { return $c }
    }
    error "Liberty [dict get $lib name] has no cell '$cell' (cells: [join [zu::lib::cells $lib] {, }])"
}

proc zu::lib::pin {lib cell pin} {
    set c [zu::lib::cell $lib $cell]
    set names {}
    foreach p [zu::lib::children $c pin] {
        if {[lindex [dict get $p args] 0] eq $pin} { return $p }
        lappend names [lindex [dict get $p args] 0]
    }
    error "cell $cell has no pin '$pin' (pins: [join $names {, }])"
}

proc zu::lib::timing_groups {lib cell pin} {
    return [zu::lib::children [zu::lib::pin $lib $cell $pin] timing]
}

# A table group as a dict; 1-D tables give values as one row.
proc zu::lib::table_dict {g} {
    set out {}
    foreach ix {index_1 index_2} {
        set a [zu::lib::complex $g $ix]
        if {[llength $a]} { dict set out $ix [zu::lib::numbers [lindex $a 0]] }
    }
    set rows {}
    foreach r [zu::lib::complex $g values] { lappend rows [zu::lib::numbers $r] }
    dict set out values $rows
    return $out
}

proc zu::lib::numbers {text} {
    set out {}
    foreach w [split $text ", "] { if {$w ne ""} { lappend out $w } }
    return $out
}

# sense: where two timing groups share a related pin and type (a binate
# input, as a mux's select), the timing_sense that tells them apart; empty
# takes the first.
proc zu::lib::table {lib cell pin related_pin timing_type table_name {sense {}}} {
    set seen {}
    foreach t [zu::lib::timing_groups $lib $cell $pin] {
        set rp [zu::lib::attr $t related_pin {}]
        set tt [zu::lib::attr $t timing_type combinational]
        set ts [zu::lib::attr $t timing_sense {}]
        lappend seen "$rp/$tt[expr {$ts eq "" ? "" : "/$ts"}]"
        if {$rp ne $related_pin || $tt ne $timing_type || ($sense ne "" && $ts ne $sense)} continue
        foreach g [dict get $t groups] {
            if {[dict get $g type] eq $table_name} { return [zu::lib::table_dict $g] }
        }
        error "$cell $pin: timing $related_pin $timing_type has no table '$table_name'"
    }
    error "$cell $pin: no timing arc from '$related_pin' of type '$timing_type'[expr {$sense eq "" ? "" : " ($sense)"}] (arcs: [join $seen {, }])"
}

proc zu::lib::pin_cap {lib cell pin {which capacitance}} {
    if {$which ni {capacitance rise_capacitance fall_capacitance}} {
        error "zu::lib::pin_cap: '$which' is not capacitance, rise_capacitance or fall_capacitance"
    }
    return [zu::lib::attr [zu::lib::pin $lib $cell $pin] $which]
}

proc zu::lib::leakage_states {lib cell} {
    set out {}
    foreach g [zu::lib::children [zu::lib::cell $lib $cell] leakage_power] {
        lappend out [zu::lib::attr $g when {}] [zu::lib::attr $g value]
    }
    return $out
}

proc zu::lib::leakage {lib cell {when __default__}} {
    if {$when eq "__default__"} { return [zu::lib::attr [zu::lib::cell $lib $cell] cell_leakage_power] }
    set states [zu::lib::leakage_states $lib $cell]
    if {![dict exists $states $when]} { error "$cell has no leakage state '$when' (states: [dict keys $states])" }
    return [dict get $states $when]
}

proc zu::lib::power {lib cell pin related_pin which {when {}}} {
    foreach g [zu::lib::children [zu::lib::pin $lib $cell $pin] internal_power] {
        if {[zu::lib::attr $g related_pin {}] ne $related_pin} continue
        if {$when ne "" && [zu::lib::attr $g when {}] ne $when} continue
        foreach t [dict get $g groups] {
            if {[dict get $t type] eq $which} { return [zu::lib::table_dict $t] }
        }
    }
    error "$cell $pin: no internal_power $which related to '$related_pin'"
}

proc zu::lib::area {lib cell} { return [zu::lib::attr [zu::lib::cell $lib $cell] area] }

proc zu::lib::cell_attr {lib cell name} { return [zu::lib::attr [zu::lib::cell $lib $cell] $name] }

# Linear interpolation in a 2-D table (inside the grid; clamps outside).
proc zu::lib::lookup {tbl x1 {x2 {}}} {
    set ix1 [dict get $tbl index_1]
    set vals [dict get $tbl values]
    if {![dict exists $tbl index_2]} {
        return [zu::lib::interp1 $ix1 [lindex $vals 0] $x1]
    }
    set ix2 [dict get $tbl index_2]
    set col {}
    foreach row $vals { lappend col [zu::lib::interp1 $ix2 $row $x2] }
    return [zu::lib::interp1 $ix1 $col $x1]
}

proc zu::lib::interp1 {xs ys x} {
    set n [llength $xs]
    if {$n == 1} { return [lindex $ys 0] }
    set k 0
    while {$k < $n - 2 && $x > [lindex $xs [expr {$k + 1}]]} { incr k }
    set xa [lindex $xs $k]; set xb [lindex $xs [expr {$k + 1}]]
    set ya [lindex $ys $k]; set yb [lindex $ys [expr {$k + 1}]]
    set f [expr {($x - $xa) / double($xb - $xa)}]
    set f [expr {min(1.0, max(0.0, $f))}]
    return [expr {$ya + $f * ($yb - $ya)}]
}

# ---- every figure, flat ------------------------------------------------------
# Keys name the place: groups by type and name, or, for unnamed groups, by
# the attributes that tell them apart (related_pin, timing_type, when, ...).
# Table entries get [i,j] suffixes.  Comments are not figures.
proc zu::lib::figures {lib} {
    set out {}
    zu::lib::flatten [zu::lib::root $lib] {} out
    return $out
}

proc zu::lib::node_key {node} {
    set type [dict get $node type]
    set args [dict get $node args]
    if {[llength $args] && [lindex $args 0] ne ""} { return "$type\([join $args ,]\)" }
    set id {}
    foreach a {related_pin related_output_pin timing_type timing_sense when} {
        set v [zu::lib::attr $node $a {}]
        if {$v ne ""} { lappend id "$a=$v" }
    }
    return "$type\{[join $id ,]\}"
}

proc zu::lib::flatten {node prefix outVar} {
    upvar 1 $outVar out
    set key [expr {$prefix eq "" ? [zu::lib::node_key $node] : "$prefix/[zu::lib::node_key $node]"}]
    foreach {a v} [dict get $node attrs] { zu::lib::put out "$key.$a" $v }
    foreach c [dict get $node complex] {
        lassign $c name args
        if {$name eq "values"} {
            set r 0
            foreach row $args {
                set c2 0
                foreach x [zu::lib::numbers $row] { zu::lib::put out "$key.values\[$r,$c2\]" $x; incr c2 }
                incr r
            }
        } elseif {$name in {index_1 index_2 index_3}} {
            set c2 0
            foreach x [zu::lib::numbers [lindex $args 0]] { zu::lib::put out "$key.$name\[$c2\]" $x; incr c2 }
        } else {
            # repeated complex attributes (voltage_map, define, ...) by first arg
            zu::lib::put out "$key.$name\([lindex $args 0]\)" [join [lrange $args 1 end] ,]
        }
    }
    foreach g [dict get $node groups] { zu::lib::flatten $g $key out }
}

proc zu::lib::put {outVar key value} {
    upvar 1 $outVar out
    if {[dict exists $out $key]} { error "Liberty figure '$key' appears twice: its groups cannot be told apart" }
    dict set out $key $value
}

# ---- the kit's Liberty -------------------------------------------------------
# One cell of the kit's Liberty at a corner, parsed without reading the other
# 400 cells: the header up to the first cell and that cell's block.
proc zu::lib::kit_file {corner} {
    return [file join [zu::kit hd] lib [zu::spec::corner $corner kitlib]]
}

proc zu::lib::kit_cell {corner cell} {
    set path [zu::lib::kit_file $corner]
    if {![file exists $path]} { error "nokit: no kit Liberty $path" }
    set f [open $path]; set text [::read $f]; close $f
    set first [string first "\n    cell (" $text]
    set at [string first "cell (\"$cell\")" $text]
    if {$at < 0} { error "kit Liberty [file tail $path] has no cell $cell" }
    set end [zu::lib::brace_end $text [string first "\{" $text $at]]
    set sub "[string range $text 0 $first]\n    [string range $text $at $end]\n\}\n"
    return [zu::lib::read_text $sub]
}

# Index of the brace closing the one at index open.
proc zu::lib::brace_end {text open} {
    set depth 0
    set n [string length $text]
    for {set i $open} {$i < $n} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} {
            incr depth -1
            if {$depth == 0} { return $i }
        }
    }
    error "unbalanced braces from index $open"
}

# ---- the writer ---------------------------------------------------------------------
# zuloom's Liberty for one corner from the characterization data (zu/char,
# zu::char::<kind>::derive): the kit's header conventions and units, one cell
# entry per zuloom leaf shaped like its kit peer's entry, on the peer's grid
# at this corner.  The kit cells run beside ours are not written.
proc zu::lib::write_file {path data} {
    set text [zu::lib::library_text $data]
    set f [open $path.tmp w]; puts -nonewline $f $text; close $f
    file rename -force $path.tmp $path
    return $path
}

proc zu::lib::q {s} { return "\"$s\"" }

proc zu::lib::row {xs} { return "\"[join $xs {, }]\"" }

proc zu::lib::library_name {corner} { return [file rootname [zu::spec::corner $corner lib]] }

# The cells of ours in the data, in name order, each with its group's grid.
proc zu::lib::our_cells {data} {
    set out {}
    foreach full [lsort [dict keys [dict get $data cells]]] {
        set c [dict get $data cells $full]
        if {[dict get $c kit]} continue
        lappend out $full $c [dict get $data groups [dict get $c group]]
    }
    return $out
}

# Table template names: delay and power by grid size, constraints by size.
proc zu::lib::del_template {g} { return "del_1_[llength [dict get $g slews]]_[llength [dict get $g loads]]" }
proc zu::lib::vio_template {g} { set n [llength [dict get $g cslews]]; return "vio_${n}_${n}_1" }
proc zu::lib::con_template {g} { return "constraint_[llength [dict get $g cslews]]_0_1" }

proc zu::lib::library_text {data} {
    set corner [dict get $data corner]
    set vdd [dict get $data vdd]
    set name [zu::lib::library_name $corner]
    set opc [string map {zuloom__ ""} $name]
    set th $zu::spec::thresholds
    set cells [zu::lib::our_cells $data]
    set maxslew 0.0
    set dims {}; set cdims {}
    foreach {full c g} $cells {
        set maxslew [expr {max($maxslew, [lindex [dict get $g slews] end])}]
        dict set dims [list [llength [dict get $g slews]] [llength [dict get $g loads]]] 1
        if {[llength [dict get $g cslews]]} { dict set cdims [llength [dict get $g cslews]] [dict get $g degrade_pct] }
    }
    set t ""
    append t "/* $name -- zuloom, corner $corner (model [dict get $data model], [dict get $data temp] C, $vdd V).\n"
    append t "   Written by zu::char (zu/char, zu/views/liberty.tcl); do not edit.  Cells extracted from their\n"
    append t "   layouts with capacitance (Magic), devices given sa/sb/sd of the kit's CDL, simulated in ngspice\n"
    append t "   with the kit's conventions: ideal ramp inputs, delay at [format %g [expr {100 * [dict get $th delay]}]] %, slew\n"
    append t "   [format %g [expr {100 * [dict get $th slew_lower]}]]-[format %g [expr {100 * [dict get $th slew_upper]}]] %, each cell on the index grid of its kit peer at this corner\n"
    append t "   ([join [lmap {full c g} $cells {format "%s: %s" $full [dict get $data cells $full group]}] {, }]; peers: [join [lmap {full c g} $cells {lindex [dict get $g members] 1}] {, }]).\n"
    if {[dict size $cdims]} {
        append t "   Constraints: bisection ([dict get $zu::spec::char bisect_steps] steps), violation when the delay to the output\n"
        append t "   degrades by the peer's violation_delay_degrade_pct ([join [lsort -unique [dict values $cdims]] {, }] %) (setup, recovery, pulse width) or\n"
        append t "   the output moves by more than [format %g [expr {100 * [dict get $zu::spec::char glitch_frac]}]] % of the supply (hold, removal), at the grid's smallest load.\n"
    }
    append t "*/\n"
    append t "library ([zu::lib::q $name]) \{\n"
    append t "    define(violation_delay_degrade_pct,timing,string);\n"
    append t "    technology(\"cmos\");\n"
    append t "    delay_model : \"table_lookup\";\n"
    append t "    bus_naming_style : \"%s\[%d\]\";\n"
    append t "    time_unit : \"1ns\";\n"
    append t "    voltage_unit : \"1V\";\n"
    append t "    leakage_power_unit : \"1nW\";\n"
    append t "    current_unit : \"1mA\";\n"
    append t "    pulling_resistance_unit : \"1kohm\";\n"
    append t "    capacitive_load_unit(1.0000000000, \"pf\");\n"
    append t "    revision : 1.0000000000;\n"
    append t "    default_cell_leakage_power : 0.0000000000;\n"
    append t "    default_fanout_load : 1.0000000000;\n"
    append t "    default_inout_pin_cap : 0.0000000000;\n"
    append t "    default_input_pin_cap : 0.0000000000;\n"
    append t "    default_max_transition : [zu::lib::fmt [expr {$maxslew * 1e9}]];\n"
    append t "    default_output_pin_cap : 0.0000000000;\n"
    append t "    default_leakage_power_density : 0.0000000000;\n"
    append t "    default_operating_conditions : [zu::lib::q $opc];\n"
    append t "    operating_conditions ([zu::lib::q $opc]) \{\n"
    append t "        voltage : $vdd;\n"
    append t "        process : 1.0000000000;\n"
    append t "        temperature : [dict get $data temp];\n"
    append t "        tree_type : \"balanced_tree\";\n"
    append t "    \}\n"
    foreach dim [lsort [dict keys $dims]] {
        lassign $dim n1 n2
        set seq1 [zu::lib::row [zu::lib::seq $n1]]; set seq2 [zu::lib::row [zu::lib::seq $n2]]
        append t "    power_lut_template (\"power_inputs_1\") \{\n        variable_1 : \"input_transition_time\";\n        index_1($seq1);\n    \}\n"
        append t "    power_lut_template (\"power_outputs_1\") \{\n        variable_1 : \"input_transition_time\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1($seq1);\n        index_2($seq2);\n    \}\n"
        append t "    lu_table_template (\"del_1_${n1}_${n2}\") \{\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1($seq1);\n        index_2($seq2);\n    \}\n"
    }
    foreach nc [lsort -integer [dict keys $cdims]] {
        set seqc [zu::lib::row [zu::lib::seq $nc]]
        append t "    lu_table_template (\"constraint_${nc}_0_1\") \{\n        variable_1 : \"related_pin_transition\";\n        index_1($seqc);\n    \}\n"
        append t "    lu_table_template (\"vio_${nc}_${nc}_1\") \{\n        variable_1 : \"related_pin_transition\";\n        variable_2 : \"constrained_pin_transition\";\n        index_1($seqc);\n        index_2($seqc);\n    \}\n"
    }
    foreach {vn v} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] {
        append t "    voltage_map([zu::lib::q $vn], $v);\n"
    }
    append t "    in_place_swap_mode : \"match_footprint\";\n"
    foreach {a k} {input_threshold_pct_fall delay input_threshold_pct_rise delay output_threshold_pct_fall delay output_threshold_pct_rise delay
                   slew_lower_threshold_pct_fall slew_lower slew_lower_threshold_pct_rise slew_lower
                   slew_upper_threshold_pct_fall slew_upper slew_upper_threshold_pct_rise slew_upper} {
        append t "    $a : [format %.1f [expr {100.0 * [dict get $th $k]}]];\n"
    }
    append t "    nom_process : 1.0000000000;\n"
    append t "    nom_temperature : [dict get $data temp];\n"
    append t "    nom_voltage : $vdd;\n"
    append t "    slew_derate_from_library : 1.0000000000;\n"
    foreach {full c g} $cells {
        append t [zu::lib::cell_text_[dict get $c kind] $full [dict get $c lib] $g]
    }
    append t "\}\n"
    return $t
}

proc zu::lib::seq {n} { set o {}; for {set i 1} {$i <= $n} {incr i} { lappend o $i }; return $o }

proc zu::lib::table_text {indent type template tbl {comment {}}} {
    set t ""
    if {$comment ne ""} { append t "$indent/* $comment */\n" }
    if {[dict exists $tbl scalar]} {
        # one number, Liberty's built-in scalar template
        return "$t$indent$type (\"scalar\") \{\n$indent    values([zu::lib::row [lindex [dict get $tbl values] 0]]);\n$indent\}\n"
    }
    append t "$indent$type ([zu::lib::q $template]) \{\n"
    append t "$indent    index_1([zu::lib::row [dict get $tbl index_1]]);\n"
    if {[dict exists $tbl index_2]} { append t "$indent    index_2([zu::lib::row [dict get $tbl index_2]]);\n" }
    set rows {}
    foreach r [dict get $tbl values] { lappend rows [zu::lib::row $r] }
    append t "$indent    values([join $rows ", \\\n$indent        "]);\n"
    append t "$indent\}\n"
    return $t
}

# The parts every cell entry shares: leakage states, area, footprint, the
# power pins; and an input pin's capacitances.
proc zu::lib::cell_head {cell L} {
    set t "    cell ([zu::lib::q $cell]) \{\n"
    foreach {when v} [dict get $L leakage] {
        append t "        leakage_power () \{\n            value : $v;\n            when : [zu::lib::q $when];\n        \}\n"
    }
    append t "        area : [format %.6f [dict get $L area]];\n"
    append t "        cell_footprint : [zu::lib::q [regsub {_[0-9]+$} $cell {}]];\n"
    append t "        cell_leakage_power : [dict get $L leakage_default];\n"
    return $t
}

proc zu::lib::pg_pins {} {
    set t ""
    foreach {pg type extra} {VGND primary_ground {related_bias_pin : "VNB";} VNB pwell {physical_connection : "device_layer";}
                             VPB nwell {physical_connection : "device_layer";} VPWR primary_power {related_bias_pin : "VPB";}} {
        append t "        pg_pin (\"$pg\") \{\n            pg_type : \"$type\";\n            $extra\n            voltage_name : \"$pg\";\n        \}\n"
    }
    return $t
}

# An output's common attributes after its function and internal power.
proc zu::lib::output_tail {L} {
    set t ""
    append t "            max_capacitance : [dict get $L max_capacitance];\n"
    append t "            max_transition : [dict get $L max_transition];\n"
    append t "            power_down_function : \"(!VPWR + VGND)\";\n"
    append t "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
    return $t
}

# One timing group of an output: tables (with the linear model beside each
# delay table), related pin, sense, type.
proc zu::lib::timing_text {L out rel type sense tnames template {binate 0}} {
    set t "            timing () \{\n"
    foreach tn $tnames {
        set key [list $out $rel $type $tn]
        if {$binate} { lappend key $sense }
        set comment {}
        if {[dict exists $L lin $key]} { set comment [zu::lin::text [dict get $L lin $key]] }
        append t [zu::lib::table_text "                " $tn $template [dict get $L tables $key] $comment]
    }
    append t "                related_pin : [zu::lib::q $rel];\n"
    append t "                timing_sense : [zu::lib::q $sense];\n"
    append t "                timing_type : [zu::lib::q $type];\n"
    append t "            \}\n"
    return $t
}

# The output's internal power related to one input.
proc zu::lib::output_power_text {L out rel} {
    set t "            internal_power () \{\n"
    foreach w {fall_power rise_power} {
        append t [zu::lib::table_text "                " $w power_outputs_1 [dict get $L power [list $out $rel $w]]]
    }
    append t "                related_pin : [zu::lib::q $rel];\n"
    append t "            \}\n"
    return $t
}

# A combinational cell, in the kit's form for buf_4: inputs with their
# capacitances, each output with its function, internal power per related
# input and one timing group per arc.
proc zu::lib::cell_text_combinational {cell L g} {
    set short [zu::short_name $cell]
    set t [zu::lib::cell_head $cell $L]
    append t [zu::lib::pg_pins]
    set del [zu::lib::del_template $g]
    foreach pin [lsort [zu::cell::inputs $short]] {
        set caps [dict get $L caps $pin]
        append t "        pin ([zu::lib::q $pin]) \{\n"
        append t "            capacitance : [dict get $caps capacitance];\n"
        append t "            clock : \"false\";\n"
        append t "            direction : \"input\";\n"
        append t "            fall_capacitance : [dict get $caps fall];\n"
        append t "            max_transition : [dict get $L input_max_transition];\n"
        append t "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        append t "            rise_capacitance : [dict get $caps rise];\n"
        append t "        \}\n"
    }
    foreach out [lsort [zu::cell::outputs $short]] {
        append t "        pin ([zu::lib::q $out]) \{\n"
        append t "            direction : \"output\";\n"
        append t "            function : [zu::lib::q ([zu::cell::pin $short $out function])];\n"
        set arcs [lsearch -all -inline -index 0 [zu::char::combinational::arcs $short] $out]
        foreach rel [lsort -unique [lmap a $arcs {lindex $a 1}]] { append t [zu::lib::output_power_text $L $out $rel] }
        append t [zu::lib::output_tail $L]
        foreach a $arcs {
            lassign $a - rel type sense tnames binate
            append t [zu::lib::timing_text $L $out $rel $type $sense [lsort $tnames] $del $binate]
        }
        append t "        \}\n"
    }
    append t "    \}\n"
    return $t
}

# The input pin group of a sequential cell (a latch's D, EN, RB; a clock
# gate's CLK, GATE; a flip-flop's CLK, D, RB): capacitance, clock or not,
# internal power, and the constraint and pulse-width arcs that end on it
# (arcs: the kind's pin_arcs; out: the output a pulse width relates to;
# con/vio: the constraint and violation templates; deg: the delay
# degradation).  flag: an attribute set
# "true" first (a clock gate's clock_gate_clock_pin / clock_gate_enable_pin).
proc zu::lib::input_pin_text {L pin clock arcs out con vio deg {flag {}}} {
    set caps [dict get $L caps $pin]
    set tables [dict get $L tables]
    set t "        pin ([zu::lib::q $pin]) \{\n"
    if {$flag ne ""} { append t "            $flag : \"true\";\n" }
    append t "            capacitance : [dict get $caps capacitance];\n"
    append t "            clock : [zu::lib::q [expr {$clock ? "true" : "false"}]];\n"
    append t "            direction : \"input\";\n"
    append t "            fall_capacitance : [dict get $caps fall];\n"
    append t "            internal_power () \{\n"
    foreach w {fall_power rise_power} {
        append t [zu::lib::table_text "                " $w power_inputs_1 [dict get $L power [list $pin {} $w]]]
    }
    append t "            \}\n"
    append t "            max_transition : [dict get $L input_max_transition];\n"
    append t "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
    append t "            rise_capacitance : [dict get $caps rise];\n"
    foreach a $arcs {
        lassign $a apin rel type sense tnames
        if {$apin ne $pin || $apin eq $out} continue
        append t "            timing () \{\n"
        foreach tn [lsort $tnames] {
            set tpl [expr {$type eq "min_pulse_width" ? $con : $vio}]
            append t [zu::lib::table_text "                " $tn $tpl [dict get $tables [list $pin $rel $type $tn]]]
        }
        if {$type eq "min_pulse_width"} { append t "                related_output_pin : [zu::lib::q $out];\n" }
        append t "                related_pin : [zu::lib::q $rel];\n"
        append t "                timing_type : [zu::lib::q $type];\n"
        append t "                violation_delay_degrade_pct : [zu::lib::q $deg];\n"
        append t "            \}\n"
    }
    append t "        \}\n"
    return $t
}

# A latch, in the kit's form for dlrtp_1 (pin names by role, L pins).
proc zu::lib::cell_text_latch {cell L g} {
    set P [dict get $L pins]
    set D [dict get $P D]; set EN [dict get $P EN]; set RB [dict get $P RB]; set Q [dict get $P Q]
    set tables [dict get $L tables]
    set del [zu::lib::del_template $g]; set vio [zu::lib::vio_template $g]; set con [zu::lib::con_template $g]
    set deg [format %.1f [dict get $g degrade_pct]]
    set t [zu::lib::cell_head $cell $L]
    append t "        latch (\"IQ\",\"IQ_N\") \{\n            clear : \"!$RB\";\n            data_in : \"$D\";\n            enable : \"$EN\";\n        \}\n"
    append t [zu::lib::pg_pins]
    # inputs, in the kit's order (alphabetical)
    foreach pin [lsort [list $D $EN $RB]] {
        append t [zu::lib::input_pin_text $L $pin [expr {$pin eq $EN}] [zu::char::latch::pin_arcs $P] $Q $con $vio $deg]
    }
    # the output
    append t [zu::lib::state_output_text $L $Q [list $D $EN $RB] [zu::char::latch::pin_arcs $P] $del]
    append t "    \}\n"
    return $t
}

# The output pin of a latch or flip-flop (function IQ): its internal power
# related to each pin of rels, its tail (capacitance, limits), and every arc
# of arcs that ends at it.
proc zu::lib::state_output_text {L Q rels arcs del} {
    set t "        pin ([zu::lib::q $Q]) \{\n"
    append t "            direction : \"output\";\n            function : \"IQ\";\n"
    foreach rel $rels { append t [zu::lib::output_power_text $L $Q $rel] }
    append t [zu::lib::output_tail $L]
    foreach a $arcs {
        lassign $a apin rel type sense tnames
        if {$apin ne $Q} continue
        append t [zu::lib::timing_text $L $Q $rel $type $sense [lsort $tnames] $del]
    }
    append t "        \}\n"
    return $t
}

# A flip-flop with clear, in the kit's form for dfrtp_1 (pin names by role,
# L pins): the ff group over IQ/IQ_N, pins in name order (the kit's), CLK a
# clock with its high and low pulse widths, D's setup and hold and RB's
# recovery and removal against CLK rising, RB's low pulse width; Q's
# internal power related to CLK and to RB (whose rise_power is the kit's
# scalar, L's power), CLK->Q rising_edge and RB->Q clear.
proc zu::lib::cell_text_flipflop {cell L g} {
    set P [dict get $L pins]
    set D [dict get $P D]; set CLK [dict get $P CLK]; set RB [dict get $P RB]; set Q [dict get $P Q]
    set del [zu::lib::del_template $g]; set vio [zu::lib::vio_template $g]; set con [zu::lib::con_template $g]
    set deg [format %.1f [dict get $g degrade_pct]]
    set arcs [zu::char::flipflop::pin_arcs $P]
    set t [zu::lib::cell_head $cell $L]
    append t "        ff (\"IQ\",\"IQ_N\") \{\n            clear : \"!$RB\";\n            clocked_on : \"$CLK\";\n            next_state : \"$D\";\n        \}\n"
    append t [zu::lib::pg_pins]
    foreach pin [lsort [list $CLK $D $Q $RB]] {
        if {$pin ne $Q} {
            append t [zu::lib::input_pin_text $L $pin [expr {$pin eq $CLK}] $arcs $Q $con $vio $deg]
            continue
        }
        append t [zu::lib::state_output_text $L $Q [list $CLK $RB] $arcs $del]
    }
    append t "    \}\n"
    return $t
}

# A tri-state driver, in the kit's form for ebufn_2: the output's function
# and three_state, its own capacitance, internal power per data input and,
# for the enable, one group per state of the data input (when); the data
# arc, three_state_enable and three_state_disable (with the kit's scalar
# transitions: a floating output has none).
proc zu::lib::cell_text_tristate {cell L g} {
    set short [zu::short_name $cell]
    set p [zu::char::tristate::pins $short]
    set P [dict get $L pins]
    set Z [dict get $P [dict get $p out]]; set EN [dict get $P [dict get $p en]]; set A [dict get $P [lindex [dict get $p data] 0]]
    set del [zu::lib::del_template $g]
    set t [zu::lib::cell_head $cell $L]
    append t [zu::lib::pg_pins]
    foreach pin [lsort [list $A $EN]] {
        set caps [dict get $L caps $pin]
        append t "        pin ([zu::lib::q $pin]) \{\n"
        append t "            capacitance : [dict get $caps capacitance];\n"
        append t "            clock : \"false\";\n"
        append t "            direction : \"input\";\n"
        append t "            fall_capacitance : [dict get $caps fall];\n"
        if {$pin eq $A} {
            append t "            internal_power () \{\n"
            foreach w {fall_power rise_power} {
                append t [zu::lib::table_text "                " $w power_inputs_1 [dict get $L power [list $A {} $w]]]
            }
            append t "            \}\n"
        }
        append t "            max_transition : [dict get $L input_max_transition];\n"
        append t "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        append t "            rise_capacitance : [dict get $caps rise];\n"
        append t "        \}\n"
    }
    append t "        pin ([zu::lib::q $Z]) \{\n"
    append t "            capacitance : [dict get $L out_capacitance];\n"
    append t "            direction : \"output\";\n"
    append t "            function : [zu::lib::q ([zu::cell::pin $short [dict get $p out] function])];\n"
    append t [zu::lib::output_power_text $L $Z $A]
    foreach when [list $A !$A] {
        append t "            internal_power () \{\n"
        foreach w {fall_power rise_power} {
            append t [zu::lib::table_text "                " $w power_outputs_1 [dict get $L power [list $Z $EN $w $when]]]
        }
        append t "                related_pin : [zu::lib::q $EN];\n"
        append t "                when : [zu::lib::q $when];\n"
        append t "            \}\n"
    }
    append t [zu::lib::output_tail $L]
    append t "            three_state : [zu::lib::q ([zu::cell::pin $short [dict get $p out] three_state])];\n"
    foreach a [zu::char::tristate::arcs $short] {
        lassign $a - rel type sense tnames
        append t [zu::lib::timing_text $L $Z [dict get $P $rel] $type $sense [lsort $tnames] $del]
    }
    append t "        \}\n"
    append t "    \}\n"
    return $t
}

# A latch-based clock gate, in the kit's form for dlclkp_1 (pins by role,
# L pins): the clock_gating_integrated_cell and its pin flags, a statetable
# over the internal node M0 and GCLK's state_function, CLK->GCLK, GATE's
# setup and hold against CLK rising, CLK's minimum low pulse.
proc zu::lib::cell_text_clockgate {cell L g} {
    set P [dict get $L pins]
    set CLK [dict get $P CLK]; set GATE [dict get $P GATE]; set GCLK [dict get $P GCLK]
    set tables [dict get $L tables]
    set del [zu::lib::del_template $g]; set vio [zu::lib::vio_template $g]; set con [zu::lib::con_template $g]
    set deg [format %.1f [dict get $g degrade_pct]]
    set t [zu::lib::cell_head $cell $L]
    append t "        clock_gating_integrated_cell : \"latch_posedge\";\n"
    append t [zu::lib::pg_pins]
    foreach {pin flag clock} [list $CLK clock_gate_clock_pin 1 $GATE clock_gate_enable_pin 0] {
        append t [zu::lib::input_pin_text $L $pin $clock [zu::char::clockgate::pin_arcs $P] $GCLK $con $vio $deg $flag]
    }
    append t "        pin ([zu::lib::q $GCLK]) \{\n"
    append t "            clock_gate_out_pin : \"true\";\n"
    append t "            direction : \"output\";\n"
    append t [zu::lib::output_power_text $L $GCLK $CLK]
    append t [zu::lib::output_tail $L]
    append t "            state_function : \"($CLK*M0)\";\n"
    foreach a [zu::char::clockgate::pin_arcs $P] {
        lassign $a apin rel type sense tnames
        if {$apin ne $GCLK} continue
        append t [zu::lib::timing_text $L $GCLK $rel $type $sense [lsort $tnames] $del]
    }
    append t "        \}\n"
    append t "        pin (\"M0\") \{\n            direction : \"internal\";\n            internal_node : \"M0\";\n"
    append t "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n        \}\n"
    # M0 follows GATE while CLK is low and holds while it is high
    append t "        statetable (\"$CLK $GATE\",\"M0\") \{\n"
    append t "            table : \"L L : - : L,L H : - : H,H - : - : N\";\n"
    append t "        \}\n"
    append t "    \}\n"
    return $t
}

proc zu::lib::fmt {x} { return [format %.8g $x] }
