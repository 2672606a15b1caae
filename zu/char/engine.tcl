# zu/char/engine.tcl -- characterization: every zuloom leaf beside its kit
# peer (zu/char/netlist.tcl), simulated in ngspice.  Each leaf and its peer
# form a group with a process and a circuit of its own, which loads the
# models once: a group's transients simulate only its two cells, side by
# side, so that a corner costs the sum of what each cell needs (a buffer
# needs no bisection of constraints), not the number of cells times the
# longest cell's needs.  The groups (and a calibrated corner's model sets)
# are jobs that run side by side over the cores (zu/char/pool.tcl).
#
#   zu::char corner outdir ?cells?  -> outdir/<lib of corner> (zuloom cells only),
#                                      the figure report, build/char/<corner>/results.tcl
#
# How a group is characterized follows its leaf's kind (definition):
# zu/char/latch.tcl, combinational.tcl, tristate.tcl, clockgate.tcl,
# flipflop.tcl.  Conventions are the kit's (read from
# its Liberty at run time): delay 50 %, slew 20-80 % (spec thresholds), ramp
# inputs driven by ideal sources, the slew/load grid (and constraint grid)
# of the peer at the same corner, constraints by delay degradation
# (violation_delay_degrade_pct of the kit).  Times inside zu/char are in
# seconds and farads; the Liberty writer converts to the kit's units.
namespace eval zu::char {
    variable nsim 0
    # What a job's transients cost, by phase (zu::char::phase): phase ->
    # {transients n seconds s}, the seconds those of ngspice's answers; and
    # the model loads (each deck's load, models included): {loads n seconds s}.
    variable cost {}
    variable model_loads {loads 0 seconds 0.0}
    # The corner being characterized (set by the job: zu::char::group_job,
    # zu::char::scale_job).
    variable corner tt
    # Settling time over the spec's (zu::char::spacing): 1 but in calibration runs.
    variable window_scale 1.0
}

proc zu::char::opt {key} { return [dict get $zu::spec::char $key] }
proc zu::char::settle_base {} { return [dict get $zu::spec::char settle_base $zu::char::corner] }
proc zu::char::th {key} { return [dict get $zu::spec::thresholds $key] }

# Full 0-100 % ramp of a 20-80 % slew.
proc zu::char::ramp {slew} {
    return [expr {$slew / ([zu::char::th slew_upper] - [zu::char::th slew_lower])}]
}

# Event spacing: the input ramp, the slowest delay and a settled output
# (settle_s_per_f * load, spec) after it.
# window_scale stretches the settling time of the load in a calibration run
# (zu::char::scale).
proc zu::char::spacing {slew load} {
    variable window_scale
    return [expr {2.0 * [zu::char::ramp $slew] + [zu::char::settle_base] + $window_scale * [zu::char::opt settle_s_per_f] * $load}]
}

proc zu::char::range {n} { set o {}; for {set i 0} {$i < $n} {incr i} { lappend o $i }; return $o }

# A group's cells (a zuloom cell and its kit peer) are simulated in one
# circuit, so a measure returns one value per cell: tbl holds, depth lists
# deep, such per-cell lists.  zu::char::scatter gives cell k (of the list
# in cellsVar) the keys path set to tbl with every per-cell list replaced
# by its k-th value.
proc zu::char::scatter {cellsVar keys tbl {depth 0}} {
    upvar 1 $cellsVar cells
    foreach k [zu::char::range [llength $cells]] {
        set c [lindex $cells $k]
        dict set c {*}$keys [zu::char::column $tbl $k $depth]
        lset cells $k $c
    }
}
proc zu::char::column {tbl k depth} {
    if {$depth == 0} { return [lindex $tbl $k] }
    return [lmap x $tbl {zu::char::column $x $k [expr {$depth - 1}]}]
}

# What the kinds that hold state (latch, clock gate, flip-flop) return:
# the group's grids and sequence, and its cells.
proc zu::char::state_group {slews loads cslews cload seq out grid cells} {
    return [dict create group [dict create slews $slews loads $loads cslews $cslews cload $cload \
        gridseq [list $seq $out] degrade_pct [dict get $grid degrade_pct]] cells $cells]
}

proc zu::char::need {r key what} {
    if {![dict exists $r $key]} { error "measurement failed: $what ($key)" }
}

# Eight significant digits, the way the numbers are written and compared.
proc zu::char::fmt {x} { return [format %.8g $x] }

# Roles of a group by direction.
proc zu::char::inputs {group} {
    set out {}
    dict for {role r} [dict get $group roles] { if {[dict get $r dir] eq "input"} { lappend out $role } }
    return $out
}
proc zu::char::outputs {group} {
    set out {}
    dict for {role r} [dict get $group roles] { if {[dict get $r dir] eq "output"} { lappend out $role } }
    return $out
}

# ---- the deck: one circuit a group ---------------------------------------------
# The combined library's `.lib <corner>` section includes
# corners/<corner>.spice, which brings sky130_fd_pr__special_pfet_01v8_hvt
# (and special_nfet_01v8) from libs.ref/sky130_fd_pr/spice/*__<corner>.pm3.spice:
# one bin, W 0.36-0.42 um at L 0.15-0.18 um, which the W 0.36 keeper pfets of
# some kit cells need (the plain pfet_01v8_hvt has no bin there).
# Nodes of cell k: <role>_k for every role (an input driven by source
# v<role>_k; a peer pin of the other sense by v<role>_n_k on <role>_n_k),
# each output loaded by cl<role>_k; vdd_k its supply.
proc zu::char::node {role} { return "[string tolower $role]_%k" }

proc zu::char::deck {path corner group} {
    set c [zu::spec::corner $corner]
    set vdd [dict get $c vdd]
    set t "* zuloom group [dict get $group name], corner $corner (written by zu/char/engine.tcl)\n"
    # a variant circuit (a corner's calibration, zu::char::scale) names its
    # own model set and process section
    if {[dict exists $group models]} {
        append t [zu::spice::corner_lines $corner {*}[dict get $group models]]
    } else {
        append t [zu::spice::corner_lines $corner]
    }
    append t ".options reltol=[zu::char::opt reltol] chgtol=[zu::char::opt chgtol]\n"
    set k 0
    foreach d [dict get $group duts] {
        append t ".include [dict get $d netlist]\n"
        append t "* [dict get $d cell]\n"
        append t "vdd_$k vdd_$k 0 $vdd\n"
        foreach role [zu::char::inputs $group] {
            set r [string tolower $role]
            append t "v${r}_$k ${r}_$k 0 pwl(0 0 1 0)\n"
            if {[lindex [dict get $d pins $role] 1]} { append t "v${r}_n_$k ${r}_n_$k 0 pwl(0 $vdd 1 $vdd)\n" }
        }
        foreach role [zu::char::outputs $group] { append t "cl[string tolower $role]_$k [string tolower $role]_$k 0 1f\n" }
        set conn {}
        foreach p [dict get $d ports] {
            set node {}
            dict for {role pi} [dict get $d pins] {
                lassign $pi pin inv
                if {$pin eq $p} { set node [string tolower $role][expr {$inv ? "_n" : ""}]_$k }
            }
            if {$node eq ""} {
                switch -- $p {
                    VPWR - VPB { set node vdd_$k }
                    VGND - VNB { set node 0 }
                    default { error "[dict get $d cell]: port $p has no role" }
                }
            }
            lappend conn $node
        }
        append t "x_$k $conn [dict get $d cell]\n"
        incr k
    }
    # Only what the measures read is kept of each transient (every role's
    # node, every source's current): with every node of the extracted
    # netlists kept, ngspice spent its time storing vectors no measure reads.
    # What is kept does not change the time steps or the values.
    set keep {}
    for {set j 0} {$j < $k} {incr j} {
        set d [lindex [dict get $group duts] $j]
        lappend keep "i(vdd_$j)"
        foreach role [zu::char::inputs $group] {
            set r [string tolower $role]
            lappend keep "v(${r}_$j)" "i(v${r}_$j)"
            if {[lindex [dict get $d pins $role] 1]} { lappend keep "v(${r}_n_$j)" "i(v${r}_n_$j)" }
        }
        foreach role [zu::char::outputs $group] { lappend keep "v([string tolower $role]_$j)" }
    }
    append t ".save [join $keep { }]\n"
    append t ".end\n"
    set f [open $path w]; puts -nonewline $f $t; close $f
    return $path
}

