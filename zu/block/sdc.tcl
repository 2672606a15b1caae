# zu/block/sdc.tcl -- the block's constraints, every number from spec.tcl:
# the SDC and flow.mk texts zu::macro writes for block/<design>/config.mk;
# an SDC reader (a safe interpreter whose SDC commands only record) and its
# comparison with spec.tcl, run on ours and on the flow's final SDC; the RC
# deck of every corner checked against spec.tcl (flow.mk, the extraction
# logs) and the SPEF totals; damaged SDC copies for the tests' limits
# cases.

# ---------------------------------------------------------------- SDC, flow.mk

# The block's SDC, every number from zu::spec::sdc and zu::spec::derate.
proc zu::block_sdc_text {d} {
    set s $zu::spec::sdc
    set clk [dict get $s clock_name]
    set port [dict get $s clock_port]
    set t "# [dict get $d name].sdc -- written by zu::block_sdc_text (zu/block/sdc.tcl) from spec.tcl\n"
    append t "# (zu::spec::sdc, zu::spec::derate); do not edit, edit spec.tcl.\n"
    append t "current_design [dict get $d name]\n"
    append t "create_clock -name $clk -period [dict get $s period] \[get_ports $port\]\n"
    append t "set_clock_uncertainty [dict get $s uncertainty] \[get_clocks $clk\]\n"
    append t "set_input_delay [dict get $s input_delay] -clock \[get_clocks $clk\] \[delete_from_list \[all_inputs\] \[get_ports $port\]\]\n"
    append t "set_output_delay [dict get $s output_delay] -clock \[get_clocks $clk\] \[all_outputs\]\n"
    append t [zu::sdc_rest_text]
    return $t
}

# The lines every SDC of zuloom's ends with, from spec.tcl: each input's
# transition, each output's load, max transition and fanout, the derates
# (zu::sdc_rest_faults reads them back).
proc zu::sdc_rest_text {} {
    set s $zu::spec::sdc
    set t "set_input_transition [dict get $s input_transition] \[all_inputs\]\n"
    append t "set_load [dict get $s output_load] \[all_outputs\]\n"
    append t "set_max_transition [dict get $s max_transition] \[current_design\]\n"
    append t "set_max_fanout [dict get $s max_fanout] \[current_design\]\n"
    append t "set_timing_derate -late [dict get $zu::spec::derate late]\n"
    append t "set_timing_derate -early [dict get $zu::spec::derate early]\n"
    return $t
}

# flow.mk: what config.mk takes from spec.tcl and the views.
proc zu::block_flowmk_text {d} {
    set c [dict get $d corner]
    set p [zu::block_paths $d]
    set t "# flow.mk -- written by zu::block_flowmk_text (zu/block/sdc.tcl) from spec.tcl for\n"
    append t "# block/[dict get $d name]/config.mk; do not edit.  Corner $c.\n"
    foreach {k v} [list ZU_CORNER $c ZU_SDC [dict get $p sdc] ZU_RCX_RULES [zu::block_rcx_rules $c] \
            ZU_CELL_LEFS [join [dict get $d lefs]] ZU_CELL_LIBS [join [dict get $d libs $c]] \
            ZU_CELL_GDS [join [dict get $d gds]] ZU_SYNTH_LIBS [join [zu::block_synth_libs $d]]] {
        append t [format "%-12s = %s\n" $k $v]
    }
    return $t
}

proc zu::block_write_inputs {d} {
    set p [zu::block_paths $d]
    file mkdir [dict get $p work]
    zu::so_spit [dict get $p sdc] [zu::block_sdc_text $d]
    foreach l [dict get $d libs [dict get $d corner]] s [zu::block_synth_libs $d] { zu::block_synth_lib $l $s }
    zu::so_spit [dict get $p flowmk] [zu::block_flowmk_text $d]
    return [list [dict get $p sdc] [dict get $p flowmk]]
}

# Synthesis reads a copy of our Liberty in which every three-state output is
# an inout: Yosys's `check -assert` (ORFS synth.tcl) takes two tri-state
# drivers on one track for conflicting drivers, since its Liberty reader
# ignores three_state (KIT-NOTES, "OpenROAD-flow-scripts (sky130hd)").
# Only synthesis reads the copy; every later step, and STA, reads the
# Liberty itself.
proc zu::block_synth_libs {d} {
    set w [dict get [zu::block_paths $d] work]
    return [lmap l [dict get $d libs [dict get $d corner]] {file join $w synth_[file tail $l]}]
}

