# zu/char/bench.tcl -- what characterization costs, measured: one corner of
# the whole library characterized on one core by this tree's characterizer
# and, side by side in the same run, by the characterizer of a reference
# commit (a git worktree of it under build/bench/<corner>/ref, with its own
# leaves).
#   make bench-char CORNER=tt REF=<commit>   (zu::char_bench corner ref)
# writes reports/bench_char_<corner>.txt: each group's transients and
# seconds in both, the totals, their ratio, and whether the two Liberty
# files hold the same figures (zu::libcmp, the rebuild gate's comparison).
# A benchmark, not a gate: the machine is shared, so the figure that counts
# is the ratio of two runs made at the same time, each on one core
# (NUM_CORES=1: one job at a time).

namespace eval zu::char {}

# One characterizer run: in tree root, corner into outdir, on one core, in
# the background.  Returns the channel of its output.
proc zu::char::bench_start {root corner outdir} {
    file mkdir $outdir
    set cmd [list env NUM_CORES=1 tclsh [file join $root zu cli.tcl] char $corner $outdir]
    set here [pwd]
    cd $root
    set chan [open "|$cmd 2>@1" r]
    cd $here
    return $chan
}

# A run's summary lines as numbers: total {transients seconds} and per
# group {transients seconds}.  An output without them is an error.
proc zu::char::bench_read {out what} {
    if {![regexp -line {^zu::char \S+: (\d+) transients in ([\d.]+) s in all$} $out -> n s]} {
        error "bench: the $what run printed no total:\n[zu::tail $out 20]"
    }
    set groups [dict create]
    foreach {- g gn gs} [regexp -all -inline -line {^  group (\S+)\s+\(.*\): (\d+) transients, ([\d.]+) s$} $out] {
        dict set groups $g [list $gn $gs]
    }
    if {![dict size $groups]} { error "bench: the $what run printed no group" }
    return [dict create total [list $n $s] groups $groups]
}

proc zu::char_bench {corner ref} {
    zu::spec::corner $corner
    zu::need_tool git ngspice magic
    set refdir [file join $zu::root build bench $corner ref]
    file delete -force $refdir
    catch {exec git -C $zu::root worktree prune}
    if {[catch {exec git -C $zu::root worktree add --detach $refdir $ref 2>@1} err]} {
        error "bench: no worktree of '$ref': $err"
    }
    set refhash [exec git -C $refdir rev-parse --short HEAD]
    set newhash [exec git -C $zu::root rev-parse --short HEAD]
    set dirty [expr {[exec git -C $zu::root status --porcelain --untracked-files=no] ne ""}]
    # the reference tree's leaves, drawn by its own generators
    foreach c [lmap d [glob -type d [file join $refdir cells *]] {file tail $d}] {
        exec env -u MAKEFLAGS make -C $refdir --no-print-directory leaf CELL=$c >& [file join $refdir build.leaf.$c.txt]
    }
    set out [file join $zu::root build bench $corner]
    set runs [dict create new [file join $out new] ref [file join $out ref_out]]
    set chans [dict create]
    set t0 [clock milliseconds]
    dict set chans new [zu::char::bench_start $zu::root $corner [dict get $runs new]]
    dict set chans ref [zu::char::bench_start $refdir $corner [dict get $runs ref]]
    set text [dict create]
    dict for {k ch} $chans {
        set o [read $ch]
        if {[catch {close $ch} e]} { error "bench: the $k run failed: $e\n[zu::tail $o 20]" }
        dict set text $k $o
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set r [dict create]
    foreach k {new ref} { dict set r $k [zu::char::bench_read [dict get $text $k] $k] }
    set lib [zu::spec::corner $corner lib]
    set diff [zu::libcmp::compare_files [file join [dict get $runs ref] $lib] [file join [dict get $runs new] $lib]]
    set same [expr {[zu::so_slurp [file join [dict get $runs ref] $lib]] eq [zu::so_slurp [file join [dict get $runs new] $lib]]}]
    set s "Characterization cost at $corner, one core each, both runs side by side ([format %.0f $wall] s of wall time in all).\n"
    append s "Written by zu::char_bench (zu/char/bench.tcl): `make bench-char CORNER=$corner REF=$ref`.\n"
    append s "reference: $refhash ($ref); this tree: $newhash[expr {$dirty ? " with uncommitted changes" : ""}].\n\n"
    append s [format "%-12s %12s %10s %12s %10s %8s\n" group "ref trans." "ref s" "new trans." "new s" "ratio"]
    set groups [lsort -unique [concat [dict keys [dict get $r ref groups]] [dict keys [dict get $r new groups]]]]
    foreach g $groups {
        lassign [expr {[dict exists $r ref groups $g] ? [dict get $r ref groups $g] : {0 0}}] rn rs
        lassign [expr {[dict exists $r new groups $g] ? [dict get $r new groups $g] : {0 0}}] nn ns
        append s [format "%-12s %12d %10.1f %12d %10.1f %8s\n" $g $rn $rs $nn $ns [expr {$ns > 0 ? [format %.2f [expr {$rs / $ns}]] : "-"}]]
    }
    lassign [dict get $r ref total] rn rs
    lassign [dict get $r new total] nn ns
    append s [format "%-12s %12d %10.1f %12d %10.1f %8.2f\n" "all" $rn $rs $nn $ns [expr {$rs / $ns}]]
    append s "\nratio: the reference's seconds over this tree's (a group's own job time, its model loads included; the corner's total as each run printed it).\n"
    append s "Liberty ($lib): [expr {$same ? "byte-identical" : "[llength $diff] figures outside the rebuild tolerance (zu::libcmp)"}].\n"
    foreach d [lrange $diff 0 9] { append s "  $d\n" }
    set lines [split [dict get $text new] \n]
    set at [lsearch -regexp $lines {^zu::char \S+: }]
    append s "\nThis tree's cost by phase:\n[join [lrange $lines $at end] \n]\n"
    set rep [file join $zu::root reports bench_char_$corner.txt]
    zu::so_spit $rep $s
    catch {exec git -C $zu::root worktree remove --force $refdir}
    return $rep
}