# Load every group's deck into one session and note each one's circuit
# number (ngspice numbers the circuits it holds, the last loaded first: read
# from `setcirc`'s list by the deck's title).
# A group may bring circuits of its own beside its main one (key `extra`,
# whole group dicts of other names: a tri-state driver's output held by a
# source); each is loaded and selected the same way.
proc zu::char::open_groups {dir corner groups} {
    set S {}
    set circ {}
    set all {}
    foreach g $groups {
        lappend all $g
        if {[dict exists $g extra]} { lappend all {*}[dict get $g extra] }
    }
    variable model_loads
    foreach g $all {
        set deck [zu::char::deck [file join $dir group_[dict get $g name].cir] $corner $g]
        set t0 [clock microseconds]
        if {$S eq ""} { set S [zu::spice::open_session $dir $deck] } else { zu::spice::load $S $deck }
        dict incr model_loads loads
        dict set model_loads seconds [expr {[dict get $model_loads seconds] + ([clock microseconds] - $t0) / 1e6}]
    }
    set out [zu::spice::send $S setcirc]
    foreach g $all {
        if {![regexp -line "^\\s*(?:Current)?\\s*(\\d+)\\s+\\* zuloom group [dict get $g name], " $out -> n]} {
            zu::spice::close_session $S
            error "ngspice holds no circuit of group [dict get $g name]:\n$out"
        }
        dict set circ [dict get $g name] $n
    }
    return [list $S $circ]
}

# Make group g's circuit the current one.
proc zu::char::select {S circ g} {
    zu::spice::send $S "setcirc [dict get $circ [dict get $g name]]"
}

# ---- one transient for every cell of a group ------------------------------------
# stims: one per cell, a dict {init {role v ...} edges {{t50 role value ramp} ...}}
# (values in volts); loads: one load (F) per cell on every output; meas: one
# list of meas specs per cell (see zu::char::m_*), each {name text}; names
# are suffixed with the cell index.  Returns one dict of measured values per
# cell.
proc zu::char::transient {S group stims loads tstop meas {tmax {}}} {
    if {$tmax eq ""} { set tmax [zu::char::opt tmax] }
    set vdd [zu::spec::corner $zu::char::corner vdd]
    set ins [zu::char::inputs $group]
    set cmds {}
    set k 0
    foreach st $stims load $loads d [dict get $group duts] {
        foreach role $ins {
            set v0 [dict get $st init $role]
            set tr {}
            foreach e [dict get $st edges] {
                lassign $e t50 r v ramp
                if {$r eq $role} { lappend tr [list $t50 $v $ramp] }
            }
            set tr [lsort -real -index 0 $tr]
            set last $v0
            foreach e $tr {
                if {[lindex $e 1] == $last} { error "stimulus of $role: an edge at [lindex $e 0] s does not change the value (edges out of order)" }
                set last [lindex $e 1]
            }
            set r [string tolower $role]
            lappend cmds "alter @v${r}_$k\[pwl\] = \[ [zu::spice::pwl $v0 $tr] \]"
            if {[lindex [dict get $d pins $role] 1]} {
                set inv {}
                foreach e $tr { lappend inv [list [lindex $e 0] [expr {$vdd - [lindex $e 1]}] [lindex $e 2]] }
                lappend cmds "alter @v${r}_n_$k\[pwl\] = \[ [zu::spice::pwl [expr {$vdd - $v0}] $inv] \]"
            }
        }
        foreach role [zu::char::outputs $group] { lappend cmds "alter cl[string tolower $role]_$k = $load" }
        incr k
    }
    lappend cmds "tran [zu::char::opt tstep] $tstop 0 $tmax"
    set k 0
    foreach ms $meas d [dict get $group duts] {
        foreach role $ins {
            set r [string tolower $role]
            # the current and the power of a role's source(s): a pin of the
            # other sense is driven by its own source (v<role>_n)
            set c "i(v${r}_$k)"
            set p "v(${r}_$k)*i(v${r}_$k)"
            if {[lindex [dict get $d pins $role] 1]} {
                append c " + i(v${r}_n_$k)"
                append p " + v(${r}_n_$k)*i(v${r}_n_$k)"
            }
            lappend cmds "let c${r}_$k = $c" "let p${r}_$k = $p"
        }
        foreach m $ms {
            lassign $m name text
            lappend cmds "meas tran ${name}_$k [string map [list %k $k] $text]"
        }
        incr k
    }
    lappend cmds "destroy all"
    variable nsim
    incr nsim
    set t0 [clock microseconds]
    set got [zu::spice::measures [zu::spice::send $S {*}$cmds]]
    zu::char::charge [zu::char::phase] [expr {([clock microseconds] - $t0) / 1e6}]
    set out {}
    set k 0
    foreach ms $meas {
        set r {}
        foreach m $ms {
            set key "[lindex $m 0]_$k"
            if {[dict exists $got $key]} { dict set r [lindex $m 0] [dict get $got $key] }
        }
        lappend out $r
        incr k
    }
    return $out
}

# The phase a transient belongs to, from the procs that asked for it: the
# delay and energy grid (grid_runs), a constraint's bisection or its
# reference (bisect, constraint), a pulse width (min_pulse), leakage, a
# calibration's model ratios (scale::run); anything else is "other".
proc zu::char::phase {} {
    for {set l [expr {[info level] - 1}]} {$l >= 1} {incr l -1} {
        switch -glob -- [lindex [info level $l] 0] {
            *::min_pulse { return "pulse widths" }
            *::bisect { return constraints }
            *::constraint { return "constraint references" }
            *::grid_runs { return "delay grid" }
            *::leakage { return leakage }
            *::scale::run { return "model ratios" }
        }
    }
    return other
}

# Add one transient of s seconds to phase's cost.
proc zu::char::charge {phase s} {
    variable cost
    set n 0; set t 0.0
    if {[dict exists $cost $phase]} { lassign [dict values [dict get $cost $phase]] n t }
    dict set cost $phase [dict create transients [incr n] seconds [expr {$t + $s}]]
}

# Two jobs' costs added (dicts with cost and model_loads, as the jobs return).
proc zu::char::cost_add {a b} {
    foreach k {loads seconds} {
        dict set a model_loads $k [expr {[dict get $a model_loads $k] + ([dict exists $b model_loads $k] ? [dict get $b model_loads $k] : 0)}]
    }
    if {[dict exists $b cost]} {
        dict for {ph c} [dict get $b cost] {
            foreach k {transients seconds} {
                set x [expr {[dict exists $a cost $ph $k] ? [dict get $a cost $ph $k] : 0}]
                dict set a cost $ph $k [expr {$x + [dict get $c $k]}]
            }
        }
    }
    return $a
}

