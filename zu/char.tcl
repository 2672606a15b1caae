# zu/char.tcl -- characterization: every zuloom leaf and, beside it, the
# kit's sky130_fd_sc_hd__dlrtp_1, extracted from their layouts the same way
# (Magic, capacitance, sa/sb/sd added) and simulated in ONE ngspice process a
# corner, which loads the models once.  All cells are simulated in lockstep:
# each has its own sources and load in one deck, so every transient measures
# them all (bisections run side by side, each cell with its own trial point).
#
#   zu::char corner outdir   -> outdir/<lib of corner> (zuloom cells only),
#                               the figure report, build/char/<corner>/results.tcl
#
# Conventions are the kit's (read from its Liberty at run time): delay 50 %,
# slew 20-80 % (spec thresholds), ramp inputs driven by ideal sources, the
# slew/load grid and constraint grid of the kit's dlrtp_1 at the same corner,
# constraints by delay degradation (violation_delay_degrade_pct of the kit).
# Times inside this file are in seconds and farads; the Liberty writer
# converts to the kit's units.
namespace eval zu::char {
    # What each pin of a characterized cell does: D data, EN enable (the
    # latch is transparent while it is high), RB asynchronous active-low
    # clear, Q output.  A zuloom leaf without a recipe cannot be characterized.
    variable recipes {
        cfglat_1 {D D EN WL RB RESET_B Q Q}
    }
    # The kit's cell characterized beside ours, and its pins.
    variable kit_cell sky130_fd_sc_hd__dlrtp_1
    variable kit_pins {D D EN GATE RB RESET_B Q Q}
}

proc zu::char::opt {key} { return [dict get $zu::spec::char $key] }

# The corner being characterized (set by zu::char::characterize).
variable zu::char::corner tt
proc zu::char::settle_base {} { return [dict get $zu::spec::char settle_base $zu::char::corner] }

# ---- netlists ----------------------------------------------------------------

# Add the kit CDL's stress parameters (zu::tpl sa sb sd) to every transistor
# of an extracted netlist: Magic's extraction leaves them out (KIT-NOTES).
# Devices and capacitors are also put in one canonical order (sorted by what
# they connect, renumbered): Magic writes the coupling capacitors in an order
# that changes from run to run, and the order of a netlist's lines changes
# ngspice's sums in the last bits, enough to flip a bisection step and
# break the rebuild gate's reproducibility.  Returns {subckt name ports {..}}.
proc zu::char::prepare_netlist {src dst} {
    set f [open $src]; set text [read $f]; close $f
    set stress [format "sa=%s sb=%s sd=%s" $zu::tpl::sa $zu::tpl::sb $zu::tpl::sd]
    set head {}; set tail {}; set devs {}; set caps {}
    set sub {}
    set ports {}
    set ended 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            if {$sub ne ""} { error "$src: more than one .subckt" }
            set sub $name
            set ports [regexp -all -inline {\S+} $rest]
            lappend head $line
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set ended 1
            lappend tail $line
        } elseif {$sub ne "" && !$ended && [regexp -nocase {^[xm]\S*\s+(.*\ysky130_fd_pr__(special_)?[np]fet_\S+.*)$} $line -> body]} {
            if {[regexp -nocase {\ysa\s*=} $line]} { error "$src: a device already states sa: $line" }
            lappend devs "$body $stress"
        } elseif {$sub ne "" && !$ended && [regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b v]} {
            lappend caps [concat [lsort [list $a $b]] $v]
        } elseif {$sub ne "" && !$ended && [regexp {\S} $line] && ![string match {\**} $line]} {
            error "$src: a line the characterizer does not know: $line"
        } elseif {$ended} {
            lappend tail $line
        } else {
            lappend head $line
        }
    }
    if {$sub eq ""} { error "$src: no .subckt" }
    if {![llength $devs]} { error "$src: no transistors" }
    set out $head
    set k 0
    foreach d [lsort $devs] { lappend out "X$k $d"; incr k }
    set k 0
    foreach c [lsort $caps] { lappend out "C$k [join $c { }]"; incr k }
    lappend out {*}$tail
    set f [open $dst w]; puts -nonewline $f [join $out \n]; close $f
    return [dict create subckt $sub ports $ports devices [llength $devs]]
}

