# zu/block.tcl -- the routed spine block: the configuration column of
# block/cfgcol/ (16 zuloom__cfglat_1, word lines from kit clock gates),
# built by OpenROAD-flow-scripts (sky130hd) and signed off here:
#   timing  OpenSTA on the final netlist with the kit's and our Liberty and
#           the flow's SPEF: setup, hold, each latch's closing-edge margin
#           (time borrowing read, not hidden), no pin of our cell unclocked
#           or unconstrained, no slew/cap/fanout/pulse-width violator
#   DRC     Magic drc(full) on the flattened merged GDS; the kit's KLayout
#           deck (feol, beol, offgrid) on it
#   LVS     Magic's extraction of the merged GDS against the routed netlist
#           (write_verilog -include_pwr_gnd) with the kit's and our SPICE
# `make macro` runs zu::macro.  Everything it writes lands under
# build/block/<design>/ but the short report reports/block_<design>.txt.
# Numbers (SDC, derates, RC decks, limits) come from spec.tcl only.
#
# A block is described by a dict (zu::block_design); every proc here takes
# it, so that a scratch copy of the design with other cells runs the same
# code.

# ---------------------------------------------------------------- the design

proc zu::block_spec {key} {
    if {![dict exists $zu::spec::block $key]} { error "spec.tcl: block has no '$key'" }
    return [dict get $zu::spec::block $key]
}

# The configuration column as zuloom builds it.  cell/pins: the latch and
# its pins by role (D WL RESET_B Q).  lefs, gds, spice: our cell's views;
# libs: corner -> our Liberty files at that corner.
proc zu::block_design {} {
    set name [zu::block_spec design]
    set short [zu::block_spec cell]
    set full [zu::full_name $short]
    set libs [dict create]
    foreach c [dict keys $zu::spec::corners] {
        dict set libs $c [list [file join $zu::root views [zu::spec::corner $c lib]]]
    }
    return [dict create name $name \
        src [file join $zu::root block $name] \
        work [file join $zu::root build block $name] \
        report [file join $zu::root reports block_$name.txt] \
        corner [zu::block_spec corner] rows [zu::block_spec rows] \
        cell $full pins {D D WL WL RESET_B RESET_B Q Q} \
        lefs [list [file join $zu::root views zuloom.lef]] \
        libs $libs \
        gds [list [file join $zu::root build cells $short $full.gds]] \
        spice [list [file join $zu::root cells $short $full.spice]]]
}

# Where the flow and the sign-off leave things.
proc zu::block_paths {d} {
    set w [dict get $d work]
    set n [dict get $d name]
    set res [file join $w results sky130hd $n base]
    return [dict create work $w \
        sdc [file join $w $n.sdc] flowmk [file join $w flow.mk] flowlog [file join $w flow.log] \
        results $res logs [file join $w logs sky130hd $n base] \
        gds [file join $res 6_final.gds] odb [file join $res 6_final.odb] \
        netlist [file join $res 6_final.v] spef [file join $res 6_final.spef] \
        flowsdc [file join $res 6_final.sdc] \
        signoff [file join $w signoff] summary [file join $w signoff summary.txt]]
}

proc zu::block_pin {d role} { return [dict get $d pins $role] }

# The OpenRCX deck of a corner, as spec.tcl names it, in the kit.
proc zu::block_rcx_rules {corner} {
    return [file join [zu::kit rc] [zu::spec::corner $corner rc]]
}

# The kit's Liberty of a corner, read from $PDK_ROOT.
proc zu::block_kit_lib {corner} {
    return [file join [zu::kit hd] lib [zu::spec::corner $corner kitlib]]
}

# The files the flow needs from the rest of zuloom: missing ones stop the
# run with the make target that writes them.
proc zu::block_check_views {d} {
    set miss {}
    foreach {key how} {lefs "make views" gds "make leaf" spice "the hand schematic"} {
        foreach f [dict get $d $key] {
            if {![file exists $f]} { lappend miss "$f ($how)" }
        }
    }
    foreach f [dict get $d libs [dict get $d corner]] {
        if {![file exists $f]} { lappend miss "$f (make views)" }
    }
    if {[llength $miss]} { error "block [dict get $d name]: missing [join $miss {, }]" }
}

# ---------------------------------------------------------------- SDC, flow.mk