# The cost lines of a job's result (its `cost` and `model_loads`), indented.
proc zu::char::cost_lines {job indent} {
    set out {}
    if {[dict exists $job model_loads]} {
        lappend out [format "%smodel loads: %d, %.1f s" $indent [dict get $job model_loads loads] [dict get $job model_loads seconds]]
    }
    if {[dict exists $job cost]} {
        dict for {ph c} [dict get $job cost] {
            lappend out [format "%s%-22s %5d transients, %6.1f s of ngspice" $indent $ph: [dict get $c transients] [dict get $c seconds]]
        }
    }
    return $out
}

# Measure specs.  Nodes: <role>_%k; sources v<role>_%k, vdd_%k.
proc zu::char::dir_word {v} { return [expr {$v ? "rise" : "fall"}] }

# 50 % input to 50 % output, counting crossings from time from.
proc zu::char::m_delay {name in vin out vout from vdd} {
    set h [expr {$vdd * [zu::char::th delay]}]
    return [list $name "trig v([zu::char::node $in]) val=$h td=$from [zu::char::dir_word $vin]=1 targ v([zu::char::node $out]) val=$h td=$from [zu::char::dir_word $vout]=1"]
}
proc zu::char::m_slew {name out vout from vdd} {
    set lo [expr {$vdd * [zu::char::th slew_lower]}]
    set hi [expr {$vdd * [zu::char::th slew_upper]}]
    if {$vout} { return [list $name "trig v([zu::char::node $out]) val=$lo td=$from rise=1 targ v([zu::char::node $out]) val=$hi td=$from rise=1"] }
    return [list $name "trig v([zu::char::node $out]) val=$hi td=$from fall=1 targ v([zu::char::node $out]) val=$lo td=$from fall=1"]
}
# charge through a role's source(s), or the supply's (src dd), over a window
# (negative: delivered by it)
proc zu::char::m_charge {name src from to} {
    set v [expr {$src eq "dd" ? "i(vdd_%k)" : "c[string tolower $src]_%k"}]
    return [list $name "integ $v from=$from to=$to"]
}
# energy a driving source delivered into the cell (negative: delivered)
proc zu::char::m_srcenergy {name role from to} { return [list $name "integ p[string tolower $role]_%k from=$from to=$to"] }
proc zu::char::m_at {name role t} { return [list $name "find v([zu::char::node $role]) at=$t"] }
proc zu::char::m_max {name role from to} { return [list $name "max v([zu::char::node $role]) from=$from to=$to"] }
proc zu::char::m_min {name role from to} { return [list $name "min v([zu::char::node $role]) from=$from to=$to"] }

# Edge list in volts: {t50 role 0/1 ramp} -> {t50 role V ramp}
proc zu::char::volts {edges vdd} {
    set out {}
    foreach e $edges {
        lassign $e t role v r
        lappend out [list $t $role [expr {$v ? $vdd : 0}] $r]
    }
    return $out
}
proc zu::char::volts_init {init vdd} {
    set out {}
    dict for {role v} $init { dict set out $role [expr {$v ? $vdd : 0}] }
    return $out
}

# ---- one event sequence at one grid point ------------------------------------
# A sequence is a list of events {tag edge before out}: edge {role value},
# before the state of every role before it (inputs and the watched output
# role), out the output's new value, "-" for an event that must leave it
# alone, or "z" for one after which it floats (a disabled driver's: held by
# its load only, and not judged).  One transient a (slew, load) point runs the sequence through every
# cell of the group; each event is spaced P apart and measured in its own
# window: delay and transition where the output moves, its largest
# excursion where it must not, and the charge and energy every source puts
# in (supply, the edge's own source during its ramp and over the window, the
# other inputs' sources: a steady input that feeds a pass gate pays too).
proc zu::char::run_sequence {S group sequence outrole slew load vdd} {
    # load: one for every cell, or one each
    set duts [dict get $group duts]
    set eachload [expr {[llength $load] == [llength $duts] ? $load : [lrepeat [llength $duts] $load]}]
    set P [zu::char::spacing $slew [tcl::mathfunc::max {*}$eachload]]
    set r [zu::char::ramp $slew]
    set ins [zu::char::inputs $group]
    set edges {}
    set ms {}
    set n 0
    foreach {tag edge before out} $sequence {
        incr n
        set t [expr {$n * $P}]
        lassign $edge role v
        lappend edges [list $t $role $v $r]
        set from [expr {$t - $r / 2.0}]
        set to [expr {$from + $P}]
        set qnext [expr {$out in {- z} ? [dict get $before $outrole] : $out}]
        lappend ms [zu::char::m_charge ${tag}_qs dd $from $to]
        lappend ms [zu::char::m_charge ${tag}_qi $role $from $to]
        lappend ms [zu::char::m_charge ${tag}_qr $role $from [expr {$t + $r / 2.0}]]
        lappend ms [zu::char::m_srcenergy ${tag}_ei $role $from $to]
        foreach other $ins {
            if {$other ne $role} { lappend ms [zu::char::m_srcenergy ${tag}_eo[string tolower $other] $other $from $to] }
        }
        lappend ms [zu::char::m_at ${tag}_qend $outrole [expr {$to - 1e-12}]]
        if {$out ni {- z}} {
            lappend ms [zu::char::m_delay ${tag}_d $role $v $outrole $out $from $vdd]
            lappend ms [zu::char::m_slew ${tag}_t $outrole $out $from $vdd]
        } else {
            lappend ms [expr {$qnext ? [zu::char::m_min ${tag}_qx $outrole $from $to] : [zu::char::m_max ${tag}_qx $outrole $from $to]}]
        }
    }
    # the state before the first event
    set init {}
    lassign [lrange $sequence 0 3] - - before0
    foreach role $ins { dict set init $role [dict get $before0 $role] }
    set stims {}; set loads {}; set meas {}
    foreach d $duts l $eachload {
        lappend stims [dict create init [zu::char::volts_init $init $vdd] edges [zu::char::volts $edges $vdd]]
        lappend loads $l
        lappend meas $ms
    }
    set res [zu::char::transient $S $group $stims $loads [expr {($n + 1) * $P}] $meas]
    # check every event did what the cell's function says, then convert
    set out {}
    foreach d [dict get $group duts] r $res {
        set e {}
        foreach {tag edge before o} $sequence {
            set qnext [expr {$o in {- z} ? [dict get $before $outrole] : $o}]
            zu::char::need $r ${tag}_qend "[dict get $d cell] $tag at slew $slew load $load"
            set qend [dict get $r ${tag}_qend]
            # a driven output must end settled; a floating one (z) is not
            # judged: the coupling of an input edge kicks it by 10 to 20 %
            # of the supply, and at 100 C its leakage moves it further, as
            # it does the kit's own driver (its excursion is kept)
            set bad [expr {$o ne "z" && abs($qend - $qnext * $vdd) > [zu::char::opt settled_frac] * $vdd}]
            if {$bad} {
                error "[dict get $d cell] $tag (slew $slew load $load): $outrole ends at $qend V, expected [expr {$qnext * $vdd}] V settled: wrong function or window too short"
            }
            set others 0.0
            foreach other $ins {
                if {$other eq [lindex $edge 0]} continue
                set m ${tag}_eo[string tolower $other]
                zu::char::need $r $m "[dict get $d cell] $tag energy of the $other source"
                set others [expr {$others - [dict get $r $m]}]
            }
            set rec [dict create \
                supply [expr {-[dict get $r ${tag}_qs] * $vdd}] \
                src_energy [expr {-[dict get $r ${tag}_ei]}] \
                others_energy $others \
                pin_cap [expr {abs([dict get $r ${tag}_qi]) / $vdd}] \
                pin_cap_ramp [expr {abs([dict get $r ${tag}_qr]) / $vdd}]]
            if {$o ni {- z}} {
                zu::char::need $r ${tag}_d "[dict get $d cell] $tag delay"
                zu::char::need $r ${tag}_t "[dict get $d cell] $tag transition"
                dict set rec delay [dict get $r ${tag}_d]
                dict set rec slew [dict get $r ${tag}_t]
            } else {
                set dev [expr {abs([dict get $r ${tag}_qx] - $qnext * $vdd)}]
                dict set rec q_disturb $dev
                # (the excursion measured is toward the other rail: a
                # minimum where it holds 1, a maximum where it holds 0)
                if {$o ne "z" && $dev > [zu::char::opt glitch_frac] * $vdd} {
                    error "[dict get $d cell] $tag (slew $slew load $load): $outrole moves $dev V on an event that must leave it"
                }
            }
            dict set e $tag $rec
        }
        lappend out $e
    }
    return $out
}

