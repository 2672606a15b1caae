# The routed block's constraints against spec.tcl: the SDC zu::macro wrote
# and the one the flow ended with (clock, uncertainty, IO delays, input
# transition, load, max transition, max fanout, derates), and the RC deck of
# every corner.  Reads what `make macro` left under build/block/; a missing
# file fails.  Each number has a case just over and just under it that must
# fail the same comparison.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set blk [zu::block_design]
set bp [zu::block_paths $blk]
set bname [dict get $blk name]
set scratch [zu::build_dir tests block_spec]

# The ports every SDC number must cover: the block's own Verilog.
proc block_spec_ports {} {
    global blk
    return [zu::block_verilog_ports [file join [dict get $blk src] [dict get $blk name].v] [dict get $blk name]]
}

# Compare an SDC text (written to a scratch file) with spec.tcl.
proc block_spec_cmp {text name} {
    global scratch
    set f [zu::so_spit [file join $scratch $name.sdc] $text]
    set ports [block_spec_ports]
    return [zu::block_sdc_compare [zu::block_sdc_read $f $ports] $ports]
}

test block-spec-ports "the routed netlist has the block's ports" -body {
    set a [block_spec_ports]
    set b [zu::block_verilog_ports [dict get $bp netlist] $bname]
    list [expr {$a eq $b}] [llength [dict get $a inputs]] [llength [dict get $a outputs]]
} -result {1 22 4}

test block-spec-sdc-1 "the SDC zu::macro wrote is the writer's text from today's spec.tcl" -body {
    expr {[zu::so_slurp [dict get $bp sdc]] eq [zu::block_sdc_text $blk]}
} -result 1

test block-spec-sdc-2 "the written SDC matches spec.tcl on every number and port" -body {
    block_spec_cmp [zu::so_slurp [dict get $bp sdc]] written
} -result {}

test block-spec-sdc-3 "the flow's final SDC (write_sdc) matches spec.tcl" -body {
    set ports [block_spec_ports]
    zu::block_sdc_compare [zu::block_sdc_read [dict get $bp flowsdc] $ports] $ports
} -result {}

# Limits cases: each number one step (0.0001, the last digit write_sdc
# prints) over and under spec, in a copy of the written SDC.
set sdc_cases {
    period           create_clock          -period  {clock period}
    uncertainty      set_clock_uncertainty {}       {clock uncertainty}
    input_delay      set_input_delay       {}       {input_delay (max)}
    output_delay     set_output_delay      {}       {output_delay (max)}
    input_transition set_input_transition  {}       {input_transition}
    load             set_load              {}       {load}
    max_transition   set_max_transition    {}       {max_transition}
    max_fanout       set_max_fanout        {}       {max_fanout}
    derate_late      set_timing_derate     -late    {timing derate -late}
    derate_early     set_timing_derate     -early   {timing derate -early}
}
foreach {key cmd opt says} $sdc_cases {
    foreach {side delta} {over 0.0001 under -0.0001} {
        test block-spec-limit-$key-$side "SDC $key $side spec by $delta fails" -body {
            set text [zu::block_sdc_perturb [zu::block_sdc_text $blk] $cmd $delta $opt]
            set bad [block_spec_cmp $text limit_${key}_$side]
            list [expr {[llength $bad] > 0}] [expr {[lsearch -glob $bad "*$says*"] >= 0}]
        } -result {1 1}
    }
}

test block-spec-limit-control "the unperturbed copy passes the same comparison" -body {
    block_spec_cmp [zu::block_sdc_text $blk] limit_control
} -result {}

test block-spec-cover-1 "an input delay missing on the bit lines fails, port by port" -body {
    set text [string map {"[delete_from_list [all_inputs] [get_ports clk]]" "[get_ports {rst_n we wcol in* xin*}]"} \
        [zu::block_sdc_text $blk]]
    block_spec_cmp $text cover_bl
} -result [lmap b {0 1 2 3 4 5} {string cat "input_delay: port bl\[$b\] has none"}]

test block-spec-cover-2 "a min-only output delay leaves max unset and fails" -body {
    set text [regsub {set_output_delay (\S+) } [zu::block_sdc_text $blk] {set_output_delay \1 -min }]
    block_spec_cmp $text cover_min
} -result [lmap b {0 1 2 3} {string cat "output_delay (max) trk_q\[$b\]: none, spec 2.0"}]

test block-spec-cover-3 "a command the reader does not take fails" -body {
    block_spec_cmp "[zu::block_sdc_text $blk]set_clock_latency 0.5 \[get_clocks clk\]\n" cover_extra
} -result {{unexpected SDC command: set_clock_latency 0.5 clock:clk}}

# RC: spec pairs each corner with the kit's OpenRCX deck of the same kind.
test block-spec-rc-1 "spec pairs tt, ss, ff with the nom, max, min calibre decks, all in the kit" -body {
    lmap c {tt ss ff} {
        set f [zu::block_rcx_rules $c]
        list $c [file tail $f] [file exists $f]
    }
} -result {{tt rules.openrcx.sky130A.nom.calibre 1} {ss rules.openrcx.sky130A.max.calibre 1} {ff rules.openrcx.sky130A.min.calibre 1}}

test block-spec-rc-2 "flow.mk, the flow's extraction log and the sign-off extractions read the spec's decks" -body {
    zu::block_rc_compare $blk
} -result {}

test block-spec-rc-3 "the decks' total C orders ff < tt < ss" -body {
    set caps [lmap {c f} [zu::block_spefs $blk] {zu::block_spef_total_c $f}]
    lassign $caps tt ss ff
    list [expr {$ff < $tt}] [expr {$tt < $ss}]
} -result {1 1}

test block-spec-rc-4 "a flow.mk naming the max deck for tt fails" -body {
    set mk [string map [list [zu::block_rcx_rules tt] [zu::block_rcx_rules ss]] [zu::so_slurp [dict get $bp flowmk]]]
    set f [zu::so_spit [file join $scratch flow_max.mk] $mk]
    set bad [zu::block_rc_compare $blk $f]
    list [llength $bad] [string match "flow.mk: corner tt deck *max.calibre, spec *nom.calibre" [lindex $bad 0]]
} -result {1 1}

test block-spec-rc-5 "an ss extraction that read the nom deck fails" -body {
    set logs [zu::block_rc_logs $blk]
    set text [string map [list [zu::block_rcx_rules ss] [zu::block_rcx_rules tt]] [zu::so_slurp [dict get $logs ss]]]
    dict set logs ss [zu::so_spit [file join $scratch rcx_ss_nom.log] $text]
    set bad [zu::block_rc_compare $blk {} $logs]
    list [llength $bad] [string match "corner ss: extraction read *nom.calibre*" [lindex $bad 0]]
} -result {1 1}

cleanupTests