# The block's SDC, every number from zu::spec::sdc and zu::spec::derate.
proc zu::block_sdc_text {d} {
    set s $zu::spec::sdc
    set clk [dict get $s clock_name]
    set port [dict get $s clock_port]
    set t "# [dict get $d name].sdc -- written by zu::block_sdc_text (zu/block.tcl) from spec.tcl\n"
    append t "# (zu::spec::sdc, zu::spec::derate); do not edit, edit spec.tcl.\n"
    append t "current_design [dict get $d name]\n"
    append t "create_clock -name $clk -period [dict get $s period] \[get_ports $port\]\n"
    append t "set_clock_uncertainty [dict get $s uncertainty] \[get_clocks $clk\]\n"
    append t "set_input_delay [dict get $s input_delay] -clock \[get_clocks $clk\] \[delete_from_list \[all_inputs\] \[get_ports $port\]\]\n"
    append t "set_output_delay [dict get $s output_delay] -clock \[get_clocks $clk\] \[all_outputs\]\n"
    append t "set_input_transition [dict get $s input_transition] \[all_inputs\]\n"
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
    set t "# flow.mk -- written by zu::block_flowmk_text (zu/block.tcl) from spec.tcl for\n"
    append t "# block/[dict get $d name]/config.mk; do not edit.  Corner $c.\n"
    append t "ZU_CORNER    = $c\n"
    append t "ZU_SDC       = [dict get $p sdc]\n"
    append t "ZU_RCX_RULES = [zu::block_rcx_rules $c]\n"
    append t "ZU_CELL_LEFS = [join [dict get $d lefs]]\n"
    append t "ZU_CELL_LIBS = [join [dict get $d libs $c]]\n"
    append t "ZU_CELL_GDS  = [join [dict get $d gds]]\n"
    return $t
}

proc zu::block_write_inputs {d} {
    set p [zu::block_paths $d]
    file mkdir [dict get $p work]
    zu::so_spit [dict get $p sdc] [zu::block_sdc_text $d]
    zu::so_spit [dict get $p flowmk] [zu::block_flowmk_text $d]
    return [list [dict get $p sdc] [dict get $p flowmk]]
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

# ---------------------------------------------------------------- running tools

# Run an OpenROAD-family tool (openroad or sta) on a script; the log goes to
# log.  Errors when the tool fails or its output has no ZU-DONE line.
proc zu::block_tool {tool script log} {
    zu::need_tool $tool
    set sfile [file rootname $log].tcl
    zu::so_spit $sfile "$script\nputs ZU-DONE\n"
    set rc [catch {exec $tool -no_splash -exit $sfile >& $log} err]
    set out [zu::so_slurp $log]
    if {![regexp -line {^ZU-DONE$} $out]} {
        error "$tool failed on $sfile (see $log):\n[zu::tail $out 15]"
    }
    return $out
}

# The flow: clean the previous results, run ORFS in the work folder.
proc zu::block_flow {d} {
    global env
    zu::need_tool openroad yosys klayout make
    if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
        error "block: FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder"
    }
    set p [zu::block_paths $d]
    set w [dict get $p work]
    foreach sub {results logs objects reports} { file delete -force [file join $w $sub] }
    set cores [expr {[info exists env(NUM_CORES)] && $env(NUM_CORES) ne "" ? $env(NUM_CORES) : 2}]
    set cmd [list env TMPDIR=/tmp ZU_BLOCK_BUILD=$w NUM_CORES=$cores \
        make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join [dict get $d src] config.mk]]
    set here [pwd]
    cd $w
    set rc [catch {exec {*}$cmd >& [dict get $p flowlog]} err]
    cd $here
    foreach k {gds odb netlist spef} {
        if {![file exists [dict get $p $k]]} {
            set log [zu::so_slurp [dict get $p flowlog]]
            set errs [lsort -unique [regexp -all -inline -line {\[ERROR [^\n]*} $log]]
            error "block: the flow stopped before [file tail [dict get $p $k]]: [join $errs {; }] (see [dict get $p flowlog])\n[zu::tail $log 20]"
        }
    }
    if {$rc} { error "block: the flow failed (see [dict get $p flowlog])" }
    return [dict get $p flowlog]
}

# ---------------------------------------------------------------- timing

