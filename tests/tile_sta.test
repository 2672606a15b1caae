# Gate: the tile's OpenSTA view (issue 15: "OpenSTA reads the tile's
# netlist with our tt Liberty and the kit's: the user-clock paths and the
# track-to-track combinational path through the LUT are timed, and no pin
# of ours is unconstrained or unclocked").  zu/fabric/tilesta.tcl times the
# tile configured: the configuration as set_case_analysis on every bit and
# set_disable_timing on every driver that is off, an SDC written from
# spec.tcl only, the kit's tt Liberty and ours.  The verdict
# (zu::tile_sta_faults) must be empty for 4/4 and the variants 3/2, 3/4,
# 4/2, 4/3, 3/3 (every K and W spec.tcl allows), each in a LUT configuration (ff 0) and a register one (ff 1), and for
# 4/4 with the Liberty `make test` rebuilt into build/views.
# Must fail (each on a damaged copy, never a switch in the product):
#   - the SDC without the input delay on the tracks the LUT reads (the
#     track-to-track path unconstrained); without the configuration clock
#     (every latch's enable and clock gate's clock unclocked); without the
#     output delay on the one track the tile drives (only that track's
#     items fail, every other passes);
#   - our Liberty with tgmux2_1's delays times 4 (the LUT path's setup
#     below the floor); the SDC with its period cut just past the point
#     where the LUT path's setup slack crosses the floor (0.002 ns under:
#     fails; 0.002 ns over: passes);
#   - the run's script without the cut of the disabled drivers (OpenSTA
#     then finds combinational loops);
#   - a log with a section removed, a line removed or a number garbled (the
#     parser errs: never a zero), sta missing from PATH (a clear error);
#   - a copy of the SDC with one number moved 0.0001 over or under spec.tcl,
#     a port's delay missing, a delay against the other clock, an unknown
#     command (the SDC read back and compared with spec.tcl);
#   - the slack floor 0.0001 under (fails) and at / over it (passes); a pin
#     in no class; an unconstrained endpoint the configuration does not
#     explain; a path between the clocks.
# Each least/worst value the verdict and its summary take is tried on
# unequal inputs in both orders.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set ts_scratch [zu::build_dir tests tile_sta]
set ts_damage [zu::build_dir tests tile_sta damage]
set ts_bug "DELIBERATE TEST BUG (tests/tile_sta.test)"

# One run: dict res (zu::tile_sta's), r (parsed), faults.  Runs of the
# unchanged inputs are kept for the later tests.
set ts_runs [dict create]
proc ts_run {K W tag {o {}} {key {}}} {
    global ts_runs
    if {$key eq ""} { set key $K/$W/$tag }
    if {[dict exists $ts_runs $key]} { return [dict get $ts_runs $key] }
    set t [zu::tile_build clb -lut $K -tracks $W]
    set cfg [dict get [zu::tile_sta_configs $t] $tag]
    set res [zu::tile_sta $t $cfg [dict merge [dict create tag [ts_key $key]] $o]]
    set r [zu::tile_sta_parse [dict get $res out]]
    set out [dict create t $t cfg $cfg res $res r $r faults [zu::tile_sta_faults $r $t $cfg [dict get $res paths]]]
    dict set ts_runs $key $out
    return $out
}
proc ts_key {key} { return [string map {/ _} $key] }

