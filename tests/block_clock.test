# clock-walk, the clock-pin budget and fault-ungated (SPEC.md), on the routed
# block `make block` left under build/block/: Magic's extraction of the
# merged GDS is walked from the clock port (zu/block/clockwalk.tcl) and must
# reach only the pins spec.tcl lists (clock_walk), each column's gated clock
# only its own latches; the ungated net's Liberty pins plus extracted wire
# stay within the budget.  Copies of the extraction with one word line moved
# (a latch lost, a latch of the other column gained) or a clock gate cut off
# fail the walk.  fault-ungated: a copy of the design's folder with
# tests/cases/fault_ungated.patch applied (a deliberate test bug: column 0's
# word lines on the ungated clock), routed by the same flow in a folder of
# its own and extracted the same way, fails both the walk and the budget.
# tests/all.tcl: long (the fault copy's flow and extraction, about a minute; it starts first)
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set blk [zu::block_design]
set bp [zu::block_paths $blk]
set bname [dict get $blk name]
set lv [file join [dict get $bp signoff] lvs]
set cnet [file join $lv $bname.c.spice]
set scratch [zu::build_dir tests block_clock]
set gclk [dict get [zu::cell::roles [zu::short_name [dict get $blk gate]]] GCLK]
set gclkin [dict get [zu::cell::roles [zu::short_name [dict get $blk gate]]] CLK]
set wlpin [dict get $blk pins EN]

proc names {} {
    global lv bname bp blk
    return [zu::block_inst_names [file join $lv $bname.ext] [dict get $bp def] [zu::block_cellbox $blk]]
}

# A copy of the extracted netlist with pin `pin` of instance `inst` (its
# extracted name) on net `net`.
proc rewire {src dst inst pin net} {
    global bname
    set n [zu::block_spice_read $src $bname]
    set lines [split [string map [list "\n+" " "] [zu::so_slurp $src]] \n]
    set k [lsearch -regexp $lines "^X[string map {[ \\[ ] \\]} $inst]\\s"]
    if {$k < 0} { error "no instance $inst in $src" }
    set words [regexp -all -inline {\S+} [lindex $lines $k]]
    set cell [lindex [lsearch -inline -index 0 [dict get $n insts] $inst] 1]
    set at [lsearch -exact [dict get $n subckts $cell] $pin]
    if {$at < 0} { error "$cell has no pin $pin" }
    lset words [expr {$at + 1}] $net
    zu::so_spit $dst [join [lreplace $lines $k $k [join $words]] \n]
    return $dst
}

# The extracted name of a design instance.
proc extracted {design} {
    dict for {i n} [names] { if {$n eq $design} { return $i } }
    error "no extracted instance of $design"
}

test block-clock-names "every extracted latch and clock gate is named by its placement" -body {
    set n [names]
    set lat 0; set cg 0
    dict for {i d} $n {
        if {[string match {col\[*\].row\[*\].u_lat} $d]} { incr lat }
        if {[string match {col\[*\].u_cg} $d]} { incr cg }
    }
    list $lat $cg
} -result [list [dict get $blk rows] [dict get $blk columns]]

test block-clock-walk "the extracted clock reaches only the listed pins, each gated clock only its own column's latches" -body {
    set w [zu::block_clock_walk $cnet $blk [names]]
    puts "  [zu::block_walk_text $w]"
    dict get $w faults
} -result {}

test block-clock-kinds "the clock port reaches every clock gate's CLK; each gate's GCLK every latch of its column" -body {
    set w [zu::block_clock_walk $cnet $blk [names]]
    set cg [llength [lsearch -all -index 1 -exact [dict get $w ungated sinks] [dict get $blk gate]]]
    list $cg [lsort -unique [lmap {g v} [dict get $w gated] {llength [dict get $v sinks]}]]
} -result [list [dict get $blk columns] [dict get $blk rows_per_column]]

test block-clock-budget "the ungated clock's pins and extracted wire stay within the budget" -body {
    set w [zu::block_clock_walk $cnet $blk [names]]
    set b [zu::block_clock_budget $w [zu::block_net_caps $cnet $bname] $blk]
    puts [format "  ungated clock %.2f fF: pins %.2f + wire %.2f (budget %s)" [dict get $b total_ff] [dict get $b pins_ff] [dict get $b wire_ff] [dict get $b budget_ff]]
    list [dict get $b faults] [expr {[dict get $b pins_ff] > 0 && [dict get $b wire_ff] > 0}]
} -result {{} 1}