# Every (slew, load) point of the grid: one run of the sequence each.
# Returns one list of per-point event dicts per cell (slew-major).
proc zu::char::grid_runs {S group sequence outrole slews loads vdd} {
    set per {}
    foreach s $slews {
        foreach l $loads {
            set res [zu::char::run_sequence $S $group $sequence $outrole $s $l $vdd]
            set k 0
            foreach r $res { dict lappend per $k $r; incr k }
        }
    }
    return [lmap k [zu::char::range [llength [dict get $group duts]]] {dict get $per $k}]
}

# ---- constraints: bisection, the cells of a group side by side --------------------
# A test is a proc that, given the trial values (one per cell), builds the
# stimuli and judges pass/fail per cell.  Bisection runs a fixed number of
# steps (spec char bisect_steps) from the bracket {fail_at pass_at}, whose
# ends are checked first, and returns the passing end.
#
# What it costs, and why a hint changes only that.  Every step halves the
# bracket at its middle, so the trial values of the whole run are fixed by
# the bracket: the same steps, the same middles, whatever is known before.
# hint (optional, one value a cell or "" for a cell without one) is where
# each cell's answer is expected (zu::char::grid_hint: its neighbours' in
# the table).  A window around it is checked first (its passing side must
# pass, its failing side fail; widened, doubling, on a side the check
# refutes, up to the bracket's own ends); then every step whose middle lies
# outside every cell's window has its outcome known from the window's ends
# (a constraint passes at every value on the passing side of one that
# passes, the monotony a bisection stands on) and is not run.  A step that
# is run runs every cell at the same middle as without a hint, in the same
# transient, so its results are the same numbers, and where pass and fail
# are monotone in the value the answer is the same value; only the number
# of transients changes (spec char hint_window: the window's first
# half-width).  Checks that contradict monotony (a pass on the failing side
# of a fail) send the run back to the bracket's ends and every step.
proc zu::char::bisect {duts test pass_at fail_at what {hint {}}} {
    set n [llength $duts]
    set sgn [expr {$pass_at > $fail_at ? 1.0 : -1.0}]
    # per cell: the value known to pass nearest the failing side (P) and the
    # value known to fail nearest the passing side (F); "" while unknown
    set P [lrepeat $n {}]; set F [lrepeat $n {}]
    if {[llength $hint] != $n || [lsearch -not -exact $hint {}] < 0} {
        set hint [lrepeat $n {}]
    }
    # the window's two sides for each cell with a hint, the bracket's ends
    # for one without (the checks of a run without hints)
    set w0 [zu::char::opt hint_window]
    set wp {}; set wf {}; set width {}
    foreach h $hint {
        if {$h eq ""} {
            lappend wp $pass_at; lappend wf $fail_at; lappend width {}
        } else {
            lappend wp [zu::char::clamp [expr {$h + $sgn * $w0}] $fail_at $pass_at]
            lappend wf [zu::char::clamp [expr {$h - $sgn * $w0}] $fail_at $pass_at]
            lappend width $w0
        }
    }
    set tries [list $wp $wf]
    while {[llength $tries]} {
        set vals [lindex $tries 0]; set tries [lrange $tries 1 end]
        set ok [{*}$test $vals]
        set next {}; set more 0
        foreach k [zu::char::range $n] {
            set v [lindex $vals $k]; set p [lindex $ok $k]
            zu::char::known P F $k $v $p $sgn
        }
        # a side still unknown: widen the window that way (doubling), at
        # most to the bracket's end, which must then pass (fail)
        if {![llength $tries]} {
            set vals {}
            foreach k [zu::char::range $n] {
                set d [lindex $duts $k]
                set p [lindex $P $k]; set f [lindex $F $k]
                if {$p ne "" && $f ne ""} { lappend vals $p; continue }
                set more 1
                if {$p eq "" && $f == $pass_at} { error "[dict get $d cell] $what: fails even at the easy end ($pass_at s) of the bracket" }
                if {$f eq "" && $p == $fail_at} { error "[dict get $d cell] $what: passes even at the hard end ($fail_at s) of the bracket" }
                set w [expr {2 * [lindex $width $k]}]
                lset width $k $w
                if {$p eq ""} {
                    lappend vals [zu::char::clamp [expr {$f + $sgn * $w}] $fail_at $pass_at]
                } else {
                    lappend vals [zu::char::clamp [expr {$p - $sgn * $w}] $fail_at $pass_at]
                }
            }
            if {$more} { lappend tries $vals }
        }
    }
    # a cell that passed on the failing side of a value it failed at is not
    # the monotony the skipped steps rely on: every cell back to the bracket's
    # own ends, checked, and every step run, as without a hint
    foreach p $P f $F {
        if {$sgn * ($p - $f) < 0} {
            set P [lrepeat $n {}]; set F [lrepeat $n {}]
            foreach k [zu::char::range $n] v [{*}$test [lrepeat $n $pass_at]] { zu::char::known P F $k $pass_at $v $sgn }
            foreach k [zu::char::range $n] v [{*}$test [lrepeat $n $fail_at]] { zu::char::known P F $k $fail_at $v $sgn }
            foreach d $duts p $P f $F {
                if {$p ne $pass_at} { error "[dict get $d cell] $what: fails even at the easy end ($pass_at s) of the bracket" }
                if {$f ne $fail_at} { error "[dict get $d cell] $what: passes even at the hard end ($fail_at s) of the bracket" }
            }
            break
        }
    }
    set lo [lrepeat $n $fail_at]; set hi [lrepeat $n $pass_at]
    for {set i 0} {$i < [zu::char::opt bisect_steps]} {incr i} {
        set mid {}
        foreach a $lo b $hi { lappend mid [expr {($a + $b) / 2.0}] }
        # the outcome each cell's middle has by the known values, "" if none
        set ok {}; set run 0
        foreach m $mid p $P f $F {
            if {$sgn * ($m - $p) >= 0} { lappend ok 1 } elseif {$sgn * ($f - $m) >= 0} { lappend ok 0 } else { lappend ok {}; set run 1 }
        }
        if {$run} {
            set ok [{*}$test $mid]
            foreach k [zu::char::range $n] { zu::char::known P F $k [lindex $mid $k] [lindex $ok $k] $sgn }
        }
        set nlo {}; set nhi {}
        foreach a $lo b $hi m $mid p $ok {
            if {$p} { lappend nlo $a; lappend nhi $m } else { lappend nlo $m; lappend nhi $b }
        }
        set lo $nlo; set hi $nhi
    }
    # the passing end: the constraint that is known to hold
    return $hi
}