# A damaged copy of a text file: its first line says it is a test bug.
proc ts_copy {name text why {comment #}} {
    global ts_damage ts_bug
    set open [expr {$comment eq "/*" ? "/* " : "# "}]
    set close [expr {$comment eq "/*" ? " */" : ""}]
    return [zu::so_spit [file join $ts_damage $name] "$open$ts_bug: $why$close\n$text"]
}

# An SDC text with ports dropped from the line of command cmd against
# clock clk.
proc ts_sdc_drop {text cmd clk drop} {
    set out {}
    foreach l [split $text \n] {
        if {[lindex $l 0] eq $cmd && [string first "\[get_clocks $clk\]" $l] >= 0 && [regexp {^(.*)\[get_ports \{(.*)\} \]$} $l -> head ports]} {
            set keep [lmap p $ports {expr {$p in $drop ? [continue] : $p}}]
            set l "$head\[get_ports \{[join $keep { }]\} \]"
        }
        lappend out $l
    }
    return [join $out \n]
}

# ---------------------------------------------------------------- the verdict on every tile

foreach {K W} {4 4 3 2 3 4 4 2 4 3 3 3} {
    foreach tag {ff0 ff1} {
        test tile-sta-$K-$W-$tag "clb -lut $K -tracks $W, configuration $tag: the verdict is empty" -body {
            set run [ts_run $K $W $tag]
            puts "tile_sta: $K/$W $tag [dict get $run cfg]: [zu::tile_sta_summary [dict get $run r]]"
            dict get $run faults
        } -result {}
    }
}

test tile-sta-build-views "clb 4/4 with the Liberty make test rebuilt into build/views: the verdict is empty (both configurations)" -body {
    set out {}
    foreach tag {ff0 ff1} {
        set run [ts_run 4 4 $tag [dict create libs [zu::tile_sta_libs build/views]] 4/4/$tag-build-views]
        set s [zu::so_slurp [file rootname [dict get $run res log]].tcl]
        if {[string first [list [lindex [zu::tile_sta_libs build/views] 0]] $s] < 0} { error "the script does not read build/views' Liberty" }
        puts "tile_sta: 4/4 $tag (build/views): [regsub {; no path:.*} [zu::tile_sta_summary [dict get $run r]] {}]"
        lappend out {*}[dict get $run faults]
    }
    set out
} -result {}

test tile-sta-inputs "the script reads the kit's tt Liberty, ours, the tile's Verilog, the SDC and the configuration" -body {
    set run [ts_run 4 4 ff0]
    set s [zu::so_slurp [file rootname [dict get $run res log]].tcl]
    set f [dict get $run res files]
    set need [list [zu::block_kit_lib tt] {*}[dict get $f libs] [dict get $f verilog] [dict get $f sdc] [dict get $f cfgsdc]]
    list [lmap x $need { expr {[string first [list $x] $s] >= 0} }] \
        [expr {[zu::so_slurp [dict get $f verilog]] eq [zu::tile_verilog [dict get $run t]]}] \
        [expr {[zu::tile_sta_spec corner] eq "tt" && [string match *tt_025C_1v80* [lindex [dict get $f libs] 0]]}]
} -result {{1 1 1 1 1} 1 1}

test tile-sta-lut-path "4/4 ff 0: the LUT path runs from an input track through a lut_* instance, the bypass and ob_e_0 to trk_e\[0\]" -body {
    set r [dict get [ts_run 4 4 ff0] r]
    set out {}
    foreach w {max min} {
        set pins [dict get $r path lut $w pins]
        lappend out [string match {trk_w\[[0-3]\]} [lindex $pins 0]] [expr {[llength [lsearch -all -glob $pins lut_*/X]] >= 1}] \
            [expr {"bypass/X" in $pins}] [expr {"ob_e_0/Z" in $pins}] [lindex $pins end]
    }
    set out
} -result {1 1 1 1 {trk_e[0]} 1 1 1 1 {trk_e[0]}}

# ---------------------------------------------------------------- the SDC against spec.tcl

set ts_t44 [zu::tile_build clb -lut 4 -tracks 4]
set ts_sdc44 [zu::tile_sta_sdc_text $ts_t44]

proc ts_sdc_cmp {text name} {
    global ts_t44 ts_damage
    set f [zu::so_spit [file join $ts_damage $name.sdc] $text]
    return [zu::tile_sta_sdc_compare [zu::block_sdc_read $f [zu::tile_sta_sdc_ports $ts_t44]] $ts_t44]
}

test tile-sta-domains "each port's clock, read from the netlist: tracks and rst_n the user clock, the configuration ports the configuration clock" -body {
    set d [zu::tile_sta_domains $ts_t44]
    set want_in {}; set want_out {}
    foreach s {n e s w} { foreach i {0 1 2 3} { lappend want_in trk_$s\[$i\] clk; lappend want_out trk_$s\[$i\] clk } }
    lappend want_in rst_n clk
    foreach i [zu::tile_range [dict get $ts_t44 columns]] { lappend want_in col\[$i\] cfg_clk }
    foreach i [zu::tile_range [dict get $ts_t44 rows]] { lappend want_in bl_in\[$i\] cfg_clk; lappend want_out bl_out\[$i\] cfg_clk }
    lappend want_in cfg_rst_n_in cfg_clk; lappend want_out cfg_rst_n_out cfg_clk
    list [expr {[lsort -stride 2 [dict get $d inputs]] eq [lsort -stride 2 $want_in]}] \
         [expr {[lsort -stride 2 [dict get $d outputs]] eq [lsort -stride 2 $want_out]}] \
         [dict get $d clocks]
} -result {1 1 {user {name clk port clk} cfg {name cfg_clk port cfg_clk}}}

test tile-sta-sdc-written "the SDC the run read is the writer's text from today's spec.tcl, and matches spec.tcl on every number and port" -body {
    set run [ts_run 4 4 ff0]
    set f [dict get $run res files sdc]
    list [expr {[zu::so_slurp $f] eq $ts_sdc44}] \
        [zu::tile_sta_sdc_compare [zu::block_sdc_read $f [zu::tile_sta_sdc_ports $ts_t44]] $ts_t44]
} -result {1 {}}

# Each number 0.0001 over and under spec.tcl on one line (the first line of
# cmd holding sub), in a copy.
set ts_sdc_cases {
    period_user  create_clock          {-name clk }            -period {clock clk period}
    period_cfg   create_clock          {-name cfg_clk }        -period {clock cfg_clk period}
    uncertainty  set_clock_uncertainty {}                      {}      {uncertainty}
    in_user      set_input_delay       {[get_clocks clk]}      {}      {input_delay (max)}
    in_cfg       set_input_delay       {[get_clocks cfg_clk]}  {}      {input_delay (max)}
    out_user     set_output_delay      {[get_clocks clk]}      {}      {output_delay (max)}
    out_cfg      set_output_delay      {[get_clocks cfg_clk]}  {}      {output_delay (max)}
    transition   set_input_transition  {}                      {}      {input_transition}
    load         set_load              {}                      {}      {load}
    max_tran     set_max_transition    {}                      {}      {max_transition}
    max_fanout   set_max_fanout        {}                      {}      {max_fanout}
    derate_late  set_timing_derate     {-late}                 -late   {timing derate -late}
    derate_early set_timing_derate     {-early}                -early  {timing derate -early}
}
foreach {case cmd sub opt what} $ts_sdc_cases {
    foreach delta {0.0001 -0.0001} {
        test tile-sta-sdc-limit-$case-$delta "the SDC with $cmd ${sub}moved by $delta fails the comparison with spec.tcl" -body {
            set lines [split $ts_sdc44 \n]
            set k [lsearch -regexp $lines "^[string map {[ \\[ ] \\] - \\-} $cmd] .*[string map {[ \\[ ] \\] - \\-} $sub]"]
            if {$k < 0} { error "no line $cmd $sub" }
            set line [zu::block_sdc_perturb [lindex $lines $k] $cmd $delta $opt]
            set bad [ts_sdc_cmp "# $ts_bug: $cmd $sub moved by $delta\n[join [lreplace $lines $k $k $line] \n]" limit_${case}_$delta]
            list [expr {[llength $bad] > 0}] [expr {[llength [lsearch -all -glob $bad "*$what*"]] > 0}]
        } -result {1 1}
    }
}

test tile-sta-sdc-ports "a copy without one track's output delay, with rst_n against the configuration clock, or with set_clock_groups fails the comparison" -body {
    set a [ts_sdc_cmp "# $ts_bug: no output delay on trk_n\[1\]\n[ts_sdc_drop $ts_sdc44 set_output_delay clk {trk_n[1]}]" drop_out_n1]
    set moved [ts_sdc_drop $ts_sdc44 set_input_delay clk rst_n]
    append moved "\nset_input_delay [dict get $zu::spec::sdc input_delay] -clock \[get_clocks cfg_clk\] \[get_ports rst_n\]\n"
    set b [ts_sdc_cmp "# $ts_bug: rst_n against cfg_clk\n$moved" rst_cfg]
    set c [ts_sdc_cmp "# $ts_bug: clock groups\n$ts_sdc44\nset_clock_groups -asynchronous -group clk -group cfg_clk\n" groups]
    list $a $b [lsearch -inline -glob $c "unexpected*"]
} -result {{{output_delay: port trk_n[1] has none}} {{input_delay rst_n: against clock cfg_clk, its clock is clk}} {unexpected SDC command: set_clock_groups -asynchronous -group clk -group cfg_clk}}

test tile-sta-cfg-sdc "the configuration's SDC read back: every bit's value on its latch's Q, and a disable on exactly the drivers whose bit is 0" -body {
    set run [ts_run 4 4 ff0]
    set t [dict get $run t]
    set got [zu::tile_sta_cfg_read [dict get $run res files cfgsdc]]
    set bits [zu::bitstream_bits $t [dict get $run cfg]]
    set want {}
    foreach b [dict get $t bits] v $bits { lappend want bit_[lindex $b 0]/Q $v }
    set off {}
    foreach b [dict get $t bits] v $bits {
        if {!$v && [string match {[os]b_*} [lindex $b 0]]} { lappend off [lindex $b 0] }
    }
    list [expr {[dict get $got case] eq $want}] [expr {[lsort [dict get $got disabled]] eq [lsort $off]}] [llength $off]
} -result {1 1 55}

# ---------------------------------------------------------------- OpenSTA facts the design stands on

test tile-sta-en-constant "OpenSTA cuts a tri-state cell's data arc when its enable is a constant 0, not when it is 1" -body {
    set tri [lsearch -inline -all [lmap c [zu::cells] {expr {[zu::cell::kind $c] eq "tristate" ? $c : [continue]}}] *]
    set out {}
    foreach c $tri {
        set en [zu::tile_sta_enable_pins $c]
        set a [lindex [lmap p [zu::cell::inputs $c] {expr {$p in $en ? [continue] : $p}}] 0]
        set z [lindex [zu::cell::outputs $c] 0]
        set v [zu::so_spit [file join $ts_scratch en_$c.v] "module en_$c (a, en, z);\n input a, en;\n output z;\n [zu::full_name $c] u (.$a\(a), .$en\(en), .$z\(z));\nendmodule\n"]
        set s "read_liberty [list [lindex [zu::tile_sta_libs] 0]]\nread_verilog [list $v]\nlink_design en_$c\n"
        foreach k {0 1} {
            append s "set_case_analysis $k \[get_ports en\]\nputs \"ZU-BEGIN disabled $k\"\nreport_disabled_edges\nputs \"ZU-END disabled\"\n"
        }
        set log [zu::tile_sta_tool $s [file join $ts_scratch en_$c.log]]
        foreach sec [zu::block_sections $log] {
            lassign $sec tag k text
            lappend out $c $k [regexp -line "^u $a $z constant" $text]
        }
    }
    set out
} -result {tbuf_2 0 1 tbuf_2 1 0}

test tile-sta-damage-loops "the run's script without the cut of the disabled drivers: check_setup finds combinational loops, the verdict fails" -body {
    set run [ts_run 4 4 ff0]
    set s [zu::so_slurp [file rootname [dict get $run res log]].tcl]
    set n [regsub -all -line {^(\s*)disconnect_pin \$zu_net \$zu_p$} $s {\1# (cut removed)} s2]
    if {$n != 1} { error "the script holds $n disconnect_pin lines" }
    set log [zu::tile_sta_tool "# $ts_bug: the disabled drivers left on their tracks\n$s2" [file join $ts_damage loops.log]]
    set r [zu::tile_sta_parse $log]
    set f [zu::tile_sta_faults $r [dict get $run t] [dict get $run cfg] [dict get $run res paths]]
    expr {[llength [lsearch -all -glob $f "check_setup: Warning: There are * combinational loops*"]] == 1}
} -result 1

# ---------------------------------------------------------------- planted faults

test tile-sta-damage-no-input-delay "the SDC without the input delay on the tracks the LUT reads: the LUT path is unconstrained, trk_e\[0\] an unconstrained endpoint" -body {
    set run [ts_run 4 4 ff0]
    set t [dict get $run t]
    set from [dict get $run res paths paths lut from]
    set f [ts_copy no_in.sdc [ts_sdc_drop $ts_sdc44 set_input_delay clk $from] "no input delay on $from"]
    set d [ts_run 4 4 ff0 [dict create sdc $f] 4/4/ff0-no-input-delay]
    set bad [dict get $d faults]
    list [llength $from] [llength [lsearch -all -glob $bad "path lut (max): no finite slack*"]] \
        [llength [lsearch -all -glob $bad "path lut (min): no finite slack*"]] \
        [expr {"check_setup: unconstrained endpoint trk_e\[0\]" in $bad}]
} -result {4 1 1 1}

test tile-sta-damage-no-cfg-clock "the SDC without the configuration clock: every latch's enable and every clock gate's clock unclocked" -body {
    set run [ts_run 4 4 ff0]
    set t [dict get $run t]
    set text {}
    foreach l [split $ts_sdc44 \n] {
        if {[string match "create_clock -name cfg_clk *" $l] || [string first {[get_clocks cfg_clk]} $l] >= 0} continue
        lappend text [string map {{[get_clocks {clk cfg_clk} ]} {[get_clocks clk]}} $l]
    }
    set f [ts_copy no_cfg_clock.sdc [join $text \n] "no configuration clock"]
    set d [ts_run 4 4 ff0 [dict create sdc $f] 4/4/ff0-no-cfg-clock]
    set bad [dict get $d faults]
    list [llength [lsearch -all -glob $bad "bit_*/WL (cfglat_1): no clock reaches it (unclocked)"]] [llength [dict get $t bits]] \
        [llength [lsearch -all -glob $bad "cg_*/CLK (clkgate_1): no clock reaches it (unclocked)"]] [dict get $t columns] \
        [expr {[llength [lsearch -all -glob $bad "check_setup: Warning: There are * unclocked*"]] > 0}]
} -result {81 81 9 9 1}

test tile-sta-damage-one-output "the SDC without the output delay on the one track the tile drives: that track's items fail, every other passes" -body {
    set f [ts_copy no_out_e0.sdc [ts_sdc_drop $ts_sdc44 set_output_delay clk {trk_e[0]}] "no output delay on trk_e\[0\]"]
    set out {}
    foreach tag {ff0 ff1} {
        set d [ts_run 4 4 $tag [dict create sdc $f] 4/4/$tag-no-out-e0]
        set bad [dict get $d faults]
        set other [lmap b $bad {expr {[string match "path lut *" $b] || [string match "path q *" $b] || [string first {trk_e[0]} $b] >= 0 ? [continue] : $b}}]
        lappend out $tag [expr {[llength $bad] > 0}] $other
        puts "tile_sta: no output delay on trk_e\[0\], $tag: [join $bad {; }]"
    }
    set out
} -result {ff0 1 {} ff1 1 {}}

test tile-sta-damage-lib "our Liberty with tgmux2_1's delays times 4: the LUT path's setup falls below the floor" -body {
    set lib [lindex [zu::tile_sta_libs] 0]
    set copy [file join $ts_damage tgmux_x4.lib]
    set n [zu::block_lib_scale $lib [zu::full_name tgmux2_1] 4.0 $copy]
    zu::so_spit $copy "/* $ts_bug: tgmux2_1's cell_rise and cell_fall times 4 */\n[zu::so_slurp $copy]"
    set d [ts_run 4 4 ff0 [dict create libs [list $copy]] 4/4/ff0-tgmux-x4]
    set base [dict get [ts_run 4 4 ff0] r path lut max slack]
    set slack [dict get $d r path lut max slack]
    puts "tile_sta: LUT path setup slack $base ns with our Liberty, $slack ns with tgmux2_1 x4 ($n tables scaled)"
    list [expr {$slack < [zu::block_spec slack_min_ns]}] [llength [lsearch -all -glob [dict get $d faults] "path lut (max): slack * below the floor*"]]
} -result {1 1}

test tile-sta-limit-period "the SDC's period cut 0.002 ns past where the LUT path's setup slack crosses the floor fails; 0.002 ns short of it passes" -body {
    set base [dict get [ts_run 4 4 ff0] r path lut max slack]
    set period [dict get $zu::spec::sdc period]
    set p0 [expr {$period - ($base - [zu::block_spec slack_min_ns])}]
    set out {}
    foreach {tag p} [list under [expr {$p0 - 0.002}] over [expr {$p0 + 0.002}]] {
        set n [regsub -all -line {^(create_clock .*-period )\S+} $ts_sdc44 "\\1[format %.4f $p]" text]
        if {$n != 2} { error "$n create_clock lines" }
        set f [ts_copy period_$tag.sdc $text "both clocks' period [format %.4f $p] ns"]
        set d [ts_run 4 4 ff0 [dict create sdc $f] 4/4/ff0-period-$tag]
        puts "tile_sta: period [format %.4f $p] ns: LUT path setup slack [dict get $d r path lut max slack] ns"
        lappend out $tag [lsort -unique [lmap b [dict get $d faults] {lindex [split $b :] 0}]]
    }
    set out
} -result {under {{path lut (max)} {setup at trk_e[0]} {worst setup (report_worst_slack)}} over {}}

# ---------------------------------------------------------------- the parser

proc ts_log_damage {text how} {
    global ts_bug
    switch -- $how {
        no_check_setup { regsub {ZU-BEGIN check_setup\n.*?ZU-END check_setup\n} $text {} text }
        no_wns_max     { regsub -line {^worst slack max .*\n} $text {} text }
        garbled_wns    { regsub -line {^(worst slack min )\S+} $text {\1x.y} text }
        pin_slack      { regsub -line {^(ZU-PIN \S+ \S+ \S+ \S+ )\S+} $text {\1abc} text }
        pin_missing    { regsub -line {^ZU-PIN .*\n} $text {} text }
        pin_short      { regsub -line {^(ZU-PIN \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+) \S+$} $text {\1} text }
        path_slack     { regsub -line {^(\s*)\S+(\s+slack \(MET\))} $text {\1--\2} text }
        no_done        { regsub -line {^ZU-DONE$} $text {} text }
        endpoints_empty { regsub {(ZU-BEGIN endpoints max\n).*?(ZU-END endpoints\n)} $text {\1\2} text }
        through_empty  { regsub {(ZU-BEGIN through \S+\n).*?(ZU-END through\n)} $text {\1\2} text }
        undriven_empty { regsub {(ZU-BEGIN undriven \S+\n).*?(ZU-END undriven\n)} $text {\1\2} text }
        no_crossing    { regsub {ZU-BEGIN crossing [^\n]*\n.*?ZU-END crossing\n} $text {} text }
        latch_line     { regsub -line {^ZU-LATCH \S+ RB .*\n} $text {} text }
        no_latches     { regsub -line {^ZU-LATCHES .*\n} $text {} text }
        check_count    { regsub -line {^(Warning: There are )\d+} $text {\1999} text }
        check_garbled  { regsub -line {^Warning: (There are \d+ unconstrained)} $text {W4rning: \1} text }
        default        { error "no damage $how" }
    }
    return "$ts_bug: $how\n$text"
}

test tile-sta-parse-damage "a log with a section or line removed, or a number garbled: the parser errs (never a zero)" -body {
    set log [dict get [ts_run 4 4 ff0] res out]
    set out {}
    foreach how {no_check_setup no_wns_max garbled_wns pin_slack pin_missing pin_short path_slack no_done
                 endpoints_empty through_empty undriven_empty no_crossing latch_line no_latches check_count check_garbled} {
        set d [ts_log_damage $log $how]
        if {$d eq "$ts_bug: $how\n$log"} { error "damage $how changed nothing" }
        lappend out $how [catch {zu::tile_sta_parse $d}]
    }
    set out
} -result {no_check_setup 1 no_wns_max 1 garbled_wns 1 pin_slack 1 pin_missing 1 pin_short 1 path_slack 1 no_done 1 endpoints_empty 1 through_empty 1 undriven_empty 1 no_crossing 1 latch_line 1 no_latches 1 check_count 1 check_garbled 1}

test tile-sta-parse-no-path-section "a log without one of the named path reports fails the verdict" -body {
    set run [ts_run 4 4 ff0]
    regsub {ZU-BEGIN path lut max\n.*?ZU-END path\n} [dict get $run res out] {} d
    set r [zu::tile_sta_parse "$ts_bug: no path lut max\n$d"]
    zu::tile_sta_faults $r [dict get $run t] [dict get $run cfg] [dict get $run res paths]
} -result {{path lut (max): not reported}}

test tile-sta-no-sta "sta missing from PATH: a clear error, no verdict" -body {
    set saved $env(PATH)
    set empty [zu::build_dir tests tile_sta empty_path]
    array unset ::auto_execs
    set env(PATH) $empty
    set rc [catch {zu::tile_sta $ts_t44 [dict get [zu::tile_sta_configs $ts_t44] ff0] [dict create tag nosta]} err]
    set env(PATH) $saved
    array unset ::auto_execs
    list $rc $err
} -result {1 {missing tool: 'sta' is not on PATH (see README, set-up)}}

# ---------------------------------------------------------------- the verdict's limits

test tile-sta-limit-floor "a named path's slack 0.0001 under the floor fails; at and 0.0001 over it passes (each path, each way)" -body {
    set out {}
    foreach tag {ff0 ff1} {
        set run [ts_run 4 4 $tag]
        set r [dict get $run r]
        dict for {p ws} [dict get $r path] {
            foreach w {max min} {
                foreach d {-0.0001 0 0.0001} {
                    set h $r
                    dict set h path $p $w slack [expr {[zu::block_spec slack_min_ns] + $d}]
                    lappend out [llength [zu::tile_sta_faults $h [dict get $run t] [dict get $run cfg] [dict get $run res paths]]]
                }
            }
        }
    }
    set out
} -result [concat [lrepeat 2 1 0 0] [lrepeat 6 1 0 0]]

test tile-sta-limit-latch "a latch's closing-edge margin 0.0001 under the floor fails, at the floor passes" -body {
    set run [ts_run 4 4 ff0]
    set r [dict get $run r]
    set n [lindex [dict keys [dict get $r latch]] 0]
    set out {}
    foreach d {-0.0001 0 0.0001} {
        set h $r; dict set h latch $n margin [expr {[zu::block_spec slack_min_ns] + $d}]
        lappend out [llength [zu::tile_sta_faults $h [dict get $run t] [dict get $run cfg] [dict get $run res paths]]]
    }
    set out
} -result {1 0 0}

test tile-sta-limit-classes "a pin in no class, or whose path ends at a port, fails; one whose every path ends at a dead end has no path" -body {
    set run [ts_run 4 4 ff0]
    set r [dict get $run r]
    set k [lsearch -exact [lmap p [dict get $r pins] {string cat [dict get $p inst]/[dict get $p pin]}] lut_3_0/X]
    set p [lindex [dict get $r pins] $k]
    dict set p max INF; dict set p min INF; dict set p clocks 0; dict set p sim X; dict set p disabled 0
    set h $r; dict set h pins [lreplace [dict get $r pins] $k $k $p]
    set out [list [zu::tile_sta_pin_class $h $p]]
    dict set h through lut_3_0/X {{trk_e[0] clk 1.0}}
    lappend out [zu::tile_sta_pin_class $h $p]
    dict set h through lut_3_0/X {{bypass/A1 unconstrained INF}}
    lappend out [zu::tile_sta_pin_class $h $p]
    dict set h through lut_3_0/X {}
    lappend out [zu::tile_sta_pin_class $h $p]
    set h2 $h; dict unset h2 through lut_3_0/X
    lappend out [llength [lsearch -all -glob [zu::tile_sta_faults $h2 [dict get $run t] [dict get $run cfg] [dict get $run res paths]] "lut_3_0/X: *"]]
} -result {open open nopath nopath 1}

test tile-sta-limit-undriven "an unconstrained endpoint the tile drives fails; an undriven one with a path to it fails; a path between the clocks fails" -body {
    set run [ts_run 4 4 ff0]
    set args [list [dict get $run t] [dict get $run cfg] [dict get $run res paths]]
    set r [dict get $run r]
    set a $r; dict lappend a warnings [list "Warning: There is 1 unconstrained endpoint." {{trk_e[0]}}]
    set b $r; dict set b undriven {trk_n[1]} {{{trk_n[1]} clk 3.0}}
    set c $r; dict set c crossing {clk cfg_clk} 1
    list [zu::tile_sta_faults $a {*}$args] [zu::tile_sta_faults $b {*}$args] [zu::tile_sta_faults $c {*}$args]
} -result {{{check_setup: unconstrained endpoint trk_e[0]}} {{check_setup: unconstrained endpoint trk_n[1]}} {{1 path(s) between the clocks clk cfg_clk}}}

# Least and greatest values, on unequal inputs in both orders.
test tile-sta-least "zu::tile_sta_least: the smallest of unequal values, in both orders; a value that is not finite is least" -body {
    list [zu::tile_sta_least {a 0.5 b -0.2}] [zu::tile_sta_least {b -0.2 a 0.5}] \
         [zu::tile_sta_least {a 0.7 b 0.3}] [zu::tile_sta_least {b 0.3 a 0.7}] \
         [zu::tile_sta_least {a 0.7 b INF}] [zu::tile_sta_least {b none a 0.7}]
} -result {{b -0.2} {b -0.2} {b 0.3} {b 0.3} {b INF} {b none}}

test tile-sta-worst-other "zu::block_worst_other (the verdict's worst setup): the smaller of two endpoints, in both orders" -body {
    set r [dict create latch {} endpoints_max {{x clk 0.5} {y clk 0.2}}]
    set s [dict create latch {} endpoints_max {{y clk 0.2} {x clk 0.5}}]
    list [zu::block_worst_other $r] [zu::block_worst_other $s]
} -result {{y 0.2} {y 0.2}}

test tile-sta-latch-extremes "zu::block_latch_extremes (the summary's latch margin and borrow): least margin, greatest borrow, in both orders" -body {
    set a [dict create latch [dict create l1 {margin 0.3 borrow 0.1} l2 {margin 0.7 borrow 0.9}]]
    set b [dict create latch [dict create l2 {margin 0.7 borrow 0.9} l1 {margin 0.3 borrow 0.1}]]
    list [zu::block_latch_extremes $a] [zu::block_latch_extremes $b]
} -result {{0.3 0.9 l1} {0.3 0.9 l1}}

test tile-sta-verdict-worst "the verdict on two named paths of unequal slack, one under the floor, names that one, in both orders" -body {
    set run [ts_run 4 4 ff1]
    set args [list [dict get $run t] [dict get $run cfg] [dict get $run res paths]]
    set r [dict get $run r]
    set out {}
    foreach {d q} {-0.5 0.5 0.5 -0.5} {
        set h $r
        dict set h path d max slack $d
        dict set h path q max slack $q
        lappend out [zu::tile_sta_faults $h {*}$args]
    }
    set out
} -result {{{path d (max): slack -0.5 ns, below the floor 0.0 ns}} {{path q (max): slack -0.5 ns, below the floor 0.0 ns}}}

cleanupTests
