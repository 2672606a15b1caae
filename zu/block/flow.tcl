# zu/block/flow.tcl -- the routed block: the design spec.tcl names (today
# block/cfgslice/, a configuration slice of the five zuloom cells), built by
# OpenROAD-flow-scripts (sky130hd) and signed off
# (zu/block/signoff.tcl):
#   timing  OpenSTA on the final netlist with the kit's and our Liberty and
#           the flow's SPEF: setup, hold, each latch's closing-edge margin
#           (time borrowing read, not hidden), no pin of our cell unclocked
#           or unconstrained, no slew/cap/fanout/pulse-width violator
#   DRC     Magic drc(full) on the flattened merged GDS; the kit's KLayout
#           deck (feol, beol, offgrid) on it
#   LVS     Magic's extraction of the merged GDS against the routed netlist
#           (write_verilog -include_pwr_gnd) with the kit's and our SPICE
# `make macro` runs zu::macro (here).  Everything it writes lands under
# build/block/<design>/ but the short report reports/block_<design>.txt.
# Numbers (SDC, derates, RC decks, limits) come from spec.tcl only.
# This file runs the tools (zu::block_tool: openroad, sta), the flow, and
# the whole run: inputs, flow, sign-off, report.  The design dict every
# block proc takes is zu/block/design.tcl's.

# ---------------------------------------------------------------- running tools

# Run an OpenROAD-family tool (openroad or sta) on a script; the log goes to
# log.  Errors when the tool fails or its output has no ZU-DONE line.
proc zu::block_tool {tool script log} {
    zu::need_tool $tool
    set sfile [file rootname $log].tcl
    zu::so_spit $sfile "$script\nputs ZU-DONE\n"
    # -no_init: no ~/.sta or ~/.openroad of the user's changes the run.
    set rc [catch {exec $tool -no_init -no_splash -exit $sfile >& $log} err]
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
    foreach sub {results logs objects reports} { file delete -force [file join $w $sub sky130hd [dict get $d name] [zu::block_variant $d]] }
    set cores [expr {[info exists env(NUM_CORES)] && $env(NUM_CORES) ne "" ? $env(NUM_CORES) : 2}]
    # The flow's make is a make of its own: none of a calling make's flags
    # (`make test` runs this beside the view rebuild under -j2, whose
    # jobserver would make the flow's stages run in parallel, out of order).
    set cmd [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp ZU_BLOCK_BUILD=$w NUM_CORES=$cores \
        make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join [dict get $d src] config.mk] \
        FLOW_VARIANT=[zu::block_variant $d]]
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

# ---------------------------------------------------------------- make macro

# `make macro`: inputs from spec.tcl, the flow, the sign-off, the report.
# Errors (after writing everything) when a gate fails.
# `make macro` writes the short report into reports/ and the run-mode
# figure into the README; the gates' build (`make block`, run by `make
# test`) writes only under build/, so that a test can hold the committed
# report to what the sources make today.
proc zu::macro {} {
    set d [zu::block_design]
    set rc [catch {zu::block_run $d} text opts]
    if {[file exists [zu::block_report_built $d]]} { file copy -force [zu::block_report_built $d] [dict get $d report] }
    if {$rc} { return -options $opts $text }
    zu::block_readme [dict get $d report]
    return $text
}

proc zu::block_build {} {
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
        file mkdir [dict get [zu::block_paths $d] signoff]
        zu::so_spit [zu::block_report_built $d] "Block [dict get $d name]: no result: [lindex [split $err \n] 0]\n"
        error $err
    }
    set text [zu::block_report_text $d $sum]
    zu::so_spit [zu::block_report_built $d] $text
    set failed {}
    foreach g [zu::block_gates $d] { if {![dict get $sum $g pass]} { lappend failed $g } }
    if {[llength $failed]} { error "block [dict get $d name]: gates failed: [join $failed {, }]\n$text" }
    return $text
}

# ---------------------------------------------------------------- a design built apart

# A design dict with a src and work of its own (zu::block_variant), routed by
# the same flow and extracted by Magic as the design is
# (zu::block_mg_extract).  Returns {lvs c ext def}: the extraction's
# netlists, its .ext (instance boxes) and the placement.
proc zu::block_variant_run {d} {
    zu::block_check_views $d
    zu::block_write_inputs $d
    zu::block_flow $d
    set p [zu::block_paths $d]
    set dir [file join [dict get $p work] [zu::block_variant $d] extract]
    file delete -force $dir
    file mkdir $dir
    set name [dict get $d name]
    zu::run_magic $dir [list zu::block_mg_extract [file normalize [dict get $p gds]] $name $dir]
    return [dict create lvs [file join $dir $name.lvs.spice] c [file join $dir $name.c.spice] \
        ext [file join $dir $name.ext] def [dict get $p def]]
}

# The report the last build wrote (build/block/<design>/signoff/report.txt).
proc zu::block_report_built {d} {
    return [file join [dict get [zu::block_paths $d] signoff] report.txt]
}

# The README's run-mode rows, from a block report: between the markers, a
# table of the configuration clock's energy per cycle, ours beside the kit
# flip-flop column.
proc zu::block_readme_section {report} {
    set t [zu::so_slurp $report]
    if {![regexp -line {^runmode-100 clock energy per cycle \(last (\d+) cycles; wire from extraction: clock gate CLK (\S+) fF, word lines (\S+) fF\): zuloom column \(clkgate_1 \+ (\d+) cfglat_1\) (\S+) fJ \(clock source (\S+) \+ supply (\S+)\); \d+ x (\S+) (\S+) fJ \(clock source (\S+) \+ supply (\S+)\)$} $t \
            -> cyc wclk wwl rows ours osrc osup kit theirs ksrc ksup]} {
        error "$report has no runmode-100 energy line"
    }
    regexp -line {^runmode-100 \((\w+),} $t -> corner
    set s "| run mode, $corner, one configuration column of $rows bits, configuration clock running, per cycle | clock source | supply | total |\n|---|---:|---:|---:|\n"
    append s "| zuloom: clkgate_1 + $rows cfglat_1 (GATE low) | $osrc fJ | $osup fJ | **$ours fJ** |\n"
    append s "| kit: $rows x $kit (each holding its bit) | $ksrc fJ | $ksup fJ | $theirs fJ |\n"
    append s "\nMeasured in one ngspice run on the routed block's extraction ([file tail $report], `make macro`): the column's cells and nets with the wire capacitance Magic extracted (clock gate CLK $wclk fF, word lines $wwl fF; the kit column's clock on the same word-line wire), averaged over the last $cyc of 100 cycles."
    return $s
}

proc zu::block_readme_markers {} {
    return [list "<!-- runmode: written by zu::macro from reports/block_*.txt; do not edit -->" "<!-- end of runmode -->"]
}

proc zu::block_readme {report} {
    set readme [file join $zu::root README.md]
    set text [zu::so_slurp $readme]
    lassign [zu::block_readme_markers] begin end
    set a [string first $begin $text]; set b [string first $end $text]
    if {$a < 0 || $b < $a} { error "README.md lacks the runmode markers" }
    zu::so_spit $readme "[string range $text 0 [expr {$a + [string length $begin] - 1}]]\n[zu::block_readme_section $report]\n[string range $text $b end]"
    return $readme
}