proc zu::block_synth_lib {in out} {
    set t [zu::so_slurp $in]
    set res ""; set pos 0; set n 0
    foreach m [regexp -all -inline -indices {\mpin\s*\(\s*"?\w+"?\s*\)\s*\x7b} $t] {
        set open [lindex $m 1]
        if {$open < $pos} continue
        set close [zu::lib::brace_end $t $open]
        set body [string range $t $open $close]
        if {[regexp {\mthree_state\s*:} $body]} {
            if {![regsub {direction\s*:\s*"?output"?\s*;} $body {direction : "inout";} body]} {
                error "$in: a three-state pin without direction output"
            }
            incr n
        }
        append res [string range $t $pos [expr {$open - 1}]] $body
        set pos [expr {$close + 1}]
    }
    append res [string range $t $pos end]
    zu::so_spit $out $res
    return $n
}

# flow.mk read back: ZU_* name -> value.
proc zu::block_flowmk_read {path} {
    set out [dict create]
    foreach line [split [zu::so_slurp $path] \n] {
        if {[regexp {^\s*(ZU_\w+)\s*=\s*(.*?)\s*$} $line -> k v]} { dict set out $k $v }
    }
    return $out
}

# ---------------------------------------------------------------- the SDC reader

# Read an SDC (ours, or one OpenSTA's write_sdc wrote) into numbers per port,
# by running it in a safe interpreter whose SDC commands only record.  ports:
# {inputs {...} outputs {...}} (bits as "name[i]").  Result keys: clocks
# (name -> {period p ports {...}}), uncertainty (clock -> value),
# input_delay / output_delay (port -> {max v min v clock c}), input_transition
# (port -> value), load (port -> value), max_transition, max_fanout, derate
# (late/early -> value), unknown (commands the reader does not take).
proc zu::block_sdc_read {path ports} {
    set text [zu::so_slurp $path]
    variable sdc_rec [dict create clocks {} uncertainty {} input_delay {} output_delay {} \
        input_transition {} load {} max_transition {} max_fanout {} derate {} unknown {}]
    variable sdc_ports $ports
    set i [interp create -safe]
    foreach c {current_design get_ports get_clocks all_inputs all_outputs delete_from_list
               create_clock set_clock_uncertainty set_input_delay set_output_delay
               set_input_transition set_load set_max_transition set_max_fanout
               set_timing_derate set_propagated_clock set_units} {
        $i alias $c zu::block_sdc_cmd $c
    }
    $i alias unknown zu::block_sdc_cmd unknown
    set rc [catch {$i eval $text} err]
    interp delete $i
    if {$rc} { error "SDC $path: $err" }
    return $sdc_rec
}

# Object sets in the reader are lists of tagged names: port:x, clock:x, design.
proc zu::block_sdc_ports_matching {pattern} {
    variable sdc_ports
    set all [concat [dict get $sdc_ports inputs] [dict get $sdc_ports outputs]]
    if {$pattern in $all} { return [list port:$pattern] }
    set out {}
    foreach p $all { if {[string match $pattern $p]} { lappend out port:$p } }
    if {![llength $out]} { error "get_ports: no port matches '$pattern'" }
    return $out
}