# Note cell k's outcome p (1 pass, 0 fail) at value v in the known values
# (the variables named P and F of the caller, see zu::char::bisect).
proc zu::char::known {Pvar Fvar k v p sgn} {
    upvar 1 $Pvar P $Fvar F
    if {$p} {
        if {[lindex $P $k] eq "" || $sgn * ([lindex $P $k] - $v) > 0} { lset P $k $v }
    } else {
        if {[lindex $F $k] eq "" || $sgn * ($v - [lindex $F $k]) > 0} { lset F $k $v }
    }
}

proc zu::char::clamp {v a b} {
    set lo [expr {min($a, $b)}]; set hi [expr {max($a, $b)}]
    return [expr {$v < $lo ? $lo : ($v > $hi ? $hi : $v)}]
}

# Where a table point's answer is expected, from the answers before it in
# the same table (each a list with a value a cell): tbl the rows done, row
# the current row so far.  The point above-left's two neighbours carried
# over (a plane through three points), or along the row or the column
# where there is no such corner, or the only neighbour; "" for the first
# point.  A hint changes no answer (zu::char::bisect), only what it costs.
proc zu::char::grid_hint {tbl row} {
    set i [llength $tbl]; set j [llength $row]
    if {$i == 0 && $j == 0} { return {} }
    if {$i > 0 && $j > 0} {
        set a [lindex $row end]; set b [lindex $tbl end $j]; set c [lindex $tbl end [expr {$j - 1}]]
        return [lmap x $a y $b z $c {expr {$x + $y - $z}}]
    }
    if {$i == 0} { set line $row } else { set line [lmap r $tbl {lindex $r 0}] }
    if {[llength $line] == 1} { return [lindex $line 0] }
    return [lmap x [lindex $line end] y [lindex $line end-1] {expr {2 * $x - $y}}]
}

# ---- minimum pulse width, the cells of a group side by side ----------------------
# One pulse's minimum width for every cell of a group.  run: a command
# prefix that runs trial widths (one a cell) and returns each cell's
# measures: d, the delay from the pulse's leading edge to the watched
# output, and qend, that output at the end.  A width passes when the output
# ends within glitch_frac of qwant (0/1) and its delay is within the kit's
# degradation (zu::char::within_degrade) of the delay after a pulse `long`
# wide.  As in the kit, a width is never below one full input ramp r (a
# narrower "pulse" of that slew never reaches the rail): a cell that passes
# at r gets r.  The bracket's easy end: `long` itself, or with easy
# `delays` one ramp plus twice the slowest reference delay and
# bracket_margin.  Returns {values {width a cell} reference {delay a cell}}.
proc zu::char::min_pulse {duts run qwant r long vdd degrade what {easy long}} {
    set n [llength $duts]
    set refd {}
    foreach d $duts x [{*}$run [lrepeat $n $long]] {
        zu::char::need $x d "[dict get $d cell] $what reference"
        lappend refd [dict get $x d]
    }
    set test [list zu::char::pulse_test $run $qwant $vdd $refd $degrade]
    set at_floor [{*}$test [lrepeat $n $r]]
    if {$easy eq "delays"} {
        set maxd 0; foreach x $refd { set maxd [expr {max($maxd, $x)}] }
        set hi [expr {$r + 2 * $maxd + [zu::char::opt bracket_margin]}]
    } else {
        set hi $long
    }
    if {[lsearch $at_floor 0] >= 0} {
        set res [zu::char::bisect $duts $test $hi $r $what]
    } else {
        set res [lrepeat $n $r]
    }
    return [list values [lmap x $res p $at_floor {expr {$p ? $r : $x}}] reference $refd]
}

# Pass (1) or fail (0) of each cell's run of trial widths ws, as
# zu::char::min_pulse judges it.
proc zu::char::pulse_test {run qwant vdd refd degrade ws} {
    return [zu::char::taken [{*}$run $ws] $refd $qwant $vdd $degrade]
}

# Whether each cell's run (res: measures d, the delay to the watched output,
# and qend, that output at the end) took the new value qwant (0/1): the
# output ends within glitch_frac of it, with a delay within the kit's
# degradation of the cell's reference delay (refd: one a cell).  A setup,
# a recovery or a pulse that is wide enough.  Returns 1/0 a cell.
proc zu::char::taken {res refd qwant vdd degrade} {
    set ok {}
    foreach r $res ref $refd {
        set p [expr {[dict exists $r d] && [dict exists $r qend]}]
        if {$p} {
            set p [expr {abs([dict get $r qend] - $qwant * $vdd) < [zu::char::opt glitch_frac] * $vdd
                         && [zu::char::within_degrade [dict get $r d] $ref $degrade]}]
        }
        lappend ok $p
    }
    return $ok
}

# The test edges of a constraint run come after the preparation and after
# the largest offset tried, so that no trial puts an edge among the
# preparation edges.
proc zu::char::span {offsets} {
    set m 0.0
    foreach x $offsets { set m [expr {max($m, abs($x))}] }
    return $m
}

# Preparation edges (not measured) use the grid's fastest slew, spaced wide
# enough for any cell to settle at the constraint load.
proc zu::char::prep {cload slew0} {
    return [zu::char::spacing $slew0 $cload]
}

# One transient of trial stimuli, one a cell (each {edges ...} with edges
# in 0/1 values), all starting from init (role -> 0/1), ending a settled
# output after the last edge; mspec_proc gives each cell's measures from its
# stimulus and the stop time.  Returns {results tstop}.
proc zu::char::run_stims {S group stims cload vdd init mspec_proc} {
    set tstop 0
    set st2 {}; set loads {}; set meas {}
    foreach s $stims {
        foreach e [dict get $s edges] {
            set tend [expr {[lindex $e 0] + [lindex $e 3]}]
            if {$tend > $tstop} { set tstop $tend }
        }
    }
    set tstop [expr {$tstop + [zu::char::settle_base] + [zu::char::opt settle_s_per_f] * $cload}]
    foreach s $stims {
        lappend st2 [dict create init [zu::char::volts_init $init $vdd] edges [zu::char::volts [dict get $s edges] $vdd]]
        lappend loads $cload
        lappend meas [{*}$mspec_proc $s $tstop]
    }
    return [list [zu::char::transient $S $group $st2 $loads $tstop $meas] $tstop]
}

# The kit's criterion: a delay no more than degrade (a fraction) above the
# reference delay; a reference can be negative (output crossing 50 % before a
# slow input does), so the allowance is taken from its magnitude.
proc zu::char::within_degrade {d ref degrade} {
    return [expr {$d <= $ref + $degrade * abs($ref)}]
}