# The OpenSTA script of one corner.  o may override libs (our Liberty
# files), sdc, spef, netlist.
proc zu::block_sta_script {d corner {o {}}} {
    set p [zu::block_paths $d]
    set o [dict merge [dict create libs [dict get $d libs $corner] sdc [dict get $p sdc] \
        spef [dict get [zu::block_spefs $d] $corner] netlist [dict get $p netlist]] $o]
    set cell [dict get $d cell]
    set s "# sign-off timing of [dict get $d name] at corner $corner (zu::block_sta_script)\n"
    append s "read_liberty [list [zu::block_kit_lib $corner]]\n"
    foreach l [dict get $o libs] { append s "read_liberty [list $l]\n" }
    append s "read_verilog [list [dict get $o netlist]]\n"
    append s "link_design [dict get $d name]\n"
    append s "read_sdc [list [dict get $o sdc]]\n"
    append s "set_propagated_clock \[all_clocks\]\n"
    append s "read_spef [list [dict get $o spef]]\n"
    append s {
puts "ZU-BEGIN check_setup"
check_setup -verbose
puts "ZU-END check_setup"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
foreach zu_w {max min} {
    puts "ZU-BEGIN endpoints $zu_w"
    report_checks -path_delay $zu_w -group_path_count 100000 -endpoint_path_count 1 -format end -digits 4 -unconstrained
    puts "ZU-END endpoints"
}
puts "ZU-BEGIN violators"
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators -digits 4
puts "ZU-END violators"
}
    append s "set zu_cell [list $cell]\n"
    append s "set zu_pins [list [dict get $d pins]]\n"
    append s {
set zu_insts [get_cells -hierarchical -filter "ref_name == $zu_cell" *]
puts "ZU-LATCHES [llength $zu_insts]"
foreach zu_i $zu_insts {
    set zu_n [get_full_name $zu_i]
    foreach zu_role {D RESET_B WL} {
        set zu_p [get_pins -of_objects $zu_i -filter "lib_pin_name == [dict get $zu_pins $zu_role]"]
        if {[llength $zu_p] != 1} { puts [list ZU-LATCH $zu_n $zu_role none none none 0]; continue }
        puts [list ZU-LATCH $zu_n $zu_role [get_full_name $zu_p] [get_property $zu_p slack_max] [get_property $zu_p slack_min] [llength [get_property $zu_p clocks]]]
    }
    set zu_d [get_pins -of_objects $zu_i -filter "lib_pin_name == [dict get $zu_pins D]"]
    puts "ZU-BEGIN latch $zu_n"
    report_checks -to $zu_d -path_delay max -format full -digits 4
    puts "ZU-END latch"
}
# One arc of our cell, as STA computes it: proof it reads our Liberty.
set zu_i [lindex [lsort [lmap zu_x $zu_insts {get_full_name $zu_x}]] 0]
if {$zu_i ne ""} {
    puts "ZU-BEGIN arc $zu_i"
    report_dcalc -from [get_pins $zu_i/[dict get $zu_pins WL]] -to [get_pins $zu_i/[dict get $zu_pins Q]] -digits 4
    puts "ZU-END arc"
}
puts "ZU-BEGIN paths"
report_checks -path_delay max -format full_clock_expanded -digits 4 -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -digits 4 -fields {slew cap fanout}
puts "ZU-END paths"
}
    return $s
}

proc zu::block_sta_run {d corner log {o {}}} {
    zu::need_tool sta
    file mkdir [file dirname $log]
    return [zu::block_tool sta [zu::block_sta_script $d $corner $o] $log]
}

# Sections "ZU-BEGIN <tag> ..." to "ZU-END" of a tool's output: list of
# {tag arg text}.
proc zu::block_sections {out} {
    set res {}
    set cur ""
    foreach line [split $out \n] {
        if {[regexp {^ZU-BEGIN (\S+) ?(.*)$} $line -> tag arg]} { set cur [list $tag $arg]; set buf {}; continue }
        if {[regexp {^ZU-END} $line] && $cur ne ""} { lappend res [list {*}$cur [join $buf \n]]; set cur ""; continue }
        if {$cur ne ""} { lappend buf $line }
    }
    return $res
}

proc zu::block_num {v} {
    if {[string is double -strict $v]} { return $v }
    return none
}

# A finite number (Tcl takes "INF", STA's unconstrained slack, as a double).
proc zu::block_finite {v} {
    return [expr {[string is double -strict $v] && ![string match -nocase *inf* $v] && ![string match -nocase *nan* $v]}]
}