proc zu::block_sdc_cmd {cmd args} {
    variable sdc_rec
    variable sdc_ports
    # Options that take a value; the others are flags.
    set valued {-name -period -clock -waveform}
    set opt [dict create]; set pos {}
    for {set k 0} {$k < [llength $args]} {incr k} {
        set a [lindex $args $k]
        if {[string match -* $a] && ![string is double -strict $a]} {
            if {$a in $valued} { dict set opt $a [lindex $args [incr k]] } else { dict set opt $a 1 }
        } else { lappend pos $a }
    }
    switch -- $cmd {
        current_design { return design }
        get_ports {
            set out {}
            foreach pat [concat {*}$pos] { lappend out {*}[zu::block_sdc_ports_matching $pat] }
            return $out
        }
        get_clocks { return [lmap c [concat {*}$pos] {string cat clock: $c}] }
        all_inputs { return [lmap p [dict get $sdc_ports inputs] {string cat port: $p}] }
        all_outputs { return [lmap p [dict get $sdc_ports outputs] {string cat port: $p}] }
        delete_from_list {
            lassign $pos from drop
            return [lmap o $from {if {$o in $drop} continue; set o}]
        }
        create_clock {
            set ports {}
            foreach o [concat {*}$pos] { lappend ports [zu::block_sdc_strip $o port] }
            set name [expr {[dict exists $opt -name] ? [dict get $opt -name] : [lindex $ports 0]}]
            dict set sdc_rec clocks $name [dict create period [dict get $opt -period] ports $ports]
        }
        set_clock_uncertainty {
            lassign $pos v objs
            foreach o $objs { dict set sdc_rec uncertainty [zu::block_sdc_strip $o clock] $v }
        }
        set_input_delay - set_output_delay {
            lassign $pos v objs
            set key [expr {$cmd eq "set_input_delay" ? "input_delay" : "output_delay"}]
            set clk [zu::block_sdc_strip [lindex [dict get $opt -clock] 0] clock]
            set which {max min}
            if {[dict exists $opt -max] && ![dict exists $opt -min]} { set which max }
            if {[dict exists $opt -min] && ![dict exists $opt -max]} { set which min }
            foreach o $objs {
                set p [zu::block_sdc_strip $o port]
                foreach w $which { dict set sdc_rec $key $p $w $v }
                dict set sdc_rec $key $p clock $clk
            }
        }
        set_input_transition {
            lassign $pos v objs
            foreach o $objs { dict set sdc_rec input_transition [zu::block_sdc_strip $o port] $v }
        }
        set_load {
            lassign $pos v objs
            foreach o $objs { dict set sdc_rec load [zu::block_sdc_strip $o port] $v }
        }
        set_max_transition - set_max_fanout {
            lassign $pos v objs
            if {$objs ne "design"} { error "$cmd on '$objs', not the design" }
            dict set sdc_rec [string range $cmd 4 end] $v
        }
        set_timing_derate {
            set kinds [dict keys $opt]
            if {[llength $kinds] != 1 || [lindex $kinds 0] ni {-late -early}} {
                error "set_timing_derate $args: only a plain -late or -early derate is read"
            }
            dict set sdc_rec derate [string range [lindex $kinds 0] 1 end] [lindex $pos 0]
        }
        set_propagated_clock - set_units { }
        unknown { dict lappend sdc_rec unknown $args }
        default { dict lappend sdc_rec unknown [concat $cmd $args] }
    }
    return ""
}

proc zu::block_sdc_strip {obj kind} {
    if {$kind eq "clock" && ![string match *:* $obj]} { return $obj }
    if {![string match $kind:* $obj]} { error "expected a $kind, got '$obj'" }
    return [string range $obj [string length $kind:] end]
}