# ---- leakage --------------------------------------------------------------------
# A walk of states {set when ...}: set the inputs' values (role -> 0/1),
# when the Liberty state it measures (or "-" for a step that only leads to
# the next state).  Each state is held until the supply current has settled;
# leakage = vdd * supply current averaged at the end of the hold.  Floating
# stack nodes settle through off transistors over tens of microseconds, so
# each state is held leak_hold (1 ms; the time step grows to leak_tmax once
# the edges are past): 20 ns holds left the kit's dlrtp_1 100-500 times
# above its settled value.  Returns per cell {when watts ...}.
proc zu::char::leakage {S group walk init vdd slew0 load} {
    set hold [zu::char::opt leak_hold]
    set r0 [zu::char::ramp $slew0]
    set state $init
    set edges {}
    set ms {}
    set n 0
    foreach {set when} $walk {
        incr n
        set t [expr {$n * $hold}]
        dict for {role v} $set {
            if {$v != [dict get $state $role]} {
                lappend edges [list $t $role $v $r0]
                set t [expr {$t + 4 * $r0}]
            }
        }
        set state [dict merge $state $set]
        if {$when ne "-"} {
            set tend [expr {($n + 1) * $hold - 2 * $r0}]
            lappend ms [list l$n "avg i(vdd_%k) from=[expr {$tend - [zu::char::opt leak_avg]}] to=$tend"]
        }
    }
    set tstop [expr {($n + 1) * $hold}]
    set stims {}; set loads {}; set meas {}
    foreach d [dict get $group duts] {
        lappend stims [dict create init [zu::char::volts_init $init $vdd] edges [zu::char::volts $edges $vdd]]
        lappend loads $load
        lappend meas $ms
    }
    # currents of a few pA: gmin and abstol far below them for this run only
    zu::spice::send $S "option gmin=[zu::char::opt leak_gmin] abstol=[zu::char::opt leak_abstol]"
    set res [zu::char::transient $S $group $stims $loads $tstop $meas [zu::char::opt leak_tmax]]
    zu::spice::send $S "option gmin=1e-12 abstol=1e-12"
    set out {}
    foreach d [dict get $group duts] r $res {
        set states {}
        set n 0
        foreach {set when} $walk {
            incr n
            if {$when eq "-"} continue
            zu::char::need $r l$n "[dict get $d cell] leakage $when"
            lappend states $when [expr {-[dict get $r l$n] * $vdd}]
        }
        lappend out $states
    }
    return $out
}

# ---- the grid, from the peer's own Liberty ------------------------------------------

proc zu::char::kit_timing {kitlib peer pin related type} {
    set out {}
    foreach t [zu::lib::timing_groups $kitlib $peer $pin] {
        if {[zu::lib::attr $t related_pin {}] eq $related && [zu::lib::attr $t timing_type {}] eq $type} { lappend out $t }
    }
    return $out
}

# The delay grid (slews, loads) of one of the peer's delay tables, and where
# the group has them, the constraint grid and the violation criterion.
proc zu::char::grid {kitlib peer delay_arc {constraint_arc {}}} {
    set t [zu::lib::table $kitlib $peer {*}$delay_arc]
    set slews {}; foreach x [dict get $t index_1] { lappend slews [expr {$x * 1e-9}] }
    set loads {}; foreach x [dict get $t index_2] { lappend loads [expr {$x * 1e-12}] }
    set g [dict create slews $slews loads $loads cslews {} degrade_pct {}]
    if {[llength $constraint_arc]} {
        set c [zu::lib::table $kitlib $peer {*}$constraint_arc]
        set cslews {}; foreach x [dict get $c index_1] { lappend cslews [expr {$x * 1e-9}] }
        set cslews2 {}; foreach x [dict get $c index_2] { lappend cslews2 [expr {$x * 1e-9}] }
        if {$cslews ne $cslews2} { error "kit constraint grid of $peer is not square: $cslews / $cslews2" }
        dict set g cslews $cslews
        dict set g degrade_pct [zu::lib::attr [lindex [zu::char::kit_timing $kitlib $peer {*}[lrange $constraint_arc 0 2]] 0] violation_delay_degrade_pct]
    }
    return $g
}

# ---- the whole run: jobs -----------------------------------------------------------
# A corner's characterization is a set of jobs, each an ngspice process (one
# thread) and a run folder of its own, run side by side over the machine's
# cores by zu::char::pool (zu/char/pool.tcl):
#   <group>     one group at the corner: every figure of its kind
#   <group>@<v> a corner calibrated by model ratios: the group's coarse delay
#               grid in model set v of the corner's scale (after <group>,
#               whose grid and sequence it reruns)
# and a finishing step a corner (zu::char::assemble, zu::char::finish) that
# merges them in group order.  One process a group, not one a corner: a deck
# loaded into a process that has loaded others costs more for each of them
# (the library parsed again, remcirc or not).

# One group at a corner, in run folder dir.  Returns {res <the kind's
# result> transients n seconds s}.
proc zu::char::group_job {corner dir g} {
    variable nsim
    variable cost {}
    variable model_loads {loads 0 seconds 0.0}
    set ::zu::char::corner $corner
    set vdd [zu::spec::corner $corner vdd]
    set t0 [clock milliseconds]
    # the circuits by group name, kept for a kind that selects its extra ones
    lassign [zu::char::open_groups $dir $corner [list $g]] S circuits
    variable circ $circuits
    try {
        set nsim 0
        zu::char::select $S $circ $g
        set kitlib [zu::lib::kit_cell $corner [dict get [lindex [dict get $g duts] 1] cell]]
        # A cell whose characterization fails stops its corner by name;
        # nothing of the corner is written (zu::char::pool), so every
        # other cell's views stay as they were.
        if {[catch {zu::char::[dict get $g kind]::characterize $S $g $kitlib $vdd} res]} {
            error "characterization of [dict get $g name] at $corner failed: $res"
        }
    } finally {
        zu::spice::close_session $S
    }
    return [dict create res $res transients $nsim seconds [expr {([clock milliseconds] - $t0) / 1000.0}] \
        cost $cost model_loads $model_loads]
}

# Model set v of a corner's calibration for one group, in run folder dir;
# res is the group's own job's result (its grid and sequence).  Returns
# {grids <one list of coarse-grid points a cell> transients n seconds s}.
proc zu::char::scale_job {corner dir g res v} {
    variable nsim
    variable cost {}
    variable model_loads {loads 0 seconds 0.0}
    set ::zu::char::corner $corner
    set vdd [zu::spec::corner $corner vdd]
    set models [dict get [zu::spec::corner $corner] scale $v]
    set t0 [clock milliseconds]
    set nsim 0
    set grids [zu::char::scale::run $dir $corner $g $res $v $models $vdd]
    return [dict create grids $grids transients $nsim seconds [expr {([clock milliseconds] - $t0) / 1000.0}] \
        cost $cost model_loads $model_loads]
}