# An STA log as numbers.  Keys: wns_max, wns_min (report_worst_slack),
# check_setup (its warning lines), endpoints_max / endpoints_min
# ({pin group slack}), unconstrained (endpoints in group unconstrained),
# violators (lines), latches (count), latch (name -> {D {pin max min
# clocks} RESET_B {...} WL {...} margin m borrow b slack s}), arc (the
# delays STA gives one latch's WL->Q arc, rise and fall).
proc zu::block_sta_parse {out} {
    set r [dict create wns_max none wns_min none check_setup {} endpoints_max {} endpoints_min {} \
        unconstrained {} violators {} latches 0 latch {} arc {}]
    if {[regexp -line {^worst slack max (\S+)} $out -> v]} { dict set r wns_max [zu::block_num $v] }
    if {[regexp -line {^worst slack min (\S+)} $out -> v]} { dict set r wns_min [zu::block_num $v] }
    if {[regexp -line {^ZU-LATCHES (\d+)} $out -> n]} { dict set r latches $n }
    foreach line [split $out \n] {
        if {[string match "ZU-LATCH *" $line]} {
            lassign [lrange $line 1 end] name role pin mx mn nc
            dict set r latch $name $role [dict create pin $pin max [zu::block_num $mx] min [zu::block_num $mn] clocks $nc]
        }
    }
    foreach sec [zu::block_sections $out] {
        lassign $sec tag arg text
        switch -- $tag {
            check_setup {
                foreach l [split $text \n] { if {[string trim $l] ne ""} { dict lappend r check_setup [string trim $l] } }
            }
            endpoints {
                set group ""
                foreach l [split $text \n] {
                    if {[regexp {^(?:max|min)_delay/(?:setup|hold) group (\S+)} $l -> group]} continue
                    if {[regexp {^(\S+) \(.*\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$} $l -> pin req act slack]
                        || [regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$} $l -> pin req act slack]} {
                        dict lappend r endpoints_$arg [list $pin $group [zu::block_num $slack]]
                        if {$group eq "unconstrained"} { dict lappend r unconstrained $pin }
                    }
                }
            }
            violators {
                foreach l [split $text \n] { if {[string match *VIOLATED* $l]} { dict lappend r violators [string trim $l] } }
            }
            latch {
                set slack none; set mx ""; set ac ""
                regexp -line {^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)} $text -> slack
                regexp -line {^max time borrow\s+(\S+)} $text -> mx
                regexp -line {^actual time borrow\s+(\S+)} $text -> ac
                set slack [zu::block_num $slack]
                if {$mx ne "" && $ac ne "" && [zu::block_finite $slack] && $slack >= 0} {
                    set margin [expr {$mx - $ac}]
                    set borrow $ac
                } else {
                    set margin $slack
                    set borrow 0.0
                }
                if {[dict exists $r latch $arg]} {
                    dict set r latch $arg margin $margin
                    dict set r latch $arg borrow $borrow
                    dict set r latch $arg slack $slack
                }
            }
            arc {
                dict set r arc [lmap {- v} [regexp -all -inline -line {^Delay = (\S+)} $text] {set v}]
            }
        }
    }
    return $r
}

# The slack floor: value >= spec's slack_min_ns passes.
proc zu::block_slack_verdict {what value} {
    set floor [zu::block_spec slack_min_ns]
    if {![zu::block_finite $value]} { error "$what: no finite slack ($value)" }
    if {$value < $floor} { error "$what: slack $value ns, below the floor $floor ns" }
    return "$what: slack $value ns (floor $floor ns)"
}

# The timing verdict on a parsed STA log: a list of faults, empty when met.
#  - worst setup over every endpoint but the latches' D (those borrow and
#    show 0), each latch's closing-edge margin, worst hold: >= the floor
#  - as many latches as the design has rows; each D and RESET_B constrained
#    both ways (finite setup- and hold-side slack), each WL carrying a clock
#  - check_setup -verbose silent, no unconstrained endpoint, no violator
proc zu::block_timing_faults {r rows} {
    set bad {}
    set worst [zu::block_worst_other $r]
    if {$worst eq ""} {
        lappend bad "no constrained setup endpoint besides the latches"
    } elseif {[catch {zu::block_slack_verdict "setup at [lindex $worst 0]" [lindex $worst 1]} e]} { lappend bad $e }
    foreach {k what} {wns_max "worst setup (report_worst_slack)" wns_min "worst hold"} {
        if {[catch {zu::block_slack_verdict $what [dict get $r $k]} e]} { lappend bad $e }
    }
    if {[dict get $r latches] != $rows} { lappend bad "[dict get $r latches] latches timed, the design has $rows" }
    dict for {n e} [dict get $r latch] {
        foreach role {D RESET_B} {
            if {![dict exists $e $role]} { lappend bad "$n $role: no such pin"; continue }
            foreach w {max min} {
                set v [dict get $e $role $w]
                if {![zu::block_finite $v]} { lappend bad "$n $role: unconstrained ($w slack $v)" }
            }
        }
        if {![dict exists $e WL] || [dict get $e WL clocks] < 1} { lappend bad "$n WL: no clock reaches it (unclocked)" }
        if {![dict exists $e margin]} { lappend bad "$n: no setup path to D reported"; continue }
        if {[catch {zu::block_slack_verdict "$n closing-edge margin" [dict get $e margin]} err]} { lappend bad $err }
    }
    foreach l [dict get $r check_setup] { lappend bad "check_setup: $l" }
    foreach p [lsort -unique [dict get $r unconstrained]] { lappend bad "unconstrained endpoint $p" }
    foreach l [dict get $r violators] { lappend bad "violator: $l" }
    return $bad
}

