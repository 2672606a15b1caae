# zu/char/latch.tcl -- characterizing a cell of kind `latch`: a
# level-sensitive latch with an active-low clear, in the shape of the kit's
# dlrtp_1.  Roles (the cell's definition maps them to pins): D data, EN
# enable (transparent while high), RB asynchronous active-low clear, Q
# output.  Delay, transition, power and pin capacitance on the peer's 7x7
# grid; setup/hold of D and recovery/removal of RB against EN falling on
# the peer's constraint grid; minimum pulse widths of EN high and RB low;
# leakage of every reachable state.
namespace eval zu::char::latch {}

# ---- delay, transition, power, pin capacitance: the 7x7 grid ----------------------
# One transient a (slew, load) point runs the sequence below through both
# cells; each event is spaced P apart and measured in its own window.
#   tag          edge    state before                 output
variable zu::char::latch::sequence {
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

# Every reachable state of (RB, D, EN, Q), reached by one walk (see
# zu::char::leakage); the states by role, written with pin names later.
variable zu::char::latch::leak_walk {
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

# The arcs a latch entry holds, in the kit's form for dlrtp_1, by role:
#   {pin related timing_type timing_sense {tables}}
# Shared by the Liberty writer, its shape check, the report and the benches.
proc zu::char::latch::arcs {} {
    return {
        {Q D  combinational    positive_unate {cell_rise cell_fall rise_transition fall_transition}}
        {Q EN rising_edge      non_unate      {cell_rise cell_fall rise_transition fall_transition}}
        {Q RB clear            positive_unate {cell_fall fall_transition}}
        {D EN setup_falling    {}             {rise_constraint fall_constraint}}
        {D EN hold_falling     {}             {rise_constraint fall_constraint}}
        {RB EN recovery_falling {}            {rise_constraint}}
        {RB EN removal_falling {}             {rise_constraint}}
        {EN EN min_pulse_width {}             {rise_constraint}}
        {RB RB min_pulse_width {}             {fall_constraint}}
    }
}

# The same with a cell's pins (P: role -> pin).
proc zu::char::latch::pin_arcs {P} {
    return [lmap a [zu::char::latch::arcs] {lreplace $a 0 1 [dict get $P [lindex $a 0]] [dict get $P [lindex $a 1]]}]
}

proc zu::char::latch::characterize {S group kitlib vdd} {
    set kit [lindex [dict get $group duts] 1]
    set KP {}; dict for {role pi} [dict get $kit pins] { dict set KP $role [lindex $pi 0] }
    set grid [zu::char::grid $kitlib [dict get $kit cell] \
        [list [dict get $KP Q] [dict get $KP D] combinational cell_rise] \
        [list [dict get $KP D] [dict get $KP EN] setup_falling rise_constraint]]
    set degrade [expr {[dict get $grid degrade_pct] / 100.0}]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set cslews [dict get $grid cslews]
    set slew0 [lindex $slews 0]
    set cload [lindex $loads [zu::char::opt constraint_load_index]]
    set n [llength [dict get $group duts]]
    set cells [lrepeat $n {}]
    # delay grid
    set k 0
    foreach g [zu::char::grid_runs $S $group $zu::char::latch::sequence Q $slews $loads $vdd] {
        lset cells $k [dict create grid $g]
        incr k
    }
    # constraints: setup/hold on D (rise, fall), recovery/removal on RB (rise)
    foreach {kind v} {setup 1 setup 0 hold 1 hold 0 recovery 1 removal 1} {
        set tbl {}
        foreach sen $cslews {
            set row {}
            foreach sc $cslews {
                set r [zu::char::latch::constraint $S $group $kind $v $sen $sc $slew0 $cload $vdd $degrade [zu::char::grid_hint $tbl $row]]
                lappend row [dict get $r values]
            }
            lappend tbl $row
        }
        zu::char::scatter cells [list constraint $kind,$v] $tbl 2
    }
    # minimum pulse widths
    foreach role {EN RB} {
        set per {}
        foreach s $cslews {
            set r [zu::char::latch::min_pulse $S $group $role $s $slew0 $cload $vdd $degrade]
            lappend per [dict get $r values]
        }
        zu::char::scatter cells [list mpw $role] $per 1
    }
    # leakage
    zu::char::scatter cells leakage [zu::char::leakage $S $group $zu::char::latch::leak_walk {D 0 EN 0 RB 0} $vdd $slew0 $cload]
    return [zu::char::state_group $slews $loads $cslews $cload $zu::char::latch::sequence Q $grid $cells]
}

# ---- constraints ------------------------------------------------------------------
# Setup or recovery (kind setup|recovery), constrained edge value v (1 rise,
# 0 fall), related (EN) falling.  sep = t50(EN fall) - t50(constrained edge).
# Pass: Q takes the new value with a delay (constrained edge 50 % to Q 50 %)
# no more than degrade (the kit's 10 %) of the reference's magnitude above the
# reference (EN closing long after); see zu::char::within_degrade.
proc zu::char::latch::setup_stims {kind v sep_list slew_en slew_c slew0 cload} {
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
proc zu::char::latch::hold_stims {kind v h_list slew_en slew_c slew0 cload} {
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

# Delay of the constrained edge to Q, and Q at the end.
proc zu::char::latch::setup_meas {role v vdd s tstop} {
    return [list [zu::char::m_delay d $role $v Q $v [dict get $s from] $vdd] \
        [zu::char::m_at qend Q [expr {$tstop - 1e-12}]]]
}
proc zu::char::latch::hold_meas {v vdd s tstop} {
    set from [dict get $s from]
    # Q sits at !v (hold) or 0 (removal); watch it until the end
    if {$v} { set m [zu::char::m_max qx Q $from $tstop] } else { set m [zu::char::m_min qx Q $from $tstop] }
    return [list $m [zu::char::m_at qend Q [expr {$tstop - 1e-12}]]]
}

# One constraint value per cell: kind setup|hold|recovery|removal, constrained
# edge v, slews of EN (related) and of the constrained pin; hint: where each
# cell's value is expected (zu::char::bisect: it changes no value).
proc zu::char::latch::constraint {S group kind v slew_en slew_c slew0 cload vdd degrade {hint {}}} {
    set duts [dict get $group duts]
    set ren [zu::char::ramp $slew_en]
    set rc [zu::char::ramp $slew_c]
    set n [llength $duts]
    set role [expr {$kind in {setup hold} ? "D" : "RB"}]
    set what "$kind [expr {$v ? "rise" : "fall"}] EN slew $slew_en $role slew $slew_c"
    if {$kind in {setup recovery}} {
        # reference: EN closes long after the edge
        set far [expr {$ren + $rc + [zu::char::settle_base] + [zu::char::opt settle_s_per_f] * $cload}]
        set ref [zu::char::latch::setup_run $S $group $kind $v [lrepeat $n $far] $slew_en $slew_c $slew0 $cload $vdd]
        set refd {}
        foreach d $duts r $ref {
            zu::char::need $r d "[dict get $d cell] $what reference delay"
            lappend refd [dict get $r d]
        }
        set test [list zu::char::latch::setup_test $S $group $kind $v $slew_en $slew_c $slew0 $cload $vdd $refd $degrade]
        set maxd 0; foreach x $refd { set maxd [expr {max($maxd, $x)}] }
        set pass_at [expr {$ren + $rc + 2 * $maxd + [zu::char::opt bracket_margin]}]
        set fail_at [expr {-($ren + $rc) - [zu::char::opt bracket_margin]}]
        set res [zu::char::bisect $duts $test $pass_at $fail_at $what $hint]
        return [list values $res reference $refd]
    }
    # hold/removal: the closing must be done before the edge to pass
    set test [list zu::char::latch::hold_test $S $group $kind $v $slew_en $slew_c $slew0 $cload $vdd]
    set pass_at [expr {$ren + $rc + [zu::char::opt bracket_margin]}]
    set fail_at [expr {-($ren + $rc) - [zu::char::opt hold_fail_extra] - [zu::char::opt bracket_margin]}]
    set res [zu::char::bisect $duts $test $pass_at $fail_at $what $hint]
    return [list values $res reference {}]
}

proc zu::char::latch::setup_run {S group kind v seps slew_en slew_c slew0 cload vdd} {
    set stims [zu::char::latch::setup_stims $kind $v $seps $slew_en $slew_c $slew0 $cload]
    set role [expr {$kind eq "setup" ? "D" : "RB"}]
    set vv [expr {$kind eq "setup" ? $v : 1}]
    lassign [zu::char::run_stims $S $group $stims $cload $vdd {D 0 EN 0 RB 0} [list zu::char::latch::setup_meas $role $vv $vdd]] res
    return $res
}

proc zu::char::latch::setup_test {S group kind v slew_en slew_c slew0 cload vdd refd degrade seps} {
    set res [zu::char::latch::setup_run $S $group $kind $v $seps $slew_en $slew_c $slew0 $cload $vdd]
    return [zu::char::taken $res $refd [expr {$kind eq "setup" ? $v : 1}] $vdd $degrade]
}

proc zu::char::latch::hold_test {S group kind v slew_en slew_c slew0 cload vdd hs} {
    set stims [zu::char::latch::hold_stims $kind $v $hs $slew_en $slew_c $slew0 $cload]
    # the value Q must keep: !v for hold, 0 for removal (the latch is cleared)
    set qkeep [expr {$kind eq "hold" ? !$v : 0}]
    set watch_up [expr {$qkeep == 0}]
    lassign [zu::char::run_stims $S $group $stims $cload $vdd {D 0 EN 0 RB 0} [list zu::char::latch::hold_meas $watch_up $vdd]] res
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
# long pulse (zu::char::within_degrade).  As in the kit, the width is never
# below one full input ramp (a narrower "pulse" of that slew never reaches
# the rail).
proc zu::char::latch::mpw_stims {role ws slew slew0 cload} {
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

proc zu::char::latch::mpw_meas {role vdd s tstop} {
    set v [expr {$role eq "EN" ? 1 : 0}]
    return [list [zu::char::m_delay d $role $v Q $v [dict get $s from] $vdd] \
        [zu::char::m_at qend Q [expr {$tstop - 1e-12}]]]
}

proc zu::char::latch::mpw_run {S group role slew slew0 cload vdd ws} {
    set stims [zu::char::latch::mpw_stims $role $ws $slew $slew0 $cload]
    lassign [zu::char::run_stims $S $group $stims $cload $vdd {D 0 EN 0 RB 0} [list zu::char::latch::mpw_meas $role $vdd]] res
    return $res
}

# One pulse's minimum width at one slew, every cell of the group
# (zu::char::min_pulse; the bracket's easy end from the reference delays).
proc zu::char::latch::min_pulse {S group role slew slew0 cload vdd degrade} {
    set r [zu::char::ramp $slew]
    set long [expr {$r + [zu::char::settle_base] + [zu::char::opt settle_s_per_f] * $cload}]
    return [zu::char::min_pulse [dict get $group duts] [list zu::char::latch::mpw_run $S $group $role $slew $slew0 $cload $vdd] \
        [expr {$role eq "EN" ? 1 : 0}] $r $long $vdd $degrade "min pulse $role slew $slew" delays]
}

# ---- from measurements to Liberty figures -----------------------------------------------
# A cell's `lib` dict in the kit's units (ns, pF, pJ, nW):
#   tables {{pin related timing_type table} {index_1 index_2 values} ...}
#   lin    {{pin related timing_type table} model ...}   (delay tables only)
#   caps   {pin {rise C fall C capacitance C}}
#   power  {{pin related which} table ...}   related "" for an input's own power
#   leakage {when nW ...}  leakage_default nW  area um2  pins {role pin ...}
#   energy: the enable-edge and write energies for the report and the gates.
proc zu::char::latch::derive {c g vdd} {
    set slews [dict get $g slews]
    set loads [dict get $g loads]
    set ns [zu::char::ns_list $slews]
    set cns [zu::char::ns_list [dict get $g cslews]]
    set nl [llength $loads]
    set P {}; dict for {role pi} [dict get $c pins] { dict set P $role [lindex $pi 0] }
    set grid [dict get $c grid]
    set tables {}; set lin {}; set power {}
    # delay arcs: {related tag-rise tag-fall type}
    foreach {rel rtag ftag type} {D d_q_r d_q_f combinational  EN en_q_r en_q_f rising_edge  RB - rb_q_f clear} {
        foreach {tag tname sname} [list $rtag cell_rise rise_transition $ftag cell_fall fall_transition] {
            if {$tag eq "-"} continue
            set key [list [dict get $P Q] [dict get $P $rel] $type $tname]
            dict set tables $key [zu::char::grid_table $grid $slews $loads $tag delay $vdd]
            dict set lin $key [zu::lin::fit_table [dict get $tables $key]]
            dict set tables [list [dict get $P Q] [dict get $P $rel] $type $sname] [zu::char::grid_table $grid $slews $loads $tag slew $vdd]
        }
    }
    # internal power on Q, the kit's split: supply energy less 1/2 C V^2 of the load
    foreach {rel rtag ftag} {D d_q_r d_q_f  EN en_q_r en_q_f  RB rb_q_r rb_q_f} {
        foreach {tag which} [list $rtag rise_power $ftag fall_power] {
            dict set power [list [dict get $P Q] [dict get $P $rel] $which] [zu::char::grid_table $grid $slews $loads $tag energy $vdd]
        }
    }
    # inputs: own power (events that leave Q alone) and capacitance, at the smallest load
    set idle {
        D  {rise {d_idle_r d_idle_r2} fall {d_idle_f} rise_sw {d_q_r} fall_sw {d_q_f}}
        EN {rise {en_idle_r en_idle_r2} fall {en_idle_f en_idle_f1 en_idle_f2 en_idle_f3} rise_sw {en_q_r en_q_r2 en_q_f} fall_sw {}}
        RB {rise {rb_idle_r rb_idle_r2} fall {rb_idle_f} rise_sw {rb_q_r} fall_sw {rb_q_f}}
    }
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
            dict set caps $pin $dir [zu::char::pin_cap $grid $nl [concat [dict get $idle $role $dir] [dict get $idle $role ${dir}_sw]]]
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
    set states {}
    foreach {when w} [dict get $c leakage] { lappend states [zu::char::latch::when_pins $when $P] $w }
    lassign [zu::char::leakage_lib $states] leak leak_default
    set lib [dict create area [dict get $c area] pins $P tables $tables lin $lin caps $caps power $power \
        leakage $leak leakage_default $leak_default \
        max_transition [zu::char::max_transition $tables] max_capacitance [lindex [zu::char::pf_list $loads] end] \
        input_max_transition [lindex $ns end]]
    dict set lib energy [zu::char::latch::energies $grid $slews $loads $vdd]
    return $lib
}

proc zu::char::latch::when_pins {when P} {
    set out {}
    foreach tok [regexp -all -inline {!?\w+|&} $when] {
        if {$tok eq "&"} { append out & ; continue }
        set neg [string match !* $tok]
        set role [string trimleft $tok !]
        append out [expr {$neg ? "!" : ""}] [dict get $P $role]
    }
    return $out
}

# Energies at the report point (spec char report_point: slew and load
# indices), in pJ: per enable edge, the supply's, the edge's own driving
# source's and the other inputs' sources' (held steady, they still deliver
# current: cfglat_1's D feeds a transmission gate), and per write.  The
# source part of an input edge is what the ideal ramp source put into the
# pin (rising) or took back (falling); a real driver burns that too.
proc zu::char::latch::energies {grid slews loads vdd} {
    set i [dict get $zu::spec::char report_point slew_index]
    set j [dict get $zu::spec::char report_point load_index]
    set recs [lindex $grid [expr {$i * [llength $loads] + $j}]]
    set out [dict create slew_ns [expr {[lindex $slews $i] * 1e9}] load_pf [expr {[lindex $loads $j] * 1e12}]]
    foreach {name tag} {en_rise_write en_q_r  en_fall_hold en_idle_f1  en_rise_idle en_idle_r  en_fall_idle en_idle_f
                        d_rise_idle d_idle_r  d_fall_idle d_idle_f  en_rise_write0 en_q_f} {
        dict set out $name [zu::char::edge_energy [dict get $recs $tag]]
    }
    # one write of a new value: D changes (latch closed), the enable rises
    # (Q flips) and falls; mean of writing 1 and writing 0.  Every port's
    # energy counts: the supply's and the D and WL sources'.
    set w1 [expr {[dict get $out d_rise_idle total] + [dict get $out en_rise_write total] + [dict get $out en_fall_hold total]}]
    set w0 [expr {[dict get $out d_fall_idle total] + [dict get $out en_rise_write0 total] + [dict get $out en_fall_idle total]}]
    dict set out write [expr {($w1 + $w0) / 2.0}]
    return $out
}