# The corner's results from its jobs' (jobs: job name -> what the job
# returned), in group order: {corner .. groups {name {...}} cells {full
# {...}}} in SI units, as the Liberty writer and the report read them.
proc zu::char::assemble {corner groups jobs} {
    set c [zu::spec::corner $corner]
    set vdd [dict get $c vdd]
    set cells {}
    set gdata {}
    set raw {}
    foreach g $groups {
        set name [dict get $g name]
        set j [dict get $jobs $name]
        set res [dict get $j res]
        set gd [dict get $res group]
        dict set gd transients [dict get $j transients]
        dict set gd seconds [dict get $j seconds]
        foreach k {cost model_loads} { if {[dict exists $j $k]} { dict set gd $k [dict get $j $k] } }
        dict set gd kind [dict get $g kind]
        dict set gd members [lmap d [dict get $g duts] {dict get $d cell}]
        dict set gdata $name $gd
        dict set raw $name $res
        foreach d [dict get $g duts] r [dict get $res cells] {
            dict set cells [dict get $d cell] [dict merge $r [dict create cell [dict get $d cell] \
                group $name kind [dict get $g kind] area [dict get $d area] kit [dict get $d kit] \
                source [dict get $d source] devices [dict get $d devices] pins [dict get $d pins]]]
        }
    }
    # a corner calibrated by model ratios: each group's delay grid in each
    # other model set (zu::char::scale), one job a group and set
    if {[dict exists $c scale]} {
        set n 0
        set secs 0.0
        foreach g $groups {
            set name [dict get $g name]
            set grids {}
            set ccost [dict create cost {} model_loads {loads 0 seconds 0.0}]
            dict for {v models} [dict get $c scale] {
                set j [dict get $jobs $name@$v]
                dict set grids $v [dict get $j grids]
                incr n [dict get $j transients]
                set secs [expr {$secs + [dict get $j seconds]}]
                set ccost [zu::char::cost_add $ccost $j]
            }
            dict set gdata $name scaled [dict get $c scale]
            dict set gdata $name calibration_cost $ccost
            foreach d [dict get $g duts] r [zu::char::scale::rescale [dict get $raw $name] $grids] {
                dict set cells [dict get $d cell] grid [dict get $r grid]
            }
        }
        dict set gdata [lindex [dict keys $gdata] 0] calibration_transients $n
        dict set gdata [lindex [dict keys $gdata] 0] calibration_seconds $secs
    }
    set total 0
    dict for {n gd} $gdata {
        incr total [dict get $gd transients]
        if {[dict exists $gd calibration_transients]} { incr total [dict get $gd calibration_transients] }
    }
    return [dict create corner $corner vdd $vdd temp [dict get $c temp] model [dict get $c model] \
        transients $total groups $gdata cells $cells]
}

# ---- entry -----------------------------------------------------------------------------

# zu::char corner outdir ?cells?: extraction, simulation, Liberty, report.
# cells: the leaves to characterize (every leaf by default).  Nothing in
# outdir is written unless every cell was characterized.  The jobs run over
# NUM_CORES processes (zu::char::pool).
proc zu::char {corner outdir args} {
    return [zu::char::pool [list $corner] $outdir $args]
}

# zu::char_corners {corners} outdir ?cells?: every corner named, their jobs
# in one pool, so that the cores stay busy to the end of the last one.
proc zu::char_corners {corners outdir args} {
    return [zu::char::pool $corners $outdir $args]
}

# The lines a corner's run prints: its files, its transients, and each
# group's transients and seconds (its job's own time, model load included).
proc zu::char::summary {corner out wall} {
    set data [zu::char::results $corner]
    set lines [list $out [format "zu::char %s: %d transients in %.1f s in all" $corner [dict get $data transients] $wall]]
    dict for {n gd} [dict get $data groups] {
        lappend lines [format "  group %-10s (%s, %s): %d transients, %.1f s" $n [dict get $gd kind] [join [dict get $gd members] { beside }] [dict get $gd transients] [dict get $gd seconds]]
        lappend lines {*}[zu::char::cost_lines $gd "    "]
        if {[dict exists $gd calibration_cost]} {
            lappend lines "    its calibration by model ratios:" {*}[zu::char::cost_lines [dict get $gd calibration_cost] "      "]
        }
        if {[dict exists $gd calibration_transients]} {
            lappend lines [format "  calibration by model ratios, every group: %d transients, %.1f s" [dict get $gd calibration_transients] [dict get $gd calibration_seconds]]
        }
    }
    return [join $lines \n]
}

proc zu::char::results_path {corner} { return [file join $zu::root build char $corner results.tcl] }
proc zu::char::results {corner} {
    set p [zu::char::results_path $corner]
    if {![file exists $p]} { error "no characterization results $p: run `make char CORNER=$corner` first" }
    set f [open $p]; set d [read $f]; close $f
    return $d
}

# The Liberty and the report of a corner whose every job is done (data:
# zu::char::assemble); its results are kept in dir/results.tcl.
proc zu::char::finish {corner outdir dir data} {
    dict for {full c} [dict get $data cells] {
        dict set data cells $full lib [zu::char::[dict get $c kind]::derive $c [dict get $data groups [dict get $c group]] [dict get $data vdd]]
    }
    set f [open [file join $dir results.tcl] w]; puts $f $data; close $f
    file mkdir $outdir
    set lib [file join $outdir [zu::spec::corner $corner lib]]
    zu::lib::write_file $lib $data
    set rep [zu::char::report_path $corner $outdir]
    zu::char::write_report $rep $data
    return "$lib\n$rep"
}

# ---- shared by the kinds' derive ---------------------------------------------------

proc zu::char::ns_list {xs} { return [lmap s $xs {zu::char::fmt [expr {$s * 1e9}]}] }
proc zu::char::pf_list {xs} { return [lmap s $xs {zu::char::fmt [expr {$s * 1e12}]}] }

# A 2-D table {index_1 ns index_2 pF values} of one figure of one event tag
# over the grid: what (delay|slew) in ns, or the kit's internal energy
# (supply energy less 1/2 C V^2 of the load) in pJ.
proc zu::char::grid_table {grid slews loads tag what vdd} {
    set nl [llength $loads]
    set vals {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row {}
        for {set j 0} {$j < $nl} {incr j} {
            set rec [dict get [lindex $grid [expr {$i * $nl + $j}]] $tag]
            switch -- $what {
                delay - slew { lappend row [zu::char::fmt [expr {[dict get $rec $what] * 1e9}]] }
                energy { lappend row [zu::char::fmt [expr {([dict get $rec supply] - 0.5 * [lindex $loads $j] * $vdd * $vdd) * 1e12}]] }
            }
        }
        lappend vals $row
    }
    return [dict create index_1 [zu::char::ns_list $slews] index_2 [zu::char::pf_list $loads] values $vals]
}

# Pin capacitance the kit's way (its values are matched within a few %
# this way, not by the settled charge, which makes rise = fall): the charge
# the source delivers during its own ramp / vdd, at the slew index
# pin_cap_slew_index and the smallest load; the largest over the given
# events (switching the output or not).  pF.
proc zu::char::pin_cap {grid nloads tags} {
    set recs [lindex $grid [expr {[zu::char::opt pin_cap_slew_index] * $nloads}]]
    set cmax 0.0
    foreach tag $tags { set cmax [expr {max($cmax, [dict get $recs $tag pin_cap_ramp])}] }
    return [zu::char::fmt [expr {$cmax * 1e12}]]
}

proc zu::char::max_transition {tables} {
    set mx 0.0
    dict for {key t} $tables {
        if {[lindex $key 3] ni {rise_transition fall_transition}} continue
        foreach row [dict get $t values] { foreach x $row { set mx [expr {max($mx, $x)}] } }
    }
    return [zu::char::fmt $mx]
}