# Smallest closing-edge margin and largest borrow over the latches.
proc zu::block_latch_extremes {r} {
    set m ""; set b ""; set who ""
    dict for {n e} [dict get $r latch] {
        if {![dict exists $e margin] || ![zu::block_finite [dict get $e margin]]} continue
        if {$m eq "" || [dict get $e margin] < $m} { set m [dict get $e margin]; set who $n }
        if {$b eq "" || [dict get $e borrow] > $b} { set b [dict get $e borrow] }
    }
    return [list $m $b $who]
}

# Worst setup slack {pin slack} over the constrained endpoints other than
# the latches' D pins (those borrow and show 0; their margin is read apart).
proc zu::block_worst_other {r} {
    set dpins {}
    dict for {n e} [dict get $r latch] { if {[dict exists $e D pin]} { lappend dpins [dict get $e D pin] } }
    set w ""
    foreach e [dict get $r endpoints_max] {
        lassign $e pin group slack
        if {$group eq "unconstrained" || $pin in $dpins} continue
        if {![zu::block_finite $slack]} { return [list $pin $slack] }
        if {$w eq "" || $slack < [lindex $w 1]} { set w [list $pin $slack] }
    }
    return $w
}

# ---------------------------------------------------------------- Liberty copies

# A copy of Liberty lib where every cell_rise and cell_fall table of cell is
# multiplied by factor (the damage case: STA must see the change).
proc zu::block_lib_scale {lib cell factor out} {
    set t [zu::so_slurp $lib]
    # \x7b: the group's opening brace (a literal one would upset Tcl's brace count).
    if {![regexp -indices "cell\\s*\\(\\s*\"?${cell}\"?\\s*\\)\\s*\\x7b" $t m]} { error "no cell $cell in $lib" }
    set start [lindex $m 1]
    set depth 1; set i [expr {$start + 1}]; set n [string length $t]
    while {$depth > 0 && $i < $n} {
        set ch [string index $t $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1 }
        incr i
    }
    # body: the cell group, from its opening brace to its closing one.
    set body [string range $t $start [expr {$i - 1}]]
    set new ""; set pos 0; set tables 0
    foreach {whole vals} [regexp -all -inline -indices {(?:cell_rise|cell_fall)\s*\([^)]*\)\s*\{[^\}]*?values\s*\(([^;]*)\)\s*;} $body] {
        lassign $vals a b
        append new [string range $body $pos [expr {$a - 1}]]
        set v [string range $body $a $b]
        set q 0
        foreach num [regexp -all -inline -indices {[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?} $v] {
            append new [string range $v $q [expr {[lindex $num 0] - 1}]]
            append new [format %.10g [expr {[string range $v {*}$num] * $factor}]]
            set q [expr {[lindex $num 1] + 1}]
        }
        append new [string range $v $q end]
        set pos [expr {$b + 1}]
        incr tables
    }
    append new [string range $body $pos end]
    if {!$tables} { error "no cell_rise/cell_fall values in cell $cell of $lib" }
    zu::so_spit $out [string range $t 0 [expr {$start - 1}]]$new[string range $t $i end]
    return $tables
}

# ---------------------------------------------------------------- layout checks

# Inside Magic: drc(full) over the flattened top cell of a GDS.  Flat, so
# that an error inside a subcell counts as much as one between cells, and a
# cell's errors alone (tap rules, which the rows meet) do not.
proc zu::block_mg_drc {gds top} {
    magic::drc style drc(full)
    zu::so_read_gds $gds true
    zu::so_need_cell $top
    magic::load $top
    magic::flatten ${top}__flat
    magic::load ${top}__flat
    set r [zu::so_drc_here]
    puts "ZU-R drc [list $r]"
}

proc zu::block_drc_magic {gds top dir} {
    set gds [file normalize $gds]
    file mkdir $dir
    set out [zu::run_magic $dir [list zu::block_mg_drc $gds $top]]
    zu::so_spit [file join $dir magic_drc.log] $out
    return [dict get [zu::so_results $out] drc]
}