# The ports of a module in a Verilog file (ours, ANSI, or the flow's
# netlist): {inputs {...} outputs {...}}, buses as bits name[i].
proc zu::block_verilog_ports {path module} {
    set text [regsub -all {//[^\n]*} [zu::so_slurp $path] ""]
    set text [regsub -all {/\*.*?\*/} $text ""]
    if {![regexp "module\\s+$module\\M(.*?)\\mendmodule" $text -> body]} { error "no module $module in $path" }
    set out [dict create inputs {} outputs {}]
    foreach {- dir msb lsb names} [regexp -all -inline {\m(input|output|inout)\M\s+(?:wire\s+|reg\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?([A-Za-z_][\w$]*(?:\s*,\s*(?!input|output|inout)[A-Za-z_][\w$]*)*)} $body] {
        if {$dir eq "inout"} continue
        foreach n [split [string map {" " ""} $names] ,] {
            if {$msb eq ""} { set bits [list $n] } else {
                set bits {}
                set lo [expr {min($msb, $lsb)}]; set hi [expr {max($msb, $lsb)}]
                for {set b $lo} {$b <= $hi} {incr b} { lappend bits "$n\[$b\]" }
            }
            dict lappend out ${dir}s {*}$bits
        }
    }
    foreach k {inputs outputs} { dict set out $k [lsort -unique [dict get $out $k]] }
    return $out
}

# Compare a read SDC with spec.tcl: a list of mismatches, empty when every
# number is the spec's and every port is covered.  Numbers must be equal as
# numbers (the SDC is written from spec.tcl; no tolerance).
proc zu::block_sdc_compare {rec ports} {
    set s $zu::spec::sdc
    set bad {}
    set clk [dict get $s clock_name]
    set cport [dict get $s clock_port]
    set eq {apply {{a b} {expr {[zu::block_finite $a] && $a == $b}}}}
    if {[dict keys [dict get $rec clocks]] ne [list $clk]} {
        lappend bad "clocks {[dict keys [dict get $rec clocks]]}, spec one clock '$clk'"
    } else {
        set c [dict get $rec clocks $clk]
        if {![{*}$eq [dict get $c period] [dict get $s period]]} { lappend bad "clock period [dict get $c period], spec [dict get $s period]" }
        if {[dict get $c ports] ne [list $cport]} { lappend bad "clock on {[dict get $c ports]}, spec port $cport" }
    }
    set u [expr {[dict exists $rec uncertainty $clk] ? [dict get $rec uncertainty $clk] : "none"}]
    if {![{*}$eq $u [dict get $s uncertainty]]} { lappend bad "clock uncertainty $u, spec [dict get $s uncertainty]" }
    set ins [lmap p [dict get $ports inputs] {if {$p eq $cport} continue; set p}]
    foreach {key list spk} [list input_delay $ins input_delay output_delay [dict get $ports outputs] output_delay] {
        foreach p $list {
            if {![dict exists $rec $key $p]} { lappend bad "$key: port $p has none"; continue }
            foreach w {max min} {
                set v [expr {[dict exists $rec $key $p $w] ? [dict get $rec $key $p $w] : "none"}]
                if {![{*}$eq $v [dict get $s $spk]]} { lappend bad "$key ($w) $p: $v, spec [dict get $s $spk]" }
            }
            if {[dict get $rec $key $p clock] ne $clk} { lappend bad "$key $p: against clock [dict get $rec $key $p clock], spec $clk" }
        }
    }
    lappend bad {*}[zu::sdc_rest_faults $rec $ports $eq]
    return $bad
}

# What every SDC of zuloom's holds to spec.tcl besides its clocks and
# delays, for the block's and the tile's comparisons: each input's
# transition and each output's load, max transition and fanout, the
# derates, and no command the reader does not know.  ports: dict inputs,
# outputs; eq: the command prefix that judges two numbers equal.
proc zu::sdc_rest_faults {rec ports eq} {
    set s $zu::spec::sdc
    set bad {}
    foreach {key list spk} [list input_transition [dict get $ports inputs] input_transition load [dict get $ports outputs] output_load] {
        foreach p $list {
            set v [expr {[dict exists $rec $key $p] ? [dict get $rec $key $p] : "none"}]
            if {![{*}$eq $v [dict get $s $spk]]} { lappend bad "$key $p: $v, spec [dict get $s $spk]" }
        }
    }
    foreach key {max_transition max_fanout} {
        if {![{*}$eq [dict get $rec $key] [dict get $s $key]]} { lappend bad "$key [dict get $rec $key], spec [dict get $s $key]" }
    }
    foreach w {late early} {
        set v [expr {[dict exists $rec derate $w] ? [dict get $rec derate $w] : "none"}]
        if {![{*}$eq $v [dict get $zu::spec::derate $w]]} { lappend bad "timing derate -$w $v, spec [dict get $zu::spec::derate $w]" }
    }
    foreach c [dict get $rec unknown] { lappend bad "unexpected SDC command: $c" }
    return $bad
}

# ---------------------------------------------------------------- RC decks

# The RC deck every corner uses, checked against spec.tcl: flow.mk's deck
# for the flow corner, the deck the flow's final extraction read (its log),
# and the deck of each corner's sign-off extraction (their logs).  flowmk
# and logs (corner -> log) may name copies.  Returns a list of mismatches.
# (zu::block_signoff also checks the decks' order: total C min < nom < max.)
proc zu::block_rc_compare {d {flowmk {}} {logs {}}} {
    set p [zu::block_paths $d]
    if {$flowmk eq ""} { set flowmk [dict get $p flowmk] }
    set bad {}
    set c [dict get $d corner]
    set want [zu::block_rcx_rules $c]
    set mk [zu::block_flowmk_read $flowmk]
    set got [expr {[dict exists $mk ZU_RCX_RULES] ? [dict get $mk ZU_RCX_RULES] : "none"}]
    if {$got ne $want} { lappend bad "flow.mk: corner $c deck $got, spec $want" }
    if {$logs eq ""} { set logs [zu::block_rc_logs $d] }
    dict for {corner log} $logs {
        set want [zu::block_rcx_rules $corner]
        if {![file exists $want]} { lappend bad "corner $corner: no deck $want in the kit"; continue }
        if {![file exists $log]} { lappend bad "corner $corner: no extraction log $log"; continue }
        set read [regexp -all -inline {Reading extraction model file (\S+?)\s*\.\.\.} [zu::so_slurp $log]]
        set files [lsort -unique [lmap {- f} $read {set f}]]
        if {$files ne [list $want]} { lappend bad "corner $corner: extraction read {$files}, spec $want" }
    }
    return $bad
}

# Extraction logs by corner: the flow's for the flow corner, the sign-off's
# for the others.
proc zu::block_rc_logs {d} {
    set p [zu::block_paths $d]
    set out [dict create]
    foreach c [dict keys $zu::spec::corners] {
        if {$c eq [dict get $d corner]} {
            dict set out $c [file join [dict get $p logs] 6_report.log]
        } else {
            dict set out $c [file join [dict get $p signoff] rcx.$c.log]
        }
    }
    return $out
}

# SPEF by corner (the flow's for the flow corner).
proc zu::block_spefs {d} {
    set p [zu::block_paths $d]
    set out [dict create]
    foreach c [dict keys $zu::spec::corners] {
        if {$c eq [dict get $d corner]} { dict set out $c [dict get $p spef] } else {
            dict set out $c [file join [dict get $p signoff] [dict get $d name].$c.spef]
        }
    }
    return $out
}

# Total capacitance (pF) of a SPEF: the sum of its *D_NET totals.
proc zu::block_spef_total_c {path} {
    set t [zu::so_slurp $path]
    if {![regexp {\*C_UNIT\s+(\S+)\s+(\S+)} $t -> n unit]} { error "SPEF $path: no *C_UNIT" }
    set scale [dict get {PF 1.0 FF 1e-3 NF 1e3} [string toupper $unit]]
    set sum 0.0
    foreach {- c} [regexp -all -inline -line {^\*D_NET\s+\S+\s+(\S+)} $t] { set sum [expr {$sum + $c}] }
    return [expr {$sum * $n * $scale}]
}
# ---------------------------------------------------------------- damage helpers

# A damaged copy of an SDC text, for the tests: one number moved by delta,
# on the first line whose command is cmd (and, if opt is given, that has
# opt); the number is the one after opt, else the first numeric argument.
# For the limits cases of the SDC gate.
proc zu::block_sdc_perturb {text cmd delta {opt {}}} {
    set lines [split $text \n]
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set l [lindex $lines $k]
        if {[lindex $l 0] ne $cmd || ($opt ne "" && $opt ni $l)} continue
        set words [regexp -all -inline -indices {\S+} $l]
        set at -1
        for {set j 1} {$j < [llength $words]} {incr j} {
            set w [string range $l {*}[lindex $words $j]]
            if {$opt ne ""} {
                if {$w eq $opt} { set at [expr {$j + 1}]; break }
            } elseif {[string is double -strict $w]} { set at $j; break }
        }
        if {$at < 0 || $at >= [llength $words]} continue
        lassign [lindex $words $at] a b
        set v [string range $l $a $b]
        if {![string is double -strict $v]} { error "SDC line '$l': '$v' is not a number" }
        set nv [format %.10g [expr {$v + $delta}]]
        return [join [lreplace $lines $k $k [string replace $l $a $b $nv]] \n]
    }
    error "no SDC line '$cmd[expr {$opt ne "" ? " $opt" : ""}]' with a number"
}