# Area from the cell's LEF (SIZE x BY y), in um^2.
proc zu::char::lef_area {lef macro} {
    if {![file exists $lef]} { error "no LEF $lef" }
    set f [open $lef]; set text [read $f]; close $f
    set at [string first "MACRO $macro\n" $text]
    if {$at < 0} { set at [string first "MACRO $macro " $text] }
    if {$at < 0} { error "$lef has no MACRO $macro" }
    if {![regexp -start $at {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> w h]} { error "$lef: no SIZE for $macro" }
    return [expr {$w * $h}]
}

# The cells of one run: every zuloom leaf from its layout, then the kit's
# dlrtp_1 from the kit's GDS, each extracted with capacitance into dir.
proc zu::char::layout_duts {dir} {
    variable recipes; variable kit_cell; variable kit_pins
    set duts {}
    foreach cell [zu::cells] {
        if {![dict exists $recipes $cell]} { error "no characterization recipe for cell '$cell' (zu/char.tcl knows [dict keys $recipes])" }
        set full [zu::full_name $cell]
        set bdir [file join $zu::root build cells $cell]
        set gds [file join $bdir $full.gds]
        if {![file exists $gds]} { error "no layout $gds: run `make leaf CELL=$cell` first" }
        zu::run_magic $dir [list zu::extract_cell $gds $full $dir c]
        lappend duts [zu::char::dut $cell $full [file join $dir $full.c.spice] $dir \
            [dict get $recipes $cell] [zu::char::lef_area [file join $bdir $full.lef] $full] 0 "extracted from [string range $gds [expr {[string length $zu::root] + 1}] end]"]
    }
    zu::run_magic $dir [list zu::extract_cell [zu::kit hdgds] $kit_cell $dir c]
    lappend duts [zu::char::dut dlrtp_1 $kit_cell [file join $dir $kit_cell.c.spice] $dir \
        $kit_pins [zu::char::lef_area [zu::kit hdlef] $kit_cell] 1 "extracted from the kit GDS"]
    return $duts
}

# One cell of a run: label, full name, prepared netlist and how its pins map.
proc zu::char::dut {label full netlist dir pins area kit source} {
    set prepared [file join $dir $full.char.spice]
    set info [zu::char::prepare_netlist $netlist $prepared]
    if {[dict get $info subckt] ne $full} { error "$netlist defines [dict get $info subckt], not $full" }
    foreach {role pin} $pins {
        if {$pin ni [dict get $info ports]} { error "$full has no port $pin (ports: [dict get $info ports])" }
    }
    foreach p {VPWR VGND VPB VNB} {
        if {$p ni [dict get $info ports]} { error "$full has no port $p (ports: [dict get $info ports])" }
    }
    return [dict create label $label cell $full netlist $prepared ports [dict get $info ports] \
        pins $pins area $area kit $kit devices [dict get $info devices] source $source]
}

# ---- the deck -----------------------------------------------------------------
# The combined library's `.lib <corner>` section includes
# corners/<corner>.spice, which brings sky130_fd_pr__special_pfet_01v8_hvt
# (and special_nfet_01v8) from libs.ref/sky130_fd_pr/spice/*__<corner>.pm3.spice:
# one bin, W 0.36-0.42 um at L 0.15-0.18 um, which the two W 0.36 keeper
# pfets of the kit's dlrtp_1 need (the plain pfet_01v8_hvt has no bin there).

proc zu::char::deck {path corner duts} {
    set c [zu::spec::corner $corner]
    set vdd [dict get $c vdd]
    set t "* zuloom characterization deck, corner $corner (written by zu/char.tcl)\n"
    append t ".lib [zu::kit models] [dict get $c model]\n"
    append t ".temp [dict get $c temp]\n"
    append t ".options reltol=[zu::char::opt reltol] chgtol=[zu::char::opt chgtol]\n"
    set k 0
    foreach d $duts {
        append t ".include [dict get $d netlist]\n"
        append t "* [dict get $d cell]\n"
        append t "vdd_$k vdd_$k 0 $vdd\n"
        foreach role {D EN RB} { append t "v[string tolower $role]_$k [string tolower $role]_$k 0 pwl(0 0 1 0)\n" }
        append t "cl_$k q_$k 0 1f\n"
        set conn {}
        foreach p [dict get $d ports] {
            set node {}
            foreach {role pin} [dict get $d pins] { if {$pin eq $p} { set node [string tolower $role]_$k } }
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
    append t ".end\n"
    set f [open $path w]; puts -nonewline $f $t; close $f
    return $path
}

# ---- one transient for every cell -----------------------------------------------
# stims: one per cell, a dict {init {D v EN v RB v} edges {{t50 role value ramp} ...}}
# loads: one load (F) per cell.  meas: one list of meas specs per cell (see
# zu::char::m_*), each {name text}; names are suffixed with the cell index.
# Returns one dict of measured values per cell.
proc zu::char::transient {S stims loads tstop meas {tmax {}}} {
    if {$tmax eq ""} { set tmax [zu::char::opt tmax] }
    set cmds {}
    set k 0
    foreach st $stims load $loads {
        foreach role {D EN RB} {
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
            lappend cmds "alter @v[string tolower $role]_$k\[pwl\] = \[ [zu::spice::pwl $v0 $tr] \]"
        }
        lappend cmds "alter cl_$k = $load"
        incr k
    }
    lappend cmds "tran [zu::char::opt tstep] $tstop 0 $tmax"
    set k 0
    foreach ms $meas {
        lappend cmds "let pd_$k = v(d_$k)*i(vd_$k)" "let pen_$k = v(en_$k)*i(ven_$k)" "let prb_$k = v(rb_$k)*i(vrb_$k)"
        foreach m $ms {
            lassign $m name text
            lappend cmds "meas tran ${name}_$k [string map [list %k $k] $text]"
        }
        incr k
    }
    lappend cmds "destroy all"
    variable nsim
    incr nsim
    set got [zu::spice::measures [zu::spice::send $S {*}$cmds]]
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

# Measure specs.  Nodes: d_%k en_%k rb_%k q_%k; sources vd_%k ven_%k vrb_%k vdd_%k.
proc zu::char::node {role} { return "[string tolower $role]_%k" }
proc zu::char::dir_word {v} { return [expr {$v ? "rise" : "fall"}] }

# 50 % input to 50 % output, counting crossings from time from.
proc zu::char::m_delay {name in vin out vout from vdd} {
    set h [expr {$vdd * [zu::char::th delay]}]
    return [list $name "trig v([zu::char::node $in]) val=$h td=$from [zu::char::dir_word $vin]=1 targ v([zu::char::node $out]) val=$h td=$from [zu::char::dir_word $vout]=1"]
}
proc zu::char::m_slew {name out vout from vdd} {
    set lo [expr {$vdd * [zu::char::th slew_lower]}]
    set hi [expr {$vdd * [zu::char::th slew_upper]}]
    set w [zu::char::dir_word $vout]
    if {$vout} { return [list $name "trig v([zu::char::node $out]) val=$lo td=$from rise=1 targ v([zu::char::node $out]) val=$hi td=$from rise=1"] }
    return [list $name "trig v([zu::char::node $out]) val=$hi td=$from fall=1 targ v([zu::char::node $out]) val=$lo td=$from fall=1"]
}
# charge through a source over a window (negative: delivered by it)
proc zu::char::m_charge {name src from to} { return [list $name "integ i(v[string tolower $src]_%k) from=$from to=$to"] }
# energy a driving source delivered into the cell (negative: delivered)
proc zu::char::m_srcenergy {name role from to} { return [list $name "integ p[string tolower $role]_%k from=$from to=$to"] }
proc zu::char::m_at {name role t} { return [list $name "find v([zu::char::node $role]) at=$t"] }
proc zu::char::m_max {name role from to} { return [list $name "max v([zu::char::node $role]) from=$from to=$to"] }
proc zu::char::m_min {name role from to} { return [list $name "min v([zu::char::node $role]) from=$from to=$to"] }

proc zu::char::th {key} { return [dict get $zu::spec::thresholds $key] }

# Full 0-100 % ramp of a 20-80 % slew.
proc zu::char::ramp {slew} {
    return [expr {$slew / ([zu::char::th slew_upper] - [zu::char::th slew_lower])}]
}

# ---- the grid, from the kit's own Liberty ------------------------------------------

proc zu::char::grid {kitlib} {
    variable kit_cell
    set t [zu::lib::table $kitlib $kit_cell Q D combinational cell_rise]
    set c [zu::lib::table $kitlib $kit_cell D GATE setup_falling rise_constraint]
    set slews {}; foreach x [dict get $t index_1] { lappend slews [expr {$x * 1e-9}] }
    set loads {}; foreach x [dict get $t index_2] { lappend loads [expr {$x * 1e-12}] }
    set cslews {}; foreach x [dict get $c index_1] { lappend cslews [expr {$x * 1e-9}] }
    set cslews2 {}; foreach x [dict get $c index_2] { lappend cslews2 [expr {$x * 1e-9}] }
    if {$cslews ne $cslews2} { error "kit constraint grid is not square: $cslews / $cslews2" }
    set deg [zu::lib::attr [lindex [zu::char::timing_node $kitlib D GATE setup_falling] 0] violation_delay_degrade_pct]
    return [dict create slews $slews loads $loads cslews $cslews degrade_pct $deg]
}

proc zu::char::timing_node {lib pin related type} {
    variable kit_cell
    set out {}
    foreach t [zu::lib::timing_groups $lib $kit_cell $pin] {
        if {[zu::lib::attr $t related_pin {}] eq $related && [zu::lib::attr $t timing_type {}] eq $type} { lappend out $t }
    }
    return $out
}

# ---- delay, transition, power, pin capacitance: the 7x7 grid ----------------------
# One transient a (slew, load) point runs the sequence below through every
# cell; each event is spaced P apart and measured in its own window.
#   tag          edge    state before                 output
variable zu::char::sequence {
    rb_idle_r    {RB 1}  {RB 0 EN 0 D 0 Q 0}          -
    en_idle_r    {EN 1}  {RB 1 EN 0 D 0 Q 0}          -
    d_q_r        {D 1}   {RB 1 EN 1 D 0 Q 0}          1
    d_q_f        {D 0}   {RB 1 EN 1 D 1 Q 1}          0
    en_idle_f    {EN 0}  {RB 1 EN 1 D 0 Q 0}          -
    d_idle_r     {D 1}   {RB 1 EN 0 D 0 Q 0}          -
    en_q_r       {EN 1}  {RB 1 EN 0 D 1 Q 0}          1
    en_idle_f1   {EN 0}  {RB 1 EN 1 D 1 Q 1}          -
    d_idle_f     {D 0}   {RB 1 EN 0 D 1 Q 1}          -
    en_q_f       {EN 1}  {RB 1 EN 0 D 0 Q 1}          0
    en_idle_f2   {EN 0}  {RB 1 EN 1 D 0 Q 0}          -
    d_idle_r2    {D 1}   {RB 1 EN 0 D 0 Q 0}          -
    en_q_r2      {EN 1}  {RB 1 EN 0 D 1 Q 0}          1
    en_idle_f3   {EN 0}  {RB 1 EN 1 D 1 Q 1}          -
    rb_q_f       {RB 0}  {RB 1 EN 0 D 1 Q 1}          0
    rb_idle_r2   {RB 1}  {RB 0 EN 0 D 1 Q 0}          -
    rb_idle_f    {RB 0}  {RB 1 EN 0 D 1 Q 0}          -
    en_idle_r2   {EN 1}  {RB 0 EN 0 D 1 Q 0}          -
    rb_q_r       {RB 1}  {RB 0 EN 1 D 1 Q 0}          1
}

# Event spacing: the input ramp, the slowest delay and a settled output
# (settle_s_per_f * load, spec) after it.
proc zu::char::spacing {slew load} {
    return [expr {2.0 * [zu::char::ramp $slew] + [zu::char::settle_base] + [zu::char::opt settle_s_per_f] * $load}]
}

proc zu::char::grid_point {S duts slew load vdd} {
    variable sequence
    set P [zu::char::spacing $slew $load]
    set r [zu::char::ramp $slew]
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
        set qnext [expr {$out eq "-" ? [dict get $before Q] : $out}]
        lappend ms [zu::char::m_charge ${tag}_qs dd $from $to]
        lappend ms [zu::char::m_charge ${tag}_qi $role $from $to]
        lappend ms [zu::char::m_charge ${tag}_qr $role $from [expr {$t + $r / 2.0}]]
        lappend ms [zu::char::m_srcenergy ${tag}_ei $role $from $to]
        # the other inputs' sources pay too: a WL edge of a cell whose D
        # drives a transmission gate draws on the bit line's driver
        foreach other {D EN RB} {
            if {$other ne $role} { lappend ms [zu::char::m_srcenergy ${tag}_eo[string tolower $other] $other $from $to] }
        }
        lappend ms [zu::char::m_at ${tag}_qend Q [expr {$to - 1e-12}]]
        if {$out ne "-"} {
            lappend ms [zu::char::m_delay ${tag}_d $role $v Q $out $from $vdd]
            lappend ms [zu::char::m_slew ${tag}_t Q $out $from $vdd]
        } else {
            # an idle event must leave Q alone: its largest excursion
            lappend ms [expr {$qnext ? [zu::char::m_min ${tag}_qx Q $from $to] : [zu::char::m_max ${tag}_qx Q $from $to]}]
        }
    }
    set stims {}; set loads {}; set meas {}
    foreach d $duts {
        lappend stims [dict create init {D 0 EN 0 RB 0} edges [zu::char::volts $edges $vdd]]
        lappend loads $load
        lappend meas $ms
    }
    set res [zu::char::transient $S $stims $loads [expr {($n + 1) * $P}] $meas]
    # check every event did what the cell's function says, then convert
    set out {}
    foreach d $duts r $res {
        set e {}
        foreach {tag edge before o} $sequence {
            set qnext [expr {$o eq "-" ? [dict get $before Q] : $o}]
            zu::char::need $r ${tag}_qend "[dict get $d cell] $tag at slew $slew load $load"
            set qend [dict get $r ${tag}_qend]
            if {abs($qend - $qnext * $vdd) > [zu::char::opt settled_frac] * $vdd} {
                error "[dict get $d cell] $tag (slew $slew load $load): Q ends at $qend V, expected [expr {$qnext * $vdd}] V settled: wrong function or window too short"
            }
            set lastv [lindex $edge 1]
            set others 0.0
            foreach other {D EN RB} {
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
            if {$o ne "-"} {
                zu::char::need $r ${tag}_d "[dict get $d cell] $tag delay"
                zu::char::need $r ${tag}_t "[dict get $d cell] $tag transition"
                dict set rec delay [dict get $r ${tag}_d]
                dict set rec slew [dict get $r ${tag}_t]
            } else {
                set dev [expr {abs([dict get $r ${tag}_qx] - $qnext * $vdd)}]
                dict set rec q_disturb $dev
                if {$dev > [zu::char::opt glitch_frac] * $vdd} {
                    error "[dict get $d cell] $tag (slew $slew load $load): Q moves $dev V on an event that must leave it"
                }
            }
            dict set e $tag $rec
        }
        lappend out $e
    }
    return $out
}

proc zu::char::need {r key what} {
    if {![dict exists $r $key]} { error "measurement failed: $what ($key)" }
}

# Edge list in volts: {t50 role 0/1 ramp} -> {t50 role V ramp}
proc zu::char::volts {edges vdd} {
    set out {}
    foreach e $edges {
        lassign $e t role v r
        lappend out [list $t $role [expr {$v ? $vdd : 0}] $r]
    }
    return $out
}

# ---- constraints: bisection, all cells side by side --------------------------------
# A test is a proc that, given the trial values (one per cell), builds the
# stimuli and judges pass/fail per cell.  Bisection runs a fixed number of
# steps (spec char bisect_steps) from a bracket whose ends are checked first.
proc zu::char::bisect {S duts test pass_at fail_at what} {
    set n [llength $duts]
    set lo {}; set hi {}
    foreach d $duts { lappend lo $fail_at; lappend hi $pass_at }
    set ok_pass [{*}$test $hi]
    set ok_fail [{*}$test $lo]
    foreach d $duts p $ok_pass f $ok_fail {
        if {!$p} { error "[dict get $d cell] $what: fails even at the easy end ($pass_at s) of the bracket" }
        if {$f} { error "[dict get $d cell] $what: passes even at the hard end ($fail_at s) of the bracket" }
    }
    for {set i 0} {$i < [zu::char::opt bisect_steps]} {incr i} {
        set mid {}
        foreach a $lo b $hi { lappend mid [expr {($a + $b) / 2.0}] }
        set ok [{*}$test $mid]
        set nlo {}; set nhi {}
        foreach a $lo b $hi m $mid p $ok {
            if {$p} { lappend nlo $a; lappend nhi $m } else { lappend nlo $m; lappend nhi $b }
        }
        set lo $nlo; set hi $nhi
    }
    # the passing end: the constraint that is known to hold
    return $hi
}

# The test edges come after the preparation and after the largest offset
# tried, so that no trial puts an edge among the preparation edges.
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

# Setup or recovery (kind setup|recovery), constrained edge value v (1 rise,
# 0 fall), related (EN) falling.  sep = t50(EN fall) - t50(constrained edge).
# Pass: Q takes the new value with a delay (constrained edge 50 % to Q 50 %)
# no more than degrade (the kit's 10 %) of the reference's magnitude above the
# reference (EN closing long after); see zu::char::within_degrade.
proc zu::char::setup_stims {kind v sep_list slew_en slew_c slew0 cload} {
    set P [zu::char::prep $cload $slew0]
    set span [zu::char::span $sep_list]
    set r0 [zu::char::ramp $slew0]
    set rc [zu::char::ramp $slew_c]
    set ren [zu::char::ramp $slew_en]
    set stims {}
    foreach sep $sep_list {
        if {$kind eq "setup"} {
            # Q to the opposite of the value D is about to take
            set edges [list [list $P RB 1 $r0] [list [expr {2*$P}] EN 1 $r0]]
            if {!$v} { lappend edges [list [expr {3*$P}] D 1 $r0] }
            set tc [expr {4*$P + $ren + $rc + $span}]
            lappend edges [list $tc D $v $rc]
        } else {
            set edges [list [list $P EN 1 $r0] [list [expr {2*$P}] D 1 $r0]]
            set tc [expr {4*$P + $ren + $rc + $span}]
            lappend edges [list $tc RB 1 $rc]
        }
        lappend edges [list [expr {$tc + $sep}] EN 0 $ren]
        lappend stims [dict create edges $edges tc $tc from [expr {$tc - $rc / 2.0 - [zu::char::opt td_margin]}]]
    }
    return $stims
}

# Hold or removal: EN falls at ten; the constrained edge comes h later and
# must NOT be captured: Q keeps its value, never moving more than glitch_frac
# of the supply (spec).  hold: D to v with Q at !v; removal: RB rising with D 1.
proc zu::char::hold_stims {kind v h_list slew_en slew_c slew0 cload} {
    set P [zu::char::prep $cload $slew0]
    set span [zu::char::span $h_list]
    set r0 [zu::char::ramp $slew0]
    set rc [zu::char::ramp $slew_c]
    set ren [zu::char::ramp $slew_en]
    set stims {}
    foreach h $h_list {
        if {$kind eq "hold"} {
            set edges [list [list $P RB 1 $r0] [list [expr {2*$P}] EN 1 $r0]]
            if {!$v} { lappend edges [list [expr {3*$P}] D 1 $r0] }
            set ten [expr {4*$P + $ren + $rc + $span}]
            lappend edges [list $ten EN 0 $ren] [list [expr {$ten + $h}] D $v $rc]
        } else {
            set edges [list [list $P EN 1 $r0] [list [expr {2*$P}] D 1 $r0]]
            set ten [expr {4*$P + $ren + $rc + $span}]
            lappend edges [list $ten EN 0 $ren] [list [expr {$ten + $h}] RB 1 $rc]
        }
        set from [expr {min($ten - $ren / 2.0, $ten + $h - $rc / 2.0) - [zu::char::opt td_margin]}]
        lappend stims [dict create edges $edges ten $ten from $from]
    }
    return $stims
}

proc zu::char::run_stims {S duts stims cload vdd mspec_proc} {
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
        lappend st2 [dict create init {D 0 EN 0 RB 0} edges [zu::char::volts [dict get $s edges] $vdd]]
        lappend loads $cload
        lappend meas [{*}$mspec_proc $s $tstop]
    }
    return [list [zu::char::transient $S $st2 $loads $tstop $meas] $tstop]
}

# Delay of the constrained edge to Q, and Q at the end.
proc zu::char::setup_meas {role v vdd s tstop} {
    return [list [zu::char::m_delay d $role $v Q $v [dict get $s from] $vdd] \
        [zu::char::m_at qend Q [expr {$tstop - 1e-12}]]]
}
proc zu::char::hold_meas {v vdd s tstop} {
    set from [dict get $s from]
    # Q sits at !v (hold) or 0 (removal); watch it until the end
    if {$v} { set m [zu::char::m_max qx Q $from $tstop] } else { set m [zu::char::m_min qx Q $from $tstop] }
    return [list $m [zu::char::m_at qend Q [expr {$tstop - 1e-12}]]]
}

# One constraint value per cell: kind setup|hold|recovery|removal, constrained
# edge v, slews of EN (related) and of the constrained pin.
proc zu::char::constraint {S duts kind v slew_en slew_c slew0 cload vdd degrade} {
    set ren [zu::char::ramp $slew_en]
    set rc [zu::char::ramp $slew_c]
    set n [llength $duts]
    set role [expr {$kind in {setup hold} ? "D" : "RB"}]
    set what "$kind [expr {$v ? "rise" : "fall"}] EN slew $slew_en $role slew $slew_c"
    if {$kind in {setup recovery}} {
        # reference: EN closes long after the edge
        set far [expr {$ren + $rc + [zu::char::settle_base] + [zu::char::opt settle_s_per_f] * $cload}]
        set ref [zu::char::setup_run $S $duts $kind $v [lrepeat $n $far] $slew_en $slew_c $slew0 $cload $vdd]
        set refd {}
        foreach d $duts r $ref {
            zu::char::need $r d "[dict get $d cell] $what reference delay"
            lappend refd [dict get $r d]
        }
        set test [list zu::char::setup_test $S $duts $kind $v $slew_en $slew_c $slew0 $cload $vdd $refd $degrade]
        set maxd 0; foreach x $refd { set maxd [expr {max($maxd, $x)}] }
        set pass_at [expr {$ren + $rc + 2 * $maxd + [zu::char::opt bracket_margin]}]
        set fail_at [expr {-($ren + $rc) - [zu::char::opt bracket_margin]}]
        set res [zu::char::bisect $S $duts $test $pass_at $fail_at $what]
        return [list values $res reference $refd]
    }
    # hold/removal: the closing must be done before the edge to pass
    set test [list zu::char::hold_test $S $duts $kind $v $slew_en $slew_c $slew0 $cload $vdd]
    set pass_at [expr {$ren + $rc + [zu::char::opt bracket_margin]}]
    set fail_at [expr {-($ren + $rc) - [zu::char::opt hold_fail_extra] - [zu::char::opt bracket_margin]}]
    set res [zu::char::bisect $S $duts $test $pass_at $fail_at $what]
    return [list values $res reference {}]
}

proc zu::char::setup_run {S duts kind v seps slew_en slew_c slew0 cload vdd} {
    set stims [zu::char::setup_stims $kind $v $seps $slew_en $slew_c $slew0 $cload]
    set role [expr {$kind eq "setup" ? "D" : "RB"}]
    set vv [expr {$kind eq "setup" ? $v : 1}]
    lassign [zu::char::run_stims $S $duts $stims $cload $vdd [list zu::char::setup_meas $role $vv $vdd]] res
    return $res
}

proc zu::char::setup_test {S duts kind v slew_en slew_c slew0 cload vdd refd degrade seps} {
    set res [zu::char::setup_run $S $duts $kind $v $seps $slew_en $slew_c $slew0 $cload $vdd]
    set qwant [expr {$kind eq "setup" ? $v : 1}]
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

# The kit's criterion: a delay no more than degrade (a fraction) above the
# reference delay; a reference can be negative (output crossing 50 % before a
# slow input does), so the allowance is taken from its magnitude.
proc zu::char::within_degrade {d ref degrade} {
    return [expr {$d <= $ref + $degrade * abs($ref)}]
}

proc zu::char::hold_test {S duts kind v slew_en slew_c slew0 cload vdd hs} {
    set stims [zu::char::hold_stims $kind $v $hs $slew_en $slew_c $slew0 $cload]
    # the value Q must keep: !v for hold, 0 for removal (the latch is cleared)
    set qkeep [expr {$kind eq "hold" ? !$v : 0}]
    set watch_up [expr {$qkeep == 0}]
    lassign [zu::char::run_stims $S $duts $stims $cload $vdd [list zu::char::hold_meas $watch_up $vdd]] res
    set ok {}
    foreach r $res {
        set p [expr {[dict exists $r qx] && [dict exists $r qend]}]
        if {$p} {
            set p [expr {abs([dict get $r qx] - $qkeep * $vdd) < [zu::char::opt glitch_frac] * $vdd
                         && abs([dict get $r qend] - $qkeep * $vdd) < [zu::char::opt glitch_frac] * $vdd}]
        }
        lappend ok $p
    }
    return $ok
}

# ---- minimum pulse width ----------------------------------------------------------
# EN high pulse writing a 1 (D 1, Q 0 before), or RB low pulse clearing a 1
# (EN 0, Q 1 before).  Width is 50 % to 50 %.  Pass: Q ends at the new value
# and its delay from the leading edge is within the degradation of that of a
# long pulse (zu::char::within_degrade).  As in the kit, the width is never below one full input ramp
# (a narrower "pulse" of that slew never reaches the rail).
proc zu::char::mpw_stims {role ws slew slew0 cload} {
    set P [zu::char::prep $cload $slew0]
    set r0 [zu::char::ramp $slew0]
    set r [zu::char::ramp $slew]
    set stims {}
    foreach w $ws {
        if {$role eq "EN"} {
            set edges [list [list $P RB 1 $r0] [list [expr {2*$P}] D 1 $r0]]
            set t1 [expr {3*$P + $r}]
            lappend edges [list $t1 EN 1 $r] [list [expr {$t1 + $w}] EN 0 $r]
        } else {
            set edges [list [list $P RB 1 $r0] [list [expr {2*$P}] EN 1 $r0] [list [expr {3*$P}] D 1 $r0] \
                [list [expr {4*$P}] EN 0 $r0]]
            set t1 [expr {5*$P + $r}]
            lappend edges [list $t1 RB 0 $r] [list [expr {$t1 + $w}] RB 1 $r]
        }
        lappend stims [dict create edges $edges tc $t1 from [expr {$t1 - $r / 2.0 - [zu::char::opt td_margin]}]]
    }
    return $stims
}

proc zu::char::mpw_meas {role vdd s tstop} {
    set v [expr {$role eq "EN" ? 1 : 0}]
    return [list [zu::char::m_delay d $role $v Q $v [dict get $s from] $vdd] \
        [zu::char::m_at qend Q [expr {$tstop - 1e-12}]]]
}

proc zu::char::mpw_run {S duts role ws slew slew0 cload vdd} {
    set stims [zu::char::mpw_stims $role $ws $slew $slew0 $cload]
    lassign [zu::char::run_stims $S $duts $stims $cload $vdd [list zu::char::mpw_meas $role $vdd]] res
    return $res
}

proc zu::char::mpw_test {S duts role slew slew0 cload vdd refd degrade ws} {
    set res [zu::char::mpw_run $S $duts $role $ws $slew $slew0 $cload $vdd]
    set qwant [expr {$role eq "EN" ? 1 : 0}]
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

proc zu::char::min_pulse {S duts role slew slew0 cload vdd degrade} {
    set n [llength $duts]
    set r [zu::char::ramp $slew]
    set long [expr {$r + [zu::char::settle_base] + [zu::char::opt settle_s_per_f] * $cload}]
    set ref [zu::char::mpw_run $S $duts $role [lrepeat $n $long] $slew $slew0 $cload $vdd]
    set refd {}
    foreach d $duts x $ref {
        zu::char::need $x d "[dict get $d cell] min pulse $role reference"
        lappend refd [dict get $x d]
    }
    set test [list zu::char::mpw_test $S $duts $role $slew $slew0 $cload $vdd $refd $degrade]
    # the floor: one full ramp
    set at_floor [{*}$test [lrepeat $n $r]]
    set maxd 0; foreach x $refd { set maxd [expr {max($maxd, $x)}] }
    set hi [expr {$r + 2 * $maxd + [zu::char::opt bracket_margin]}]
    set out {}
    if {[lsearch $at_floor 0] >= 0} {
        set res [zu::char::bisect $S $duts $test $hi $r "min pulse $role slew $slew"]
    } else {
        set res [lrepeat $n $r]
    }
    foreach x $res p $at_floor { lappend out [expr {$p ? $r : $x}] }
    return [list values $out reference $refd]
}

# ---- leakage --------------------------------------------------------------------
# Every reachable state of (RB, D, EN, Q), reached by one walk, each held
# until the supply current has settled; leakage = vdd * supply current at the
# end of the hold.  Floating stack nodes settle through off transistors over
# tens of microseconds, so each state is held leak_hold (1 ms; the time step
# grows to leak_tmax once the edges are past): 20 ns holds left the kit's
# dlrtp_1 100-500 times above its settled value.
variable zu::char::leak_walk {
    {RB 0 D 0 EN 0}  {!RB&!D&!EN&!Q}
    {RB 0 D 1 EN 0}  {!RB&D&!EN&!Q}
    {RB 0 D 1 EN 1}  {!RB&D&EN&!Q}
    {RB 0 D 0 EN 1}  {!RB&!D&EN&!Q}
    {RB 1 D 0 EN 1}  {RB&!D&EN&!Q}
    {RB 1 D 1 EN 1}  {RB&D&EN&Q}
    {RB 1 D 1 EN 0}  {RB&D&!EN&Q}
    {RB 1 D 0 EN 0}  {RB&!D&!EN&Q}
    {RB 1 D 0 EN 1}  -
    {RB 1 D 0 EN 0}  {RB&!D&!EN&!Q}
    {RB 1 D 1 EN 0}  {RB&D&!EN&!Q}
}

proc zu::char::leakage {S duts vdd slew0 load} {
    variable leak_walk
    set hold [zu::char::opt leak_hold]
    set r0 [zu::char::ramp $slew0]
    set state {RB 0 D 0 EN 0}
    set edges {}
    set ms {}
    set t 0.0
    set n 0
    foreach {set when} $leak_walk {
        incr n
        set t [expr {$n * $hold}]
        foreach role {RB D EN} {
            if {[dict get $set $role] != [dict get $state $role]} {
                lappend edges [list $t $role [dict get $set $role] $r0]
                set t [expr {$t + 4 * $r0}]
            }
        }
        set state $set
        if {$when ne "-"} {
            set tend [expr {($n + 1) * $hold - 2 * $r0}]
            lappend ms [list l$n "avg i(vdd_%k) from=[expr {$tend - [zu::char::opt leak_avg]}] to=$tend"]
        }
    }
    set tstop [expr {($n + 1) * $hold}]
    set stims {}; set loads {}; set meas {}
    foreach d $duts {
        lappend stims [dict create init {D 0 EN 0 RB 0} edges [zu::char::volts $edges $vdd]]
        lappend loads $load
        lappend meas $ms
    }
    # currents of a few pA: gmin and abstol far below them for this run only
    zu::spice::send $S "option gmin=[zu::char::opt leak_gmin] abstol=[zu::char::opt leak_abstol]"
    set res [zu::char::transient $S $stims $loads $tstop $meas [zu::char::opt leak_tmax]]
    zu::spice::send $S "option gmin=1e-12 abstol=1e-12"
    set out {}
    foreach d $duts r $res {
        set states {}
        set n 0
        foreach {set when} $leak_walk {
            incr n
            if {$when eq "-"} continue
            zu::char::need $r l$n "[dict get $d cell] leakage $when"
            lappend states $when [expr {-[dict get $r l$n] * $vdd}]
        }
        lappend out $states
    }
    return $out
}

# ---- the whole run -------------------------------------------------------------------

# Characterize duts at a corner in one ngspice process; returns
# {corner .. grid .. cells {label {...}}} in SI units.
proc zu::char::characterize {corner dir duts} {
    variable nsim 0
    set ::zu::char::corner $corner
    set c [zu::spec::corner $corner]
    set vdd [dict get $c vdd]
    set kitlib [zu::lib::kit_cell $corner $zu::char::kit_cell]
    set grid [zu::char::grid $kitlib]
    set degrade [expr {[dict get $grid degrade_pct] / 100.0}]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set cslews [dict get $grid cslews]
    set slew0 [lindex $slews 0]
    set cload [lindex $loads [zu::char::opt constraint_load_index]]
    set deck [zu::char::deck [file join $dir char_$corner.cir] $corner $duts]
    set S [zu::spice::open_session $dir $deck]
    set cells {}
    foreach d $duts { dict set cells [dict get $d label] [dict create cell [dict get $d cell] area [dict get $d area] kit [dict get $d kit] source [dict get $d source] devices [dict get $d devices]] }
    set labels {}; foreach d $duts { lappend labels [dict get $d label] }
    try {
        # delay grid
        set grid_res {}
        foreach s $slews {
            foreach l $loads {
                set res [zu::char::grid_point $S $duts $s $l $vdd]
                foreach lab $labels r $res { dict lappend grid_res $lab $r }
            }
        }
        foreach lab $labels { dict set cells $lab grid [dict get $grid_res $lab] }
        # constraints: setup/hold on D (rise, fall), recovery/removal on RB (rise)
        foreach {kind v} {setup 1 setup 0 hold 1 hold 0 recovery 1 removal 1} {
            set tbl {}
            foreach sen $cslews {
                set row {}
                foreach sc $cslews {
                    set r [zu::char::constraint $S $duts $kind $v $sen $sc $slew0 $cload $vdd $degrade]
                    lappend row [dict get $r values]
                }
                lappend tbl $row
            }
            # reorder: per cell a 3x3 table
            foreach lab $labels k [zu::char::range [llength $labels]] {
                set t {}
                foreach row $tbl {
                    set tr {}
                    foreach vals $row { lappend tr [lindex $vals $k] }
                    lappend t $tr
                }
                dict set cells $lab constraint $kind,$v $t
            }
        }
        # minimum pulse widths
        foreach role {EN RB} {
            set per {}
            foreach s $cslews {
                set r [zu::char::min_pulse $S $duts $role $s $slew0 $cload $vdd $degrade]
                lappend per [dict get $r values]
            }
            foreach lab $labels k [zu::char::range [llength $labels]] {
                set t {}
                foreach vals $per { lappend t [lindex $vals $k] }
                dict set cells $lab mpw $role $t
            }
        }
        # leakage
        foreach lab $labels st [zu::char::leakage $S $duts $vdd $slew0 $cload] { dict set cells $lab leakage $st }
    } finally {
        zu::spice::close_session $S
    }
    variable nsim
    return [dict create corner $corner vdd $vdd temp [dict get $c temp] model [dict get $c model] \
        slews $slews loads $loads cslews $cslews cload $cload degrade_pct [dict get $grid degrade_pct] \
        transients $nsim cells $cells]
}

proc zu::char::range {n} { set o {}; for {set i 0} {$i < $n} {incr i} { lappend o $i }; return $o }

# ---- entry -----------------------------------------------------------------------------

# zu::char corner outdir: extraction, simulation, Liberty, report.
proc zu::char {corner outdir} {
    zu::spec::corner $corner
    zu::need_tool ngspice magic
    set dir [zu::build_dir char $corner]
    set duts [zu::char::layout_duts $dir]
    return [zu::char::finish $corner $outdir $dir $duts]
}

proc zu::char::finish {corner outdir dir duts} {
    set data [zu::char::characterize $corner $dir $duts]
    set data [zu::char::derive $data]
    set f [open [file join $dir results.tcl] w]; puts $f $data; close $f
    file mkdir $outdir
    set lib [file join $outdir [zu::spec::corner $corner lib]]
    zu::lib::write_file $lib $data
    set rep [zu::char::report_path $corner $outdir]
    zu::char::write_report $rep $data
    return "$lib\n$rep"
}

# ---- from measurements to Liberty figures -----------------------------------------------
# Adds to every cell a `lib` dict in the kit's units (ns, pF, pJ, nW):
#   tables {{pin related timing_type table} {index_1 index_2 values} ...}
#   lin    {{pin related timing_type table} model ...}   (delay tables only)
#   caps   {pin {rise C fall C capacitance C}}
#   power  {{pin related which} table ...}   related "" for an input's own power
#   leakage {when nW ...}  leakage_default nW  area um2  pins {role pin ...}
#   energy: the enable-edge and write energies for the report and the gates.
proc zu::char::derive {data} {
    set vdd [dict get $data vdd]
    set slews [dict get $data slews]
    set loads [dict get $data loads]
    set ns {}; foreach s $slews { lappend ns [zu::char::fmt [expr {$s * 1e9}]] }
    set pf {}; foreach l $loads { lappend pf [zu::char::fmt [expr {$l * 1e12}]] }
    set cns {}; foreach s [dict get $data cslews] { lappend cns [zu::char::fmt [expr {$s * 1e9}]] }
    set nl [llength $loads]
    dict for {lab c} [dict get $data cells] {
        set pins [expr {[dict get $c kit] ? $zu::char::kit_pins : [dict get $zu::char::recipes $lab]}]
        set P [dict create D [dict get $pins D] EN [dict get $pins EN] RB [dict get $pins RB] Q [dict get $pins Q]]
        set grid [dict get $c grid]
        set tables {}; set lin {}; set power {}
        # delay arcs: {related tag-rise tag-fall type}
        foreach {rel rtag ftag type} {D d_q_r d_q_f combinational  EN en_q_r en_q_f rising_edge  RB - rb_q_f clear} {
            foreach {tag tname sname} [list $rtag cell_rise rise_transition $ftag cell_fall fall_transition] {
                if {$tag eq "-"} continue
                set dv {}; set sv {}
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    set drow {}; set srow {}
                    for {set j 0} {$j < $nl} {incr j} {
                        set rec [dict get [lindex $grid [expr {$i * $nl + $j}]] $tag]
                        lappend drow [zu::char::fmt [expr {[dict get $rec delay] * 1e9}]]
                        lappend srow [zu::char::fmt [expr {[dict get $rec slew] * 1e9}]]
                    }
                    lappend dv $drow; lappend sv $srow
                }
                set key [list Q [dict get $P $rel] $type $tname]
                dict set tables $key [dict create index_1 $ns index_2 $pf values $dv]
                dict set lin $key [zu::lin::fit_table [dict get $tables $key]]
                dict set tables [list Q [dict get $P $rel] $type $sname] [dict create index_1 $ns index_2 $pf values $sv]
            }
        }
        # internal power on Q, the kit's split: supply energy less 1/2 C V^2 of the load
        foreach {rel rtag ftag} {D d_q_r d_q_f  EN en_q_r en_q_f  RB rb_q_r rb_q_f} {
            foreach {tag which} [list $rtag rise_power $ftag fall_power] {
                set pv {}
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    set row {}
                    for {set j 0} {$j < $nl} {incr j} {
                        set rec [dict get [lindex $grid [expr {$i * $nl + $j}]] $tag]
                        set e [expr {[dict get $rec supply] - 0.5 * [lindex $loads $j] * $vdd * $vdd}]
                        lappend row [zu::char::fmt [expr {$e * 1e12}]]
                    }
                    lappend pv $row
                }
                dict set power [list Q [dict get $P $rel] $which] [dict create index_1 $ns index_2 $pf values $pv]
            }
        }
        # inputs: own power (events that leave Q alone) and capacitance, at the smallest load
        set idle {
            D  {rise {d_idle_r d_idle_r2} fall {d_idle_f} rise_sw {d_q_r} fall_sw {d_q_f}}
            EN {rise {en_idle_r en_idle_r2} fall {en_idle_f en_idle_f1 en_idle_f2 en_idle_f3} rise_sw {en_q_r en_q_r2 en_q_f} fall_sw {}}
            RB {rise {rb_idle_r rb_idle_r2} fall {rb_idle_f} rise_sw {rb_q_r} fall_sw {rb_q_f}}
        }
        # Pin capacitance the kit's way (its dlrtp_1 values are matched within a
        # few % this way, not by the settled charge, which makes rise = fall):
        # charge the source delivers during its own ramp / vdd, at the slew
        # index pin_cap_slew_index; the largest over the states the sequence
        # visits (switching Q or not).
        set capslew [zu::char::opt pin_cap_slew_index]
        set caps {}
        foreach role {D EN RB} {
            set pin [dict get $P $role]
            foreach dir {rise fall} {
                set row {}
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    set recs [lindex $grid [expr {$i * $nl}]]
                    set sum 0.0
                    foreach tag [dict get $idle $role $dir] {
                        set sum [expr {$sum + [dict get $recs $tag supply]}]
                    }
                    lappend row [zu::char::fmt [expr {$sum / [llength [dict get $idle $role $dir]] * 1e12}]]
                }
                dict set power [list $pin {} ${dir}_power] [dict create index_1 $ns values [list $row]]
                set recs [lindex $grid [expr {$capslew * $nl}]]
                set cmax 0.0
                foreach tag [concat [dict get $idle $role $dir] [dict get $idle $role ${dir}_sw]] {
                    set cmax [expr {max($cmax, [dict get $recs $tag pin_cap_ramp])}]
                }
                dict set caps $pin $dir [zu::char::fmt [expr {$cmax * 1e12}]]
            }
            dict set caps $pin capacitance [zu::char::fmt [expr {([dict get $caps $pin rise] + [dict get $caps $pin fall]) / 2.0}]]
        }
        # constraints (3x3, related EN slew x constrained slew) and pulse widths (1-D)
        foreach {kind v pinrole type tname} {
            setup 1 D setup_falling rise_constraint   setup 0 D setup_falling fall_constraint
            hold 1 D hold_falling rise_constraint     hold 0 D hold_falling fall_constraint
            recovery 1 RB recovery_falling rise_constraint   removal 1 RB removal_falling rise_constraint
        } {
            set t {}
            foreach row [dict get $c constraint $kind,$v] {
                set r {}; foreach x $row { lappend r [zu::char::fmt [expr {$x * 1e9}]] }
                lappend t $r
            }
            dict set tables [list [dict get $P $pinrole] [dict get $P EN] $type $tname] [dict create index_1 $cns index_2 $cns values $t]
        }
        foreach {role tname} {EN rise_constraint RB fall_constraint} {
            set r {}; foreach x [dict get $c mpw $role] { lappend r [zu::char::fmt [expr {$x * 1e9}]] }
            set pin [dict get $P $role]
            dict set tables [list $pin $pin min_pulse_width $tname] [dict create index_1 $cns values [list $r]]
        }
        # leakage per state (pin names), and the mean as the default
        set leak {}; set sum 0.0
        foreach {when w} [dict get $c leakage] {
            set nw [expr {$w * 1e9}]
            dict set leak [zu::char::when_pins $when $P] [zu::char::fmt $nw]
            set sum [expr {$sum + $nw}]
        }
        set lib [dict create area [dict get $c area] pins $P tables $tables lin $lin caps $caps power $power \
            leakage $leak leakage_default [zu::char::fmt [expr {$sum / [dict size $leak]}]] \
            max_transition [zu::char::max_transition $tables] max_capacitance [lindex $pf end] \
            input_max_transition [lindex $ns end]]
        dict set lib energy [zu::char::energies $grid $slews $loads $vdd]
        dict set data cells $lab lib $lib
    }
    return $data
}

# Eight significant digits, the way the numbers are written and compared.
proc zu::char::fmt {x} { return [format %.8g $x] }

proc zu::char::when_pins {when P} {
    set out {}
    foreach tok [regexp -all -inline {!?\w+|&} $when] {
        if {$tok eq "&"} { append out & ; continue }
        set neg [string match !* $tok]
        set role [string trimleft $tok !]
        append out [expr {$neg ? "!" : ""}] [dict get $P $role]
    }
    return $out
}

proc zu::char::max_transition {tables} {
    set mx 0.0
    dict for {key t} $tables {
        if {[lindex $key 3] ni {rise_transition fall_transition}} continue
        foreach row [dict get $t values] { foreach x $row { set mx [expr {max($mx, $x)}] } }
    }
    return [zu::char::fmt $mx]
}

# Energies at the report point (spec char report_point: slew and load
# indices), in pJ: per enable edge, the supply's, the edge's own driving
# source's and the other inputs' sources' (held steady, they still deliver
# current: cfglat_1's D feeds a transmission gate), and per write.  The
# source part of an input edge is what the ideal ramp source put into the
# pin (rising) or took back (falling); a real driver burns that too.
proc zu::char::energies {grid slews loads vdd} {
    set i [dict get $zu::spec::char report_point slew_index]
    set j [dict get $zu::spec::char report_point load_index]
    set recs [lindex $grid [expr {$i * [llength $loads] + $j}]]
    set out [dict create slew_ns [expr {[lindex $slews $i] * 1e9}] load_pf [expr {[lindex $loads $j] * 1e12}]]
    foreach {name tag} {en_rise_write en_q_r  en_fall_hold en_idle_f1  en_rise_idle en_idle_r  en_fall_idle en_idle_f
                        d_rise_idle d_idle_r  d_fall_idle d_idle_f  en_rise_write0 en_q_f} {
        set r [dict get $recs $tag]
        dict set out $name [dict create supply [expr {[dict get $r supply] * 1e12}] \
            source [expr {[dict get $r src_energy] * 1e12}] \
            others [expr {[dict get $r others_energy] * 1e12}] \
            total [expr {([dict get $r supply] + [dict get $r src_energy] + [dict get $r others_energy]) * 1e12}] \
            pin_cap_pf [expr {[dict get $r pin_cap] * 1e12}]]
    }
    # one write of a new value: D changes (latch closed), the enable rises
    # (Q flips) and falls; mean of writing 1 and writing 0.  Every port's
    # energy counts: the supply's and the D and WL sources'.
    set w1 [expr {[dict get $out d_rise_idle total] + [dict get $out en_rise_write total] + [dict get $out en_fall_hold total]}]
    set w0 [expr {[dict get $out d_fall_idle total] + [dict get $out en_rise_write0 total] + [dict get $out en_fall_idle total]}]
    dict set out write [expr {($w1 + $w0) / 2.0}]
    return $out
}