# A copy of a GDS with one more rectangle (microns) on layer/datatype in
# structure cell, written in plain Tcl so the damage touches nothing else.
proc zu::block_gds_add_box {in out cell layer datatype box} {
    set f [open $in rb]; set data [read $f]; close $f
    set pos 0; set n [string length $data]; set cur ""; set where -1; set dbu ""
    while {$pos + 4 <= $n} {
        binary scan $data @${pos}Sucucu len rtype -
        if {$len < 4} { error "$in: bad GDS record at byte $pos" }
        switch -- $rtype {
            3 { set dbu [expr {[zu::block_gds_real [string range $data [expr {$pos + 12}] [expr {$pos + 19}]]] * 1e6}] }
            6 { set cur [string trimright [string range $data [expr {$pos + 4}] [expr {$pos + $len - 1}]] "\0"] }
            7 { if {$cur eq $cell} { set where $pos; break } }
        }
        incr pos $len
    }
    if {$dbu eq ""} { error "$in: no UNITS record" }
    if {$where < 0} { error "$in: no structure $cell" }
    lassign $box x0 y0 x1 y1
    set xy {}
    foreach {x y} [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {
        lappend xy [expr {round($x / $dbu)}] [expr {round($y / $dbu)}]
    }
    # BOUNDARY, LAYER, DATATYPE, XY (5 points), ENDEL.
    set rec [binary format SccSccSSccSSccI10Scc 4 8 0 6 13 2 $layer 6 14 2 $datatype 44 16 3 $xy 4 17 0]
    set f [open $out wb]
    puts -nonewline $f [string range $data 0 [expr {$where - 1}]]$rec[string range $data $where end]
    close $f
    return $out
}

# A GDS II real: sign, excess-64 base-16 exponent, 56-bit fraction.
proc zu::block_gds_real {bytes} {
    binary scan $bytes cucu7 b0 m
    set mant 0.0
    foreach b $m { set mant [expr {$mant * 256.0 + $b}] }
    set v [expr {$mant / pow(2, 56) * pow(16, ($b0 & 0x7f) - 64)}]
    return [expr {$b0 & 0x80 ? -$v : $v}]
}

# ---------------------------------------------------------------- LVS

# The routed netlist with power, from the final database.
proc zu::block_write_pwr_verilog {d out} {
    set p [zu::block_paths $d]
    zu::block_tool openroad "read_db [list [dict get $p odb]]\nwrite_verilog -include_pwr_gnd [list $out]" [file rootname $out].log
    return $out
}

# netgen: extracted SPICE (layout) against the powered Verilog with the
# kit's SPICE and ours read in.  Passes only on a unique match of the top
# cell with equal pins, no property errors and no subcell that failed.
proc zu::block_netgen {d extracted pwrv report} {
    zu::need_tool netgen
    set s "set zu_c1 \[readnet spice [list $extracted]\]\n"
    append s "set zu_c2 \[readnet spice [list [zu::kit hdspice]]\]\n"
    foreach f [dict get $d spice] { append s "readnet spice [list $f] \$zu_c2\n" }
    append s "readnet verilog [list $pwrv] \$zu_c2\n"
    append s "lvs \"\$zu_c1 [dict get $d name]\" \"\$zu_c2 [dict get $d name]\" [list [zu::kit netgen]] [list $report]\n"
    set sfile [file rootname $report].netgen.tcl
    zu::so_spit $sfile $s
    file delete -force $report
    catch {exec netgen -batch source $sfile >& [file rootname $report].netgen.log} err
    if {![file exists $report]} { error "netgen wrote no $report:\n[zu::tail [zu::so_slurp [file rootname $report].netgen.log] 20]" }
    return [zu::block_lvs_parse [zu::so_slurp $report]]
}

proc zu::block_lvs_parse {text} {
    set finals [regexp -all -inline -line {^Final result:\s*(.*)$} $text]
    set final [expr {[llength $finals] ? [lindex $finals end] : "none"}]
    set match [expr {[string match "Circuits match uniquely.*" $final]}]
    # netgen words it "Property errors were found" (flat) or "match uniquely
    # with property errors" / "cells had property errors" (hierarchical).
    set props [regexp -nocase {property errors} $text]
    set pins [regexp {Cell pin lists are equivalent} $text]
    # A subcell that fails is flattened and the top may still match: count it.
    set sub [regexp -all {Netlists do not match} $text]
    return [dict create pass [expr {$match && !$props && $pins && !$sub}] final $final \
        property_errors $props pins_equivalent $pins subcell_mismatches $sub]
}

# A copy of a powered Verilog netlist where the first instance of cell has
# its D and RESET_B nets swapped (the LVS damage case).
proc zu::block_verilog_swap {d in out} {
    set t [zu::so_slurp $in]
    set cell [dict get $d cell]
    if {![regexp -indices "\\m$cell\\s+\[^;\]*;" $t m]} { error "$in: no instance of $cell" }
    set inst [string range $t {*}$m]
    set pd [zu::block_pin $d D]; set pr [zu::block_pin $d RESET_B]
    if {![regexp "\\.$pd\\(\\s*(\[^)\]*?)\\s*\\)" $inst -> nd] || ![regexp "\\.$pr\\(\\s*(\[^)\]*?)\\s*\\)" $inst -> nr]} {
        error "$in: first $cell has no .$pd() or .$pr()"
    }
    if {$nd eq $nr} { error "$in: D and RESET_B of the first $cell share a net" }
    set new [string map [list ".$pd\($nd\)" ".$pd\($nr\)" ".$pr\($nr\)" ".$pr\($nd\)"] $inst]
    zu::so_spit $out [string replace $t {*}$m $new]
    return [list $nd $nr]
}

# ---------------------------------------------------------------- sign-off

# Everything after the flow.  Writes signoff/ and the summary; returns the
# summary dict: per gate its numbers, faults and pass.
proc zu::block_signoff {d} {
    zu::need_tool sta openroad magic netgen klayout
    set p [zu::block_paths $d]
    set so [dict get $p signoff]
    file delete -force $so
    file mkdir $so
    set name [dict get $d name]
    set sum [dict create]

    # RC: the other corners extracted here with their decks.
    dict for {c spef} [zu::block_spefs $d] {
        if {$c eq [dict get $d corner]} continue
        zu::block_tool openroad [join [list \
            "read_db [list [dict get $p odb]]" \
            "define_process_corner -ext_model_index 0 X" \
            "extract_parasitics -ext_model_file [list [zu::block_rcx_rules $c]]" \
            "write_spef [list $spef]"] \n] [file join $so rcx.$c.log]
    }
    set caps [dict create]
    dict for {c spef} [zu::block_spefs $d] { dict set caps $c [format %.6f [zu::block_spef_total_c $spef]] }
    set rcbad [zu::block_rc_compare $d]
    set order [lsort -real -stride 2 -index 1 $caps]
    set want {}
    foreach k {min nom max} {
        dict for {c -} $caps { if {[string match "*.$k.*" [zu::spec::corner $c rc]]} { lappend want $c } }
    }
    if {[lmap {c -} $order {set c}] ne $want} { lappend rcbad "total C by corner {$caps}: not in the order min < nom < max of their decks" }
    dict set sum rc [dict create caps $caps faults $rcbad pass [expr {![llength $rcbad]}]]

    # SDC: ours and the flow's final one, against spec.tcl.
    set ports [zu::block_verilog_ports [dict get $p netlist] $name]
    set sdcbad {}
    foreach f [list [dict get $p sdc] [dict get $p flowsdc]] {
        foreach b [zu::block_sdc_compare [zu::block_sdc_read $f $ports] $ports] { lappend sdcbad "[file tail $f]: $b" }
    }
    dict set sum sdc [dict create faults $sdcbad pass [expr {![llength $sdcbad]}]]

    # Timing, every corner; the flow corner is the gate.
    foreach c [dict keys $zu::spec::corners] {
        set log [file join $so sta.$c.log]
        set miss {}
        foreach l [dict get $d libs $c] { if {![file exists $l]} { lappend miss $l } }
        if {[llength $miss]} {
            dict set sum sta_$c [dict create ran 0 faults [list "missing [join $miss {, }]"] pass 0]
            continue
        }
        set r [zu::block_sta_parse [zu::block_sta_run $d $c $log]]
        set faults [zu::block_timing_faults $r [dict get $d rows]]
        lassign [zu::block_latch_extremes $r] margin borrow who
        if {[zu::block_finite $margin]} { set margin [format %.4f $margin] }
        dict set sum sta_$c [dict create ran 1 log $log wns_max [dict get $r wns_max] wns_min [dict get $r wns_min] \
            worst_other [zu::block_worst_other $r] latch_margin $margin latch_borrow $borrow latch_worst $who \
            latches [dict get $r latches] unconstrained [llength [dict get $r unconstrained]] \
            check_setup [llength [dict get $r check_setup]] violators [llength [dict get $r violators]] \
            arc [dict get $r arc] faults $faults pass [expr {![llength $faults]}]]
    }

    # DRC: Magic drc(full), flat; KLayout's deck.
    set m [zu::block_drc_magic [dict get $p gds] $name [file join $so drc]]
    set mbad {}
    if {[catch {zu::signoff_drc_verdict "magic drc(full)" [dict get $m count]} e]} { lappend mbad $e }
    dict set sum drc_magic [dict create count [dict get $m count] rules [lmap rb [dict get $m rules] {lindex $rb 0}] faults $mbad pass [expr {![llength $mbad]}]]
    set k [zu::klayout_drc [dict get $p gds] $name [file join $so drc $name.lyrdb]]
    set kbad {}
    if {[catch {zu::signoff_klayout_verdict "klayout sky130A_mr.drc" [dict get $k count] [dict get $k categories]} e]} { lappend kbad $e }
    dict set sum drc_klayout [dict create count [dict get $k count] categories [dict get $k categories] \
        rules [lsort -unique [lmap it [dict get $k items] {lindex $it 0}]] faults $kbad pass [expr {![llength $kbad]}]]

    # LVS.
    set lv [file join $so lvs]
    file mkdir $lv
    set pwrv [zu::block_write_pwr_verilog $d [file join $lv $name.pwr.v]]
    zu::run_magic $lv [list zu::extract_cell [file normalize [dict get $p gds]] $name $lv lvs]
    set l [zu::block_netgen $d [file join $lv $name.lvs.spice] $pwrv [file join $lv $name.lvs.txt]]
    dict set sum lvs [dict merge $l [dict create faults [expr {[dict get $l pass] ? {} : [list "netgen: [dict get $l final]"]}]]]

    # The merge saw a GDS for every LEF cell (ours included).
    set merge [file join [dict get $p logs] 6_1_merge.log]
    set mg [expr {[file exists $merge] && [regexp {All LEF cells have matching GDS} [zu::so_slurp $merge]]}]
    dict set sum merge [dict create pass $mg faults [expr {$mg ? {} : [list "6_1_merge.log: not every LEF cell had a GDS"]}]]

    zu::so_spit [dict get $p summary] $sum
    return $sum
}

# The gates that decide `make macro`: the flow corner's timing and the
# layout checks.  The other corners' timing is reported, not gated.
proc zu::block_gates {d} {
    return [list rc sdc sta_[dict get $d corner] drc_magic drc_klayout lvs merge]
}

proc zu::block_report_text {d sum} {
    set c [dict get $d corner]
    set t "Block [dict get $d name]: [dict get $d rows] [dict get $d cell] (make macro; zu/block.tcl)\n"
    foreach corner [dict keys $zu::spec::corners] {
        set s [dict get $sum sta_$corner]
        set tag [expr {$corner eq $c ? "gate" : "reported"}]
        if {![dict get $s ran]} { append t "timing $corner ($tag): not run: [join [dict get $s faults] {; }]\n"; continue }
        append t [format "timing %s (%s): setup worst %s ns at %s; latch closing-edge margin %s ns (%s), borrow up to %s ns; hold worst %s ns; unconstrained %d, check_setup %d, violators %d; %s\n" \
            $corner $tag [lindex [dict get $s worst_other] 1] [lindex [dict get $s worst_other] 0] \
            [dict get $s latch_margin] [dict get $s latch_worst] [dict get $s latch_borrow] [dict get $s wns_min] \
            [dict get $s unconstrained] [dict get $s check_setup] [dict get $s violators] \
            [expr {[dict get $s pass] ? "met" : "NOT MET"}]]
    }
    append t [format "rc: total C %s pF\n" [join [lmap {k v} [dict get $sum rc caps] {format "%s %.4f" $k $v}] {, }]]
    append t "drc magic drc(full), flat: [dict get $sum drc_magic count] errors\n"
    append t "drc klayout sky130A_mr.drc (feol beol offgrid): [dict get $sum drc_klayout count] items, [dict get $sum drc_klayout categories] categories\n"
    append t "lvs netgen: [dict get $sum lvs final]\n"
    foreach g [zu::block_gates $d] {
        foreach f [dict get $sum $g faults] { append t "FAULT $g: $f\n" }
    }
    return $t
}

# `make macro`: inputs from spec.tcl, the flow, the sign-off, the report.
# Errors (after writing everything) when a gate fails.
proc zu::macro {} {
    return [zu::block_run [zu::block_design]]
}

# The sign-off alone, on the flow's last results: `tclsh zu/cli.tcl macro_signoff`.
proc zu::macro_signoff {} {
    return [zu::block_run [zu::block_design] 0]
}

proc zu::block_run {d {flow 1}} {
    # No sign-off of an earlier run may outlive this one.
    file delete -force [dict get [zu::block_paths $d] signoff]
    if {[catch {
        zu::block_check_views $d
        zu::block_write_inputs $d
        if {$flow} { zu::block_flow $d }
        set sum [zu::block_signoff $d]
    } err]} {
        zu::so_spit [dict get $d report] "Block [dict get $d name]: no result: [lindex [split $err \n] 0]\n"
        error $err
    }
    set text [zu::block_report_text $d $sum]
    zu::so_spit [dict get $d report] $text
    zu::so_spit [file join [dict get [zu::block_paths $d] signoff] report.txt] $text
    set failed {}
    foreach g [zu::block_gates $d] { if {![dict get $sum $g pass]} { lappend failed $g } }
    if {[llength $failed]} { error "block [dict get $d name]: gates failed: [join $failed {, }]\n$text" }
    return $text
}

# ---------------------------------------------------------------- damage helpers

# SDC text with one number moved by delta: the first line whose command is
# cmd (and, if opt is given, that has opt); the number is the one after opt,
# else the first numeric argument.  For the limits cases of the SDC gate.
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
