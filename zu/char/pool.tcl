# zu/char/pool.tcl -- characterization's jobs over the machine's cores.
#
# A run (one corner or several) is a set of independent jobs, each a child
# process (`tclsh zu/cli.tcl char_job ...`) with an ngspice process of one
# thread and a run folder of its own, NUM_CORES of them at a time:
#   extract <cell>              the cell and its kit peer extracted from
#                               their layouts (Magic), once for every corner
#   group <corner> <cell>       the cell's group at a corner (zu::char::group_job)
#   scale <corner> <cell> <v>   model set v of a calibrated corner, after the
#                               group (zu::char::scale_job)
#   finish <corner> <outdir>    when every job of the corner is done: the
#                               merge, the Liberty and the report
# The longest jobs start first (their transients in the committed report,
# reports/char_<corner>.txt), so that no core waits on one long job at the
# end.  A job that fails stops its corner: no job of it starts after, its
# finish never runs, and nothing of the corner is written; the other
# corners go on, and the run ends with the failed job's error.
#
# Files: build/char/extract/<cell>/ (extraction), build/char/<corner>/
# (prepared netlists, groups.tcl, results.tcl), build/char/<corner>/run/<job>/
# (a job's decks, ngspice folder, log and result).

# The number of jobs at a time: NUM_CORES (the Makefile exports it), else
# the processors the machine has.
proc zu::num_cores {} {
    global env
    if {[info exists env(NUM_CORES)] && [string is integer -strict $env(NUM_CORES)] && $env(NUM_CORES) > 0} {
        return $env(NUM_CORES)
    }
    if {![catch {exec nproc} n] && [string is integer -strict $n] && $n > 0} { return $n }
    return 1
}

proc zu::char::corner_dir {corner} { return [zu::build_dir char $corner] }
proc zu::char::run_dir {corner job} { return [zu::build_dir char $corner run $job] }
proc zu::char::extract_dir {cell} { return [zu::build_dir char extract $cell] }

# Read and write a job's result (a Tcl value in a file): written under a
# name of its own and renamed, so a reader never sees half of one.
proc zu::char::put {path value} {
    set tmp $path.[pid].tmp
    set f [open $tmp w]; puts $f $value; close $f
    file rename -force $tmp $path
}
proc zu::char::get {path} {
    if {![file exists $path]} { error "no job result $path" }
    set f [open $path]; set v [read $f]; close $f
    return $v
}

# ---- the jobs (run in a child process each) ------------------------------------

proc zu::char_job {what args} {
    switch -- $what {
        extract {
            lassign $args cell
            set dir [zu::char::extract_dir $cell]
            set full [zu::full_name $cell]
            set gds [file join $zu::root build cells $cell $full.gds]
            zu::run_magic $dir [list zu::extract_cell $gds $full $dir c]
            zu::run_magic $dir [list zu::extract_cell [zu::kit hdgds] [zu::cell::peer $cell] $dir c]
            return
        }
        group {
            lassign $args corner cell
            set g [zu::char::group_of $corner $cell]
            set dir [zu::char::run_dir $corner $cell]
            zu::char::put [file join $dir result.tcl] [zu::char::group_job $corner $dir $g]
            return
        }
        scale {
            lassign $args corner cell v
            set g [zu::char::group_of $corner $cell]
            set res [dict get [zu::char::get [file join [zu::char::run_dir $corner $cell] result.tcl]] res]
            set dir [zu::char::run_dir $corner $cell@$v]
            zu::char::put [file join $dir result.tcl] [zu::char::scale_job $corner $dir $g $res $v]
            return
        }
        finish {
            lassign $args corner outdir
            set groups [zu::char::get [file join [zu::char::corner_dir $corner] groups.tcl]]
            set jobs {}
            foreach job [zu::char::corner_jobs $corner $groups] {
                dict set jobs $job [zu::char::get [file join [zu::char::run_dir $corner $job] result.tcl]]
            }
            set data [zu::char::assemble $corner $groups $jobs]
            set out [zu::char::finish $corner $outdir [zu::char::corner_dir $corner] $data]
            # "in all": every job of the corner, one after another
            set secs 0.0
            dict for {job j} $jobs { set secs [expr {$secs + [dict get $j seconds]}] }
            return [zu::char::summary $corner $out $secs]
        }
        default { error "zu::char_job: no job '$what'" }
    }
}