test block-clock-limit-budget "the budget itself passes, 0.01 fF over fails, 0.01 fF under passes" -body {
    set b [zu::block_walk_spec budget_ff]
    list [catch {zu::block_budget_verdict $b}] [catch {zu::block_budget_verdict [expr {$b + 0.01}]}] \
        [catch {zu::block_budget_verdict [expr {$b - 0.01}]}]
} -result {0 1 0}

test block-clock-damage-lost "a latch's word line moved off its gated clock: its column reaches one latch too few" -body {
    set lat [extracted "col\[0\].row\[2\].u_lat"]
    set f [rewire $cnet [file join $scratch lost.spice] $lat $wlpin zu_floating_wl]
    set faults [dict get [zu::block_clock_walk $f $blk [names]] faults]
    list [llength $faults] [lsearch -glob -inline $faults "*col\\\[0\\\].u_cg reaches [expr {[dict get $blk rows_per_column] - 1}] of *"]
} -match glob -result {1 {gated clock of col?0?.u_cg reaches * of its column's * latches}}

test block-clock-damage-foreign "a latch of column 1 on column 0's gated clock: column 0 reaches a latch not its own, column 1 one too few" -body {
    set w [zu::block_clock_walk $cnet $blk [names]]
    set net0 [dict get $w gated "col\[0\].u_cg" net]
    set lat [extracted "col\[1\].row\[3\].u_lat"]
    set f [rewire $cnet [file join $scratch foreign.spice] $lat $wlpin $net0]
    set faults [dict get [zu::block_clock_walk $f $blk [names]] faults]
    list [llength [lsearch -all -glob $faults "*col?0?.u_cg reaches col?1?.row?3?.u_lat*not of column 0"]] \
        [llength [lsearch -all -glob $faults "*col?1?.u_cg reaches [expr {[dict get $blk rows_per_column] - 1}] of*"]]
} -result {1 1}

test block-clock-damage-gate "a clock gate's CLK moved off the clock: the clock reaches one gate too few" -body {
    set cg [extracted "col\[1\].u_cg"]
    set f [rewire $cnet [file join $scratch nogate.spice] $cg $gclkin zu_floating_clk]
    set faults [dict get [zu::block_clock_walk $f $blk [names]] faults]
    lsearch -inline -glob $faults "the clock reaches * clock gates*"
} -result "the clock reaches [expr {[dict get $blk columns] - 1}] clock gates, the design has [dict get $blk columns] columns"

test block-clock-limit-gates "a design of one column fewer than the extraction holds: the clock reaches one clock gate too many" -body {
    set d1 [dict replace $blk columns [expr {[dict get $blk columns] - 1}]]
    set faults [dict get [zu::block_clock_walk $cnet $d1 [names]] faults]
    lsearch -inline -glob $faults "the clock reaches * clock gates*"
} -result "the clock reaches [dict get $blk columns] clock gates, the design has [expr {[dict get $blk columns] - 1}] columns"

test block-clock-damage-unlisted "a latch's word line on the ungated clock: the walk names the pin, the budget grows by its capacitance" -body {
    set w [zu::block_clock_walk $cnet $blk [names]]
    set lat [extracted "col\[0\].row\[0\].u_lat"]
    set f [rewire $cnet [file join $scratch unlisted.spice] $lat $wlpin [lindex [dict get $w ungated nets] 0]]
    set w2 [zu::block_clock_walk $f $blk [names]]
    set b1 [zu::block_clock_budget $w [zu::block_net_caps $cnet $bname] $blk]
    set b2 [zu::block_clock_budget $w2 [zu::block_net_caps $f $bname] $blk]
    set lib [zu::lib::read [lindex [dict get $blk libs [dict get $blk corner]] 0]]
    set c [expr {1e3 * max([zu::lib::pin_cap $lib [dict get $blk cell] $wlpin rise_capacitance], [zu::lib::pin_cap $lib [dict get $blk cell] $wlpin fall_capacitance])}]
    list [llength [lsearch -all -glob [dict get $w2 faults] "*reaches $lat ([dict get $blk cell]) pin $wlpin, which is not a listed clock pin"]] \
        [expr {abs([dict get $b2 pins_ff] - [dict get $b1 pins_ff] - $c) < 1e-6}]
} -result {1 1}

# fault-ungated: the design with tests/cases/fault_ungated.patch applied.
# The copy of its folder (block/<design>) and the copy's build live in
# build/block/<design>-ungated, apart from the folders the other block tests
# read.
set fault_patch [file join $zu::root tests cases fault_ungated.patch]
set fault_dir [file join [file dirname [dict get $blk work]] $bname-ungated]

# A copy of design d's folder at <dir>/src with a patch applied by git apply,
# and the design dict that builds that copy in dir.  Stops, with git's
# words, when the patch is missing, holds no diff or does not apply, and
# when the copy came out the same as the design.
proc patched_design {d patch dir} {
    if {![file isfile $patch]} { error "no patch $patch" }
    set src [file join $dir src]
    file delete -force $src
    file mkdir $dir
    file copy [dict get $d src] $src
    # The copy lies under build/, inside the project's work tree when it is
    # a git checkout: GIT_CEILING_DIRECTORIES keeps git from looking above
    # dir, so git apply reads the patch's paths as the copy's own.
    if {[catch {exec env -u GIT_DIR -u GIT_WORK_TREE GIT_CEILING_DIRECTORIES=[file normalize $dir] \
            git -C $src apply --verbose [file normalize $patch] 2>@1} out]} {
        error "[file tail $patch] does not apply to a copy of [dict get $d src]: $out"
    }
    set changed 0
    foreach f [glob -nocomplain -type f -directory [dict get $d src] *] {
        if {[zu::so_slurp $f] ne [zu::so_slurp [file join $src [file tail $f]]]} { incr changed }
    }
    if {!$changed} { error "[file tail $patch] left the copy of [dict get $d src] as it was" }
    return [dict replace $d src $src work $dir]
}

test block-clock-fault-patch "the fault patch applies to a copy of the design and changes only the copy" -body {
    set before [zu::so_slurp [file join [dict get $blk src] $bname.v]]
    set fd [patched_design $blk $fault_patch $fault_dir]
    list [expr {[zu::so_slurp [file join [dict get $fd src] $bname.v]] ne $before}] \
        [expr {[zu::so_slurp [file join [dict get $blk src] $bname.v]] eq $before}] \
        [file normalize [dict get $fd work]] [expr {[dict get $fd work] ne [dict get $blk work]}]
} -result [list 1 1 [file normalize $fault_dir] 1]

test block-clock-fault-patch-bad "a missing patch, one with no diff, one cut short and one whose context is no longer the design's each stop the fault copy" -body {
    set bad [zu::build_dir tests block_clock badpatch]
    set text [zu::so_slurp $fault_patch]
    set ctx "     genvar c, r, t, k;"
    if {[string first $ctx $text] < 0} { error "$fault_patch: no context line '$ctx'" }
    set cases [list [file join $bad nosuch.patch] \
        [zu::so_spit [file join $bad junk.patch] "a deliberate test case: text and no diff\n"] \
        [zu::so_spit [file join $bad cut.patch] [string range $text 0 [string first "\n+    " $text]]] \
        [zu::so_spit [file join $bad stale.patch] [string map [list $ctx "     genvar c, r, t, q;"] $text]]]
    set out {}
    foreach p $cases {
        lappend out [catch {patched_design $blk $p [file join $bad copy]} m] [lindex [split $m \n] 0]
    }
    set out
} -match glob -result {1 {no patch *nosuch.patch} 1 {junk.patch does not apply to a copy of *: *No valid patches in input*} 1 {cut.patch does not apply to a copy of *: *} 1 {stale.patch does not apply to a copy of *: *}}

test block-clock-fault-ungated "the fault copy, routed and extracted, breaks the walk and the budget" -body {
    set fd [patched_design $blk $fault_patch $fault_dir]
    set ex [zu::block_variant_run $fd]
    set fnames [zu::block_inst_names [dict get $ex ext] [dict get $ex def] [zu::block_cellbox $fd]]
    set w [zu::block_clock_walk [dict get $ex c] $fd $fnames]
    set b [zu::block_clock_budget $w [zu::block_net_caps [dict get $ex c] $bname] $fd]
    puts [format "  fault-ungated: %d walk faults (e.g. %s); ungated clock %.2f fF (budget %s)" \
        [llength [dict get $w faults]] [lindex [dict get $w faults] 0] [dict get $b total_ff] [dict get $b budget_ff]]
    set lat [llength [lsearch -all -glob [dict get $w faults] "*([dict get $blk cell]) pin $wlpin, which is not a listed clock pin"]]
    list [expr {$lat >= 1}] [llength [lsearch -all -glob [dict get $w faults] "*col?0?.u_cg reaches 0 of*"]] \
        [llength [dict get $b faults]] [catch {zu::block_budget_verdict [dict get $b total_ff]}]
} -result {1 1 1 1}

cleanupTests