# One edge's energies at a grid point, in pJ: the supply's, the edge's own
# driving source's, the other inputs' sources', their total, and the pin
# charge over the window as a capacitance (pF).
proc zu::char::edge_energy {rec} {
    set parts [dict create supply [expr {[dict get $rec supply] * 1e12}] \
        source [expr {[dict get $rec src_energy] * 1e12}] \
        others [expr {[dict get $rec others_energy] * 1e12}]]
    dict set parts total [expr {[dict get $parts supply] + [dict get $parts source] + [dict get $parts others]}]
    dict set parts pin_cap_pf [expr {[dict get $rec pin_cap] * 1e12}]
    return $parts
}

# Leakage per state in nW, and the mean as the default.
proc zu::char::leakage_lib {states} {
    set leak {}; set sum 0.0
    foreach {when w} $states {
        set nw [expr {$w * 1e9}]
        dict set leak $when [zu::char::fmt $nw]
        set sum [expr {$sum + $nw}]
    }
    return [list $leak [zu::char::fmt [expr {$sum / [dict size $leak]}]]]
}

# ---- a corner calibrated by model ratios -------------------------------------------
# The kit's ss and ff Liberty follow the older models of libs.tech/ngspice
# in their spread from tt, and the combined models (libs.tech/combined) in
# their tt (KIT-NOTES, "Corners: which models the kit's Liberty follows").
# A corner whose spec names
#   scale {base {combined tt} num {ngspice ss} den {ngspice tt}}
# writes its delays and transitions as base x num / den: the combined
# models' tt carried to the corner's process by the older models' ratio,
# every model set at the corner's temperature and supply.  The main run
# (the combined models' own corner) gives everything else (constraints,
# power, pin capacitance, leakage) and the delays' shape point by point;
# the three model sets run the kind's delay-grid sequence at a coarse
# grid of slews and loads (first, middle and last of each: the ratio
# base x num / (den x main) is smooth over the grid), and each point's
# ratio is interpolated bilinearly in log slew and log load.  Each model
# set runs in ngspice sessions of its own, one a group, each a job of its
# own (one library a process: a session that had read the combined library
# found no ngspice devices).
namespace eval zu::char::scale {}

# The coarse indices of a grid axis of n points.
proc zu::char::scale::coarse {n} { return [lsort -integer -unique [list 0 [expr {$n / 2}] [expr {$n - 1}]]] }

# Model set v (models: {set section}) of the corner's scale, one group's
# coarse delay grid, in an ngspice session of its own; res is the group's
# own result (its grid and sequence).  Returns one list of coarse points a
# cell.
proc zu::char::scale::run {dir corner g res v models vdd} {
    # The older models' ss drive an output more weakly than the combined
    # ss that settle_s_per_f was set by (cfglat_1's Q at 100 C and 333 fF
    # ended 3 % short of the rail): 1.5 times the load's settling time
    # here.  Not settle_base: a longer window at a small load lets a
    # floating output (a tri-state driver's, before its enable) leak past
    # the 20 % its enable's transition is measured from (ebufn_2 at ss,
    # with both doubled).  Only delays and transitions come from these runs.
    set zu::char::window_scale 1.5
    set vg [dict replace [dict remove $g extra] name [dict get $g name]@$v models $models]
    lassign [zu::char::open_groups $dir $corner [list $vg]] S circ
    try {
        zu::char::select $S $circ $vg
        set gd [dict get $res group]
        lassign [dict get $gd gridseq] seq out
        set slews [dict get $gd slews]; set loads [dict get $gd loads]
        if {[dict exists $gd load_offset]} { set loads [lmap l $loads {expr {max(0.0, $l - [dict get $gd load_offset])}}] }
        set cs [lmap i [zu::char::scale::coarse [llength $slews]] {lindex $slews $i}]
        set cl [lmap j [zu::char::scale::coarse [llength $loads]] {lindex $loads $j}]
        return [zu::char::grid_runs $S $vg $seq $out $cs $cl $vdd]
    } finally {
        zu::spice::close_session $S
        set zu::char::window_scale 1.0
    }
}

proc zu::char::scale::rescale {res grids} {
    set gd [dict get $res group]
    set slews [dict get $gd slews]; set loads [dict get $gd loads]
    set nl [llength $loads]
    set ci [zu::char::scale::coarse [llength $slews]]; set cj [zu::char::scale::coarse $nl]
    set cells {}
    set k 0
    foreach c [dict get $res cells] {
        set grid [dict get $c grid]
        set b [lindex [dict get $grids base] $k]; set n [lindex [dict get $grids num] $k]; set d [lindex [dict get $grids den] $k]
        # the ratio at each coarse point, tag and figure
        set ratio {}
        set p 0
        foreach i $ci {
            foreach j $cj {
                set m [lindex $grid [expr {$i * $nl + $j}]]
                dict for {tag rec} [lindex $b $p] {
                    foreach what {delay slew} {
                        if {![dict exists $rec $what]} continue
                        set den [expr {[dict get [lindex $d $p] $tag $what] * [dict get $m $tag $what]}]
                        # a ratio of near-zero delays (an output crossing
                        # 50 % as a slow input does) is noise: none is taken
                        set r [expr {abs([dict get [lindex $d $p] $tag $what]) < 1e-12 || abs([dict get $m $tag $what]) < 1e-12 ? 1.0
                                     : [dict get $rec $what] * [dict get [lindex $n $p] $tag $what] / $den}]
                        dict set ratio $tag $what $i $j $r
                    }
                }
                incr p
            }
        }
        set scaled {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < $nl} {incr j} {
                set point [lindex $grid [expr {$i * $nl + $j}]]
                dict for {tag rec} $point {
                    foreach what {delay slew} {
                        if {![dict exists $rec $what]} continue
                        set r [zu::char::scale::interp [dict get $ratio $tag $what] $ci $cj $slews $loads $i $j]
                        dict set rec $what [expr {[dict get $rec $what] * $r}]
                    }
                    dict set point $tag $rec
                }
                lappend scaled $point
            }
        }
        dict set c grid $scaled
        lappend cells $c
        incr k
    }
    return $cells
}

# Bilinear interpolation, in log slew and log load, of a ratio known at
# the coarse points (r: i -> j -> value) to grid point (i, j).
proc zu::char::scale::interp {r ci cj slews loads i j} {
    set lg {{x} {expr {log(max($x, 1e-18))}}}
    foreach {axis idx vals} [list s $ci $slews l $cj $loads] {
        set at [expr {$axis eq "s" ? $i : $j}]
        set lo [lindex $idx 0]; set hi [lindex $idx end]
        foreach q $idx { if {$q <= $at} { set lo $q } }
        foreach q [lreverse $idx] { if {$q >= $at} { set hi $q } }
        set f 0.0
        if {$hi != $lo} {
            set f [expr {([apply $lg [lindex $vals $at]] - [apply $lg [lindex $vals $lo]]) / ([apply $lg [lindex $vals $hi]] - [apply $lg [lindex $vals $lo]])}]
        }
        set $axis [list $lo $hi $f]
    }
    lassign $s i0 i1 fs; lassign $l j0 j1 fl
    set v00 [dict get $r $i0 $j0]; set v01 [dict get $r $i0 $j1]
    set v10 [dict get $r $i1 $j0]; set v11 [dict get $r $i1 $j1]
    return [expr {(1 - $fs) * ((1 - $fl) * $v00 + $fl * $v01) + $fs * ((1 - $fl) * $v10 + $fl * $v11)}]
}