# A group of a corner, as the pool prepared it (groups.tcl).
proc zu::char::group_of {corner cell} {
    foreach g [zu::char::get [file join [zu::char::corner_dir $corner] groups.tcl]] {
        if {[dict get $g name] eq $cell} { return $g }
    }
    error "characterization at $corner has no group $cell"
}

# The job names of a corner: each group, then each group at each model set
# of its calibration.
proc zu::char::corner_jobs {corner groups} {
    set out [lmap g $groups {dict get $g name}]
    set c [zu::spec::corner $corner]
    if {[dict exists $c scale]} {
        foreach g $groups { foreach v [dict keys [dict get $c scale]] { lappend out [dict get $g name]@$v } }
    }
    return $out
}

# ---- the pool (the parent process) ----------------------------------------------

# The groups of a corner from the extracted cells: each netlist prepared
# into the corner's folder (the independent benches read it there).
proc zu::char::prepare_corner {corner cells} {
    set dir [zu::char::corner_dir $corner]
    file delete -force [file join $dir run] [file join $dir groups.tcl]
    set groups {}
    foreach cell $cells { lappend groups [zu::char::layout_group $dir [zu::char::extract_dir $cell] $cell] }
    zu::char::put [file join $dir groups.tcl] $groups
    return $groups
}

# A job's weight for the order of starting: the group's transients in the
# committed report of its corner (a cell not in it first: unknown is long).
proc zu::char::weight {corner cell} {
    set p [file join $zu::root reports char_$corner.txt]
    if {[file exists $p]} {
        set f [open $p]; set t [read $f]; close $f
        if {[regexp -line "^\\s*group $cell\\s+\\S+\\s+(\\d+) transients" $t -> n]} { return $n }
    }
    return 100000
}

# Run the corners' jobs; write each corner whose every job succeeded.
# Returns the finishing lines of every corner; errors with the failed jobs'
# messages when one failed.
proc zu::char::pool {corners outdir cells} {
    foreach corner $corners { zu::spec::corner $corner }
    zu::need_tool ngspice magic
    if {![llength $cells]} { set cells [zu::cells] }
    foreach cell $cells {
        zu::cell_dir $cell
        if {[catch {zu::cell::get $cell} err]} { error "characterization of $cell: $err" }
        set gds [file join $zu::root build cells $cell [zu::full_name $cell].gds]
        if {![file exists $gds]} { error "characterization of $cell: no layout $gds: run `make leaf CELL=$cell` first" }
    }
    set outdir [file normalize $outdir]
    variable P
    set P [dict create running {} failed {} out {} t0 [clock milliseconds] waiting {} done {}]
    # jobs: name -> {cmd after weight corner}
    set jobs {}
    foreach cell $cells {
        dict set jobs extract/$cell [dict create cmd [list extract $cell] after {} weight 1000000 corner {}]
    }
    foreach corner $corners {
        set c [zu::spec::corner $corner]
        set mine {}
        foreach cell $cells {
            set w [zu::char::weight $corner $cell]
            # calibrated corners have the longer windows (and more jobs)
            if {[dict exists $c scale]} { set w [expr {$w + 1}] }
            dict set jobs $corner/$cell [dict create cmd [list group $corner $cell] \
                after [lmap x $cells {string cat extract/ $x}] weight $w corner $corner]
            lappend mine $corner/$cell
            if {[dict exists $c scale]} {
                foreach v [dict keys [dict get $c scale]] {
                    dict set jobs $corner/$cell@$v [dict create cmd [list scale $corner $cell $v] \
                        after [list $corner/$cell] weight 1 corner $corner]
                    lappend mine $corner/$cell@$v
                }
            }
        }
        dict set jobs $corner/finish [dict create cmd [list finish $corner $outdir] after $mine weight 2000000 corner $corner]
    }
    dict set P waiting $jobs
    dict set P cells $cells
    dict set P corners $corners
    dict set P prepared {}
    set n [zu::num_cores]
    dict set P slots $n
    zu::char::pool_fill
    while {[dict size [dict get $P running]]} { vwait ::zu::char::P_tick }
    set failed [dict get $P failed]
    if {[dict size $failed]} {
        set msgs {}
        dict for {corner m} $failed { lappend msgs $m }
        error [join $msgs \n]
    }
    # (each corner's lines were printed as it finished)
    return
}

# Start ready jobs, heaviest first, while a slot is free.
proc zu::char::pool_fill {} {
    variable P
    while {[dict size [dict get $P running]] < [dict get $P slots]} {
        set best {}; set bw -1
        dict for {name j} [dict get $P waiting] {
            if {[dict get $j corner] ne "" && [dict exists $P failed [dict get $j corner]]} continue
            set ready 1
            foreach a [dict get $j after] { if {$a ni [dict get $P done]} { set ready 0; break } }
            if {$ready && [dict get $j weight] > $bw} { set best $name; set bw [dict get $j weight] }
        }
        if {$best eq ""} break
        set j [dict get $P waiting $best]
        dict unset P waiting $best
        set corner [dict get $j corner]
        # a corner's groups are prepared (netlists, groups.tcl) once every
        # extraction is done, before its first job
        if {$corner ne "" && $corner ni [dict get $P prepared]} {
            if {[catch {zu::char::prepare_corner $corner [dict get $P cells]} err]} {
                dict set P failed $corner "characterization at $corner failed: $err"
                continue
            }
            dict lappend P prepared $corner
        }
        set log [file join [zu::char::job_log_dir $best] log]
        set lf [open $log w]
        set chan [open |[list [info nameofexecutable] [file join $zu::root zu cli.tcl] char_job {*}[dict get $j cmd] 2>@1] r]
        fconfigure $chan -blocking 0
        fileevent $chan readable [list zu::char::pool_read $best $chan $lf $log]
        dict set P running $best $chan
    }
}

proc zu::char::job_log_dir {name} {
    if {[string match extract/* $name]} { return [zu::char::extract_dir [string range $name 8 end]] }
    lassign [split $name /] corner job
    if {$job eq "finish"} { return [zu::char::corner_dir $corner] }
    return [zu::char::run_dir $corner $job]
}

# A job's output goes to its log; when its process ends, note it, stop its
# corner if it failed, and start more.
proc zu::char::pool_read {name chan lf log} {
    variable P
    puts -nonewline $lf [read $chan]
    if {![eof $chan]} return
    close $lf
    fconfigure $chan -blocking 1
    set rc [catch {close $chan} err]
    dict unset P running $name
    set f [open $log]; set out [string trimright [read $f]]; close $f
    if {$rc} {
        # the job's own error (zu/cli.tcl prints "zuloom: <error>")
        set at [string first "zuloom: " $out]
        set msg [expr {$at >= 0 ? [string range $out [expr {$at + 8}] end] : "job $name failed: [zu::tail $out 10]"}]
        if {[string match extract/* $name]} {
            # an extraction feeds every corner
            foreach corner [dict get $P corners] {
                if {![dict exists $P failed $corner]} { dict set P failed $corner $msg }
            }
        } else {
            set corner [lindex [split $name /] 0]
            if {![dict exists $P failed $corner]} { dict set P failed $corner $msg }
        }
        puts stderr "zuloom: $name failed (log $log)"
    } else {
        dict lappend P done $name
        if {[string match */finish $name]} {
            dict lappend P out $out
            puts $out
            flush stdout
        }
    }
    zu::char::pool_fill
    set ::zu::char::P_tick 1
}
