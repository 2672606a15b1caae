# zu/char/flipflop.tcl -- characterizing a cell of kind `flipflop`: an
# edge-triggered D flip-flop with an asynchronous active-low clear, in the
# shape of the kit's dfrtp_1.  Roles (the definition maps them to pins): D
# data, CLK clock (Q takes D on its rising edge), RB clear (active low: Q
# is 0 while it is low, whatever CLK does), Q output.  On the peer's 7x7
# grid: CLK->Q (rising_edge) and RB->Q (clear) delay, transition and power,
# every input's own power and capacitance; on the peer's constraint grid:
# setup and hold of D and recovery and removal of RB against CLK rising;
# minimum pulse widths of CLK high, CLK low and RB low; leakage of the
# kit's twelve states; the energy of a clock cycle with D held (equal to Q,
# the register in run mode).
namespace eval zu::char::flipflop {}

# ---- delay, transition, power, pin capacitance: the 7x7 grid ----------------------
# One transient a (slew, load) point runs the sequence below through both
# cells; each event is spaced P apart and measured in its own window.  Tags
# are short: ngspice keeps a measure's name only to a limited length, and
# each tag carries suffixes (_eoclk_0).  Every D edge and every CLK fall
# leaves Q alone; D changes with CLK low (the master follows) and high (the
# master holds); a held cycle is a CLK rise and fall with D equal to Q, for
# Q 0 and Q 1, each after a whole clock cycle with D already at Q's value
# (c_w0r, c_w0f after D's fall; c_r2, c_f2 before the held 1): measured as
# the first rise after D's fall, the held rise of Q 0 drew 19.2 fJ from the
# supply at tt (slew index 2) against 18.4 fJ in the entries bench's steady
# cycles (tests/cases/indep_dfrtp_1.sp), the charge of stack nodes left by
# D's edge; RB clears a 1 with CLK low and with CLK high.
#   tag     edge     state before                 output
variable zu::char::flipflop::sequence {
    r_ir    {RB 1}   {RB 0 CLK 0 D 0 Q 0}         -
    d_lr    {D 1}    {RB 1 CLK 0 D 0 Q 0}         -
    c_r     {CLK 1}  {RB 1 CLK 0 D 1 Q 0}         1
    d_hf    {D 0}    {RB 1 CLK 1 D 1 Q 1}         -
    c_f1    {CLK 0}  {RB 1 CLK 1 D 0 Q 1}         -
    c_f     {CLK 1}  {RB 1 CLK 0 D 0 Q 1}         0
    d_hr    {D 1}    {RB 1 CLK 1 D 0 Q 0}         -
    c_if    {CLK 0}  {RB 1 CLK 1 D 1 Q 0}         -
    d_lf    {D 0}    {RB 1 CLK 0 D 1 Q 0}         -
    c_w0r   {CLK 1}  {RB 1 CLK 0 D 0 Q 0}         -
    c_w0f   {CLK 0}  {RB 1 CLK 1 D 0 Q 0}         -
    c_h0r   {CLK 1}  {RB 1 CLK 0 D 0 Q 0}         -
    c_h0f   {CLK 0}  {RB 1 CLK 1 D 0 Q 0}         -
    d_lr2   {D 1}    {RB 1 CLK 0 D 0 Q 0}         -
    c_r2    {CLK 1}  {RB 1 CLK 0 D 1 Q 0}         1
    c_f2    {CLK 0}  {RB 1 CLK 1 D 1 Q 1}         -
    c_h1r   {CLK 1}  {RB 1 CLK 0 D 1 Q 1}         -
    c_h1f   {CLK 0}  {RB 1 CLK 1 D 1 Q 1}         -
    r_qf    {RB 0}   {RB 1 CLK 0 D 1 Q 1}         0
    r_ir2   {RB 1}   {RB 0 CLK 0 D 1 Q 0}         -
    c_r3    {CLK 1}  {RB 1 CLK 0 D 1 Q 0}         1
    r_qf1   {RB 0}   {RB 1 CLK 1 D 1 Q 1}         0
    r_ir3   {RB 1}   {RB 0 CLK 1 D 1 Q 0}         -
    r_if    {RB 0}   {RB 1 CLK 1 D 1 Q 0}         -
}

# The kit's twelve states of (RB, CLK, D, Q), every one reachable, by one
# walk from {RB 0 CLK 0 D 0} (see zu::char::leakage); by role, written with
# pin names later, in the kit's order of the pins (RESET_B CLK D Q).
variable zu::char::flipflop::leak_walk {
    {RB 0 CLK 0 D 0}  {!RB&!CLK&!D&!Q}
    {RB 0 CLK 0 D 1}  {!RB&!CLK&D&!Q}
    {RB 0 CLK 1 D 1}  {!RB&CLK&D&!Q}
    {RB 0 CLK 1 D 0}  {!RB&CLK&!D&!Q}
    {RB 1 CLK 1 D 0}  {RB&CLK&!D&!Q}
    {RB 1 CLK 1 D 1}  {RB&CLK&D&!Q}
    {RB 1 CLK 0 D 1}  {RB&!CLK&D&!Q}
    {RB 1 CLK 1 D 1}  {RB&CLK&D&Q}
    {RB 1 CLK 1 D 0}  {RB&CLK&!D&Q}
    {RB 1 CLK 0 D 0}  {RB&!CLK&!D&Q}
    {RB 1 CLK 0 D 1}  {RB&!CLK&D&Q}
    {RB 1 CLK 0 D 0}  -
    {RB 1 CLK 1 D 0}  -
    {RB 1 CLK 0 D 0}  {RB&!CLK&!D&!Q}
}

# The arcs of a flip-flop entry, by role, in the kit's form for dfrtp_1:
#   {pin related timing_type timing_sense {tables}}
# Shared by the Liberty writer, its shape check, the report and the benches.
proc zu::char::flipflop::arcs {} {
    return {
        {Q   CLK rising_edge     non_unate      {cell_rise cell_fall rise_transition fall_transition}}
        {Q   RB  clear           positive_unate {cell_fall fall_transition}}
        {D   CLK setup_rising    {}             {rise_constraint fall_constraint}}
        {D   CLK hold_rising     {}             {rise_constraint fall_constraint}}
        {RB  CLK recovery_rising {}             {rise_constraint}}
        {RB  CLK removal_rising  {}             {rise_constraint}}
        {CLK CLK min_pulse_width {}             {rise_constraint fall_constraint}}
        {RB  RB  min_pulse_width {}             {fall_constraint}}
    }
}

# The same with a cell's pins (P: role -> pin).
proc zu::char::flipflop::pin_arcs {P} {
    return [lmap a [zu::char::flipflop::arcs] {lreplace $a 0 1 [dict get $P [lindex $a 0]] [dict get $P [lindex $a 1]]}]
}

# Which event of the sequence gives each table: the clock arcs from the
# first capture of a 1 and of a 0; the clear arc from r_q, at each point
# the slower of RB clearing a 1 with CLK low (r_qf: the slave's own clear)
# and with CLK high (r_qf1: through the master and the slave's
# transmission gate), so that the one arc holds whatever CLK does
# (zu::char::flipflop::clear_worst).
variable zu::char::flipflop::arc_tags {
    CLK {rise c_r fall c_f}
    RB  {fall r_q}
}

# A grid (a list of points, each tag -> record) with tag r_q added to every
# point: the record (delay, its transition and energy) of the slower of
# r_qf and r_qf1 there.  Measured at tt on zuloom__dfrtp_1's extraction,
# the clear with CLK low was the slower at 45 of the 49 points, the one
# with CLK high by up to 21 ps at the other 4.
proc zu::char::flipflop::clear_worst {grid} {
    set out {}
    foreach point $grid {
        set lo [dict get $point r_qf]; set hi [dict get $point r_qf1]
        dict set point r_q [expr {[dict get $hi delay] > [dict get $lo delay] ? $hi : $lo}]
        lappend out $point
    }
    return $out
}

proc zu::char::flipflop::characterize {S group kitlib vdd} {
    set kit [lindex [dict get $group duts] 1]
    set KP {}; dict for {role pi} [dict get $kit pins] { dict set KP $role [lindex $pi 0] }
    set grid [zu::char::grid $kitlib [dict get $kit cell] \
        [list [dict get $KP Q] [dict get $KP CLK] rising_edge cell_rise] \
        [list [dict get $KP D] [dict get $KP CLK] setup_rising rise_constraint]]
    set degrade [expr {[dict get $grid degrade_pct] / 100.0}]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set cslews [dict get $grid cslews]
    set slew0 [lindex $slews 0]
    set cload [lindex $loads [zu::char::opt constraint_load_index]]
    set n [llength [dict get $group duts]]
    set cells {}
    foreach g [zu::char::grid_runs $S $group $zu::char::flipflop::sequence Q $slews $loads $vdd] {
        lappend cells [dict create grid $g]
    }
    # setup/hold of D (rise, fall) and recovery/removal of RB (rise) against
    # CLK rising: 3x3, CLK slew (related) x the constrained pin's slew
    foreach {kind v} {setup 1 setup 0 hold 1 hold 0 recovery 1 removal 1} {
        set tbl {}
        foreach sclk $cslews {
            set row {}
            foreach sc $cslews {
                lappend row [zu::char::flipflop::constraint $S $group $kind $v $sclk $sc $slew0 $cload $vdd $degrade [zu::char::grid_hint $tbl $row]]
            }
            lappend tbl $row
        }
        zu::char::scatter cells [list constraint $kind,$v] $tbl 2
    }
    # minimum pulse widths: CLK high, CLK low, RB low
    foreach pulse {clk_high clk_low rb_low} {
        set per {}
        foreach s $cslews { lappend per [zu::char::flipflop::min_pulse $S $group $pulse $s $slew0 $cload $vdd $degrade] }
        zu::char::scatter cells [list mpw $pulse] $per 1
    }
    zu::char::scatter cells leakage [zu::char::leakage $S $group $zu::char::flipflop::leak_walk {D 0 CLK 0 RB 0} $vdd $slew0 $cload]
    return [zu::char::state_group $slews $loads $cslews $cload $zu::char::flipflop::sequence Q $grid $cells]
}

# ---- constraints ------------------------------------------------------------------
# Every trial starts from {RB 0 CLK 0 D 0} (Q cleared); preparation edges at
# the grid's fastest slew, P apart, set the state the trial needs; the
# constrained edge (D, or RB's release) and CLK's rise come after them,
# with a trial's offset between the two.
#   setup     D goes to v sep before CLK rises, Q at !v before: pass when Q
#             takes v with a CLK->Q delay within the kit's degradation of the
#             reference's (D long before)
#   recovery  RB rises sep before CLK, D 1: pass when Q takes the 1, as above
#   hold      D at !v, Q at !v; D goes to v h after CLK rises: pass when Q
#             never moves more than glitch_frac of the supply from !v
#   removal   D 1, RB low; RB rises h after CLK: pass when Q stays 0 as above
# A trial's offset is t(CLK) - t(edge) for setup and recovery, t(edge) -
# t(CLK) for hold and removal (50 % to 50 %).
proc zu::char::flipflop::stims {kind v offs slew_clk slew_c slew0 cload} {
    set P [zu::char::prep $cload $slew0]
    set span [zu::char::span $offs]
    set r0 [zu::char::ramp $slew0]
    set rk [zu::char::ramp $slew_clk]
    set rc [zu::char::ramp $slew_c]
    set role [expr {$kind in {setup hold} ? "D" : "RB"}]
    set stims {}
    foreach o $offs {
        if {$role eq "D"} {
            set edges [list [list $P RB 1 $r0]]
            # Q (and D) at 1 before a falling D: capture a 1 first
            if {!$v} { lappend edges [list [expr {2*$P}] D 1 $r0] [list [expr {3*$P}] CLK 1 $r0] [list [expr {4*$P}] CLK 0 $r0] }
            set val $v
        } else {
            set edges [list [list $P D 1 $r0]]
            set val 1
        }
        set t0 [expr {5*$P + $rk + $rc + $span}]
        if {$kind in {setup recovery}} {
            set tc $t0; set tclk [expr {$t0 + $o}]
        } else {
            set tclk $t0; set tc [expr {$t0 + $o}]
        }
        lappend edges [list $tc $role $val $rc] [list $tclk CLK 1 $rk]
        set from [expr {min($tc - $rc / 2.0, $tclk - $rk / 2.0) - [zu::char::opt td_margin]}]
        lappend stims [dict create edges $edges tclk $tclk from $from]
    }
    return $stims
}

# The CLK->Q delay to want (0/1) and Q at the end, or Q's largest
# excursion toward the other rail from where it must stay (keep).
proc zu::char::flipflop::meas {want keep vdd s tstop} {
    set from [dict get $s from]
    set out [list [zu::char::m_at qend Q [expr {$tstop - 1e-12}]]]
    if {$want ne ""} { lappend out [zu::char::m_delay d CLK 1 Q $want $from $vdd] }
    if {$keep ne ""} { lappend out [expr {$keep ? [zu::char::m_min qx Q $from $tstop] : [zu::char::m_max qx Q $from $tstop]}] }
    return $out
}

# One trial run: the values Q must take (setup, recovery) or keep (hold,
# removal) and each cell's measures.
proc zu::char::flipflop::run {S group kind v offs slew_clk slew_c slew0 cload vdd} {
    set stims [zu::char::flipflop::stims $kind $v $offs $slew_clk $slew_c $slew0 $cload]
    switch -- $kind {
        setup    { set want $v; set keep "" }
        recovery { set want 1;  set keep "" }
        hold     { set want ""; set keep [expr {!$v}] }
        removal  { set want ""; set keep 0 }
    }
    lassign [zu::char::run_stims $S $group $stims $cload $vdd {D 0 CLK 0 RB 0} \
        [list zu::char::flipflop::meas $want $keep $vdd]] res
    return $res
}

proc zu::char::flipflop::test {S group kind v slew_clk slew_c slew0 cload vdd refs degrade offs} {
    set res [zu::char::flipflop::run $S $group $kind $v $offs $slew_clk $slew_c $slew0 $cload $vdd]
    if {$kind in {setup recovery}} { return [zu::char::taken $res $refs [expr {$kind eq "setup" ? $v : 1}] $vdd $degrade] }
    set g [expr {[zu::char::opt glitch_frac] * $vdd}]
    set keep [expr {$kind eq "hold" ? !$v : 0}]
    set ok {}
    foreach r $res {
        lappend ok [expr {[dict exists $r qend] && [dict exists $r qx] && abs([dict get $r qx] - $keep * $vdd) < $g
                          && abs([dict get $r qend] - $keep * $vdd) < $g}]
    }
    return $ok
}

# One constraint value per cell.  The easy end of the bracket is the
# reference's own offset (far: both ramps, the settling time of an
# unloaded output and of the load), where the constrained edge is long
# done before (setup, recovery) or after (hold, removal) CLK; the hard end
# has the two edges' ramps apart the other way (hold and removal further
# by hold_fail_extra: a D edge that ends just before CLK's starts may still
# be on its way through the master; recovery at far the other way).
proc zu::char::flipflop::constraint {S group kind v slew_clk slew_c slew0 cload vdd degrade {hint {}}} {
    set duts [dict get $group duts]
    set n [llength $duts]
    set rk [zu::char::ramp $slew_clk]; set rc [zu::char::ramp $slew_c]
    set role [expr {$kind in {setup hold} ? "D" : "RB"}]
    set what "$kind [expr {$v ? "rise" : "fall"}] CLK slew $slew_clk $role slew $slew_c"
    set far [expr {$rk + $rc + [zu::char::settle_base] + [zu::char::opt settle_s_per_f] * $cload}]
    set refs [lrepeat $n {}]
    if {$kind in {setup recovery}} {
        set refs {}
        foreach d $duts r [zu::char::flipflop::run $S $group $kind $v [lrepeat $n $far] $slew_clk $slew_c $slew0 $cload $vdd] {
            zu::char::need $r d "[dict get $d cell] $what reference delay"
            lappend refs [dict get $r d]
        }
        # setup: D changing after CLK's whole ramp is not taken; recovery:
        # a release after CLK's rise can still be taken (the kit's Liberty
        # gives dfrtp_1 -0.229 ns at tt, slews 0.01 ns, and its extraction
        # passed at -0.133 ns, the ramps and bracket_margin the other way),
        # so its hard end is the reference's offset the other way, past
        # the removal time
        set fail_at [expr {$kind eq "setup" ? -($rk + $rc) - [zu::char::opt bracket_margin] : -$far}]
    } else {
        set fail_at [expr {-($rk + $rc) - [zu::char::opt hold_fail_extra] - [zu::char::opt bracket_margin]}]
    }
    set test [list zu::char::flipflop::test $S $group $kind $v $slew_clk $slew_c $slew0 $cload $vdd $refs $degrade]
    return [zu::char::bisect $duts $test $far $fail_at $what $hint]
}

# ---- minimum pulse widths -----------------------------------------------------------
# clk_high  D 1, Q 0, CLK low: CLK rises (Q takes the 1) and falls w later;
#           the delay CLK rise -> Q rise
# clk_low   Q 0 captured, CLK high, then D 1: CLK falls for w (the master
#           takes the 1) and rises; the delay of that rise -> Q rise
# rb_low    Q 1 captured, CLK low: RB falls for w; the delay RB fall -> Q fall
# Width 50 % to 50 %.  Pass: Q ends at the new value and the delay is
# within the kit's degradation of a long pulse's (zu::char::within_degrade).
# As in the kit, a width is never below one full input ramp (a narrower
# "pulse" of that slew never reaches the rail).
proc zu::char::flipflop::mpw_stims {pulse ws slew slew0 cload} {
    set P [zu::char::prep $cload $slew0]
    set r0 [zu::char::ramp $slew0]
    set r [zu::char::ramp $slew]
    set stims {}
    foreach w $ws {
        switch -- $pulse {
            clk_high {
                set edges [list [list $P RB 1 $r0] [list [expr {2*$P}] D 1 $r0]]
                set t1 [expr {3*$P + $r}]
                lappend edges [list $t1 CLK 1 $r] [list [expr {$t1 + $w}] CLK 0 $r]
                set from [expr {$t1 - $r / 2.0 - [zu::char::opt td_margin]}]
            }
            clk_low {
                set edges [list [list $P RB 1 $r0] [list [expr {2*$P}] CLK 1 $r0] [list [expr {3*$P}] D 1 $r0]]
                set t1 [expr {4*$P + $r}]
                lappend edges [list $t1 CLK 0 $r] [list [expr {$t1 + $w}] CLK 1 $r]
                set from [expr {$t1 + $w - $r / 2.0 - [zu::char::opt td_margin]}]
            }
            rb_low {
                set edges [list [list $P RB 1 $r0] [list [expr {2*$P}] D 1 $r0] \
                    [list [expr {3*$P}] CLK 1 $r0] [list [expr {4*$P}] CLK 0 $r0]]
                set t1 [expr {5*$P + $r}]
                lappend edges [list $t1 RB 0 $r] [list [expr {$t1 + $w}] RB 1 $r]
                set from [expr {$t1 - $r / 2.0 - [zu::char::opt td_margin]}]
            }
        }
        lappend stims [dict create edges $edges from $from]
    }
    return $stims
}

proc zu::char::flipflop::mpw_meas {pulse vdd s tstop} {
    set from [dict get $s from]
    if {$pulse eq "rb_low"} {
        set d [zu::char::m_delay d RB 0 Q 0 $from $vdd]
    } else {
        set d [zu::char::m_delay d CLK 1 Q 1 $from $vdd]
    }
    return [list $d [zu::char::m_at qend Q [expr {$tstop - 1e-12}]]]
}

proc zu::char::flipflop::mpw_run {S group pulse slew slew0 cload vdd ws} {
    set stims [zu::char::flipflop::mpw_stims $pulse $ws $slew $slew0 $cload]
    lassign [zu::char::run_stims $S $group $stims $cload $vdd {D 0 CLK 0 RB 0} \
        [list zu::char::flipflop::mpw_meas $pulse $vdd]] res
    return $res
}

# One pulse's minimum width at one slew, every cell of the group
# (zu::char::min_pulse; the bracket's easy end the reference's own long
# pulse).
proc zu::char::flipflop::min_pulse {S group pulse slew slew0 cload vdd degrade} {
    set r [zu::char::ramp $slew]
    set long [expr {$r + [zu::char::settle_base] + [zu::char::opt settle_s_per_f] * $cload}]
    return [dict get [zu::char::min_pulse [dict get $group duts] [list zu::char::flipflop::mpw_run $S $group $pulse $slew $slew0 $cload $vdd] \
        [expr {$pulse eq "rb_low" ? 0 : 1}] $r $long $vdd $degrade "min pulse $pulse slew $slew"] values]
}

# ---- from measurements to Liberty figures -----------------------------------------------
# A cell's `lib` dict in the kit's units (ns, pF, pJ, nW), as
# zu::char::latch::derive's:
#   tables  {{pin related timing_type table} {index_1 index_2 values} ...}:
#           Q/CLK rising_edge cell_rise cell_fall rise_transition
#           fall_transition; Q/RB clear cell_fall fall_transition (at
#           each point the slower clear, zu::char::flipflop::clear_worst); D/CLK
#           setup_rising and hold_rising rise_ and fall_constraint; RB/CLK
#           recovery_rising and removal_rising rise_constraint (3x3);
#           CLK/CLK min_pulse_width rise_constraint (high) fall_constraint
#           (low), RB/RB min_pulse_width fall_constraint (1-D)
#   lin     the linear model of each delay table (same keys)
#   caps    {pin {rise C fall C capacitance C}} for CLK, D, RB
#   power   {{Q CLK rise_power} {Q CLK fall_power} {Q RB fall_power}
#           {Q RB rise_power} (the kit's scalar 0: RB's rise never moves Q;
#           its energy is RB's own rise_power) {<input> {} rise_power}
#           {<input> {} fall_power}}
#   leakage {when nW ...} (twelve states), leakage_default nW, area, pins
#   energy  at the report point (pJ): each CLK edge's parts
#           (zu::char::edge_energy), the held cycles and their mean
#           (cycle_held, cycle_held_parts); see zu::char::flipflop::energies
proc zu::char::flipflop::derive {c g vdd} {
    set slews [dict get $g slews]
    set loads [dict get $g loads]
    set ns [zu::char::ns_list $slews]
    set cns [zu::char::ns_list [dict get $g cslews]]
    set nl [llength $loads]
    set P {}; dict for {role pi} [dict get $c pins] { dict set P $role [lindex $pi 0] }
    set Q [dict get $P Q]
    set grid [zu::char::flipflop::clear_worst [dict get $c grid]]
    set tables {}; set lin {}; set power {}; set caps {}
    foreach {rel type} {CLK rising_edge RB clear} {
        dict for {dir tag} [dict get $zu::char::flipflop::arc_tags $rel] {
            set key [list $Q [dict get $P $rel] $type cell_$dir]
            dict set tables $key [zu::char::grid_table $grid $slews $loads $tag delay $vdd]
            dict set lin $key [zu::lin::fit_table [dict get $tables $key]]
            dict set tables [list $Q [dict get $P $rel] $type ${dir}_transition] [zu::char::grid_table $grid $slews $loads $tag slew $vdd]
            # internal power on Q, the kit's split: supply energy less 1/2 C
            # V^2 of the load, less the related pin's own power of the same
            # edge (below), which a power tool counts on every edge of that
            # pin, Q moving or not (the kit's Q/CLK rise_power is ours less
            # CLK's own rise_power within a few %: our run of its dfrtp_1)
            dict set power [list $Q [dict get $P $rel] ${dir}_power] [zu::char::grid_table $grid $slews $loads $tag energy $vdd]
        }
    }
    # Q never rises on RB (its release waits for a clock edge): the kit's
    # scalar 0, the release's energy being RB's own rise_power
    dict set power [list $Q [dict get $P RB] rise_power] [dict create index_1 [lindex $ns 0] values {{0}} scalar 1]
    # inputs: own power at the smallest load, the mean of the edges named
    # in `own`, each of which leaves Q alone and flips no latch the pin's
    # later edges would flip again: CLK's held edges (D equal to Q: the
    # clock's cost on every cycle); D's edges with CLK low, where the
    # master follows D at once (with CLK high the same flip comes on the
    # next CLK fall, which a held fall does not count, so each D edge
    # carries its master's flip once); RB's edges that leave Q alone.
    # Capacitance: the largest over every edge of the pin, Q switching or
    # not, in `cap`.
    set own {
        CLK {rise {c_h0r c_h1r} fall {c_h0f c_h1f}}
        D   {rise {d_lr d_lr2} fall {d_lf}}
        RB  {rise {r_ir r_ir2 r_ir3} fall {r_if}}
    }
    set cap {
        CLK {rise {c_h0r c_h1r c_r c_f c_r2 c_r3} fall {c_f1 c_if c_h0f c_f2 c_h1f}}
        D   {rise {d_lr d_hr d_lr2} fall {d_hf d_lf}}
        RB  {rise {r_ir r_ir2 r_ir3} fall {r_if r_qf r_qf1}}
    }
    foreach role {CLK D RB} {
        set pin [dict get $P $role]
        foreach dir {rise fall} {
            set row {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set recs [lindex $grid [expr {$i * $nl}]]
                set sum 0.0
                foreach tag [dict get $own $role $dir] { set sum [expr {$sum + [dict get $recs $tag supply]}] }
                lappend row [zu::char::fmt [expr {$sum / [llength [dict get $own $role $dir]] * 1e12}]]
            }
            dict set power [list $pin {} ${dir}_power] [dict create index_1 $ns values [list $row]]
            dict set caps $pin $dir [zu::char::pin_cap $grid $nl [dict get $cap $role $dir]]
        }
        dict set caps $pin capacitance [zu::char::fmt [expr {([dict get $caps $pin rise] + [dict get $caps $pin fall]) / 2.0}]]
    }
    # Q's arcs less the related pin's own power of the edge that moves Q:
    # CLK's rise for both of Q's arcs on CLK, RB's fall for the clear, at
    # the same input slew (a row of the own table)
    foreach {rel which own_dir} {CLK rise_power rise CLK fall_power rise RB fall_power fall} {
        set key [list $Q [dict get $P $rel] $which]
        set ownrow [lindex [dict get $power [list [dict get $P $rel] {} ${own_dir}_power] values] 0]
        set t [dict get $power $key]
        set vals {}
        foreach row [dict get $t values] o $ownrow {
            lappend vals [lmap x $row {zu::char::fmt [expr {$x - $o}]}]
        }
        dict set t values $vals
        dict set power $key $t
    }
    # constraints (3x3, CLK slew x constrained slew) and pulse widths (1-D)
    foreach {kind v role type tname} {
        setup 1 D setup_rising rise_constraint     setup 0 D setup_rising fall_constraint
        hold 1 D hold_rising rise_constraint       hold 0 D hold_rising fall_constraint
        recovery 1 RB recovery_rising rise_constraint   removal 1 RB removal_rising rise_constraint
    } {
        set t [lmap row [dict get $c constraint $kind,$v] {lmap x $row {zu::char::fmt [expr {$x * 1e9}]}}]
        dict set tables [list [dict get $P $role] [dict get $P CLK] $type $tname] [dict create index_1 $cns index_2 $cns values $t]
    }
    foreach {pulse role tname} {clk_high CLK rise_constraint clk_low CLK fall_constraint rb_low RB fall_constraint} {
        set pin [dict get $P $role]
        dict set tables [list $pin $pin min_pulse_width $tname] \
            [dict create index_1 $cns values [list [lmap x [dict get $c mpw $pulse] {zu::char::fmt [expr {$x * 1e9}]}]]]
    }
    set states {}
    foreach {when w} [dict get $c leakage] { lappend states [zu::char::latch::when_pins $when $P] $w }
    lassign [zu::char::leakage_lib $states] leak leak_default
    return [dict create area [dict get $c area] pins $P tables $tables lin $lin caps $caps power $power \
        leakage $leak leakage_default $leak_default \
        max_transition [zu::char::max_transition $tables] max_capacitance [lindex [zu::char::pf_list $loads] end] \
        input_max_transition [lindex $ns end] energy [zu::char::flipflop::energies $grid $slews $loads]]
}

# The mean of edge_energy dicts (or cycle parts), key by key.
proc zu::char::flipflop::mean_parts {args} {
    set out {}
    foreach k [dict keys [lindex $args 0]] {
        set s 0.0
        foreach p $args { set s [expr {$s + [dict get $p $k]}] }
        dict set out $k [expr {$s / [llength $args]}]
    }
    return $out
}

# Energies at the report point (spec char report_point), in pJ.  Each CLK
# edge's parts (zu::char::edge_energy: the supply's, the CLK source's, the
# steady D and RB sources'): clk_rise_q1 and clk_rise_q0 (Q takes a 1, a
# 0), clk_rise_held0/1 and clk_fall_held0/1 (D equal to Q, 0 and 1), and
# their means clk_rise_held and clk_fall_held.  A held cycle (CLK rises and
# falls with D equal to Q: the register in run mode, its bit unchanged)
# costs both edges' supply and other sources, and what the CLK source put
# in on the rise less what it took back on the fall: an ideal ramp source
# recovers the pin's 1/2 C V^2 on the fall, a real driver burns it, so a
# cycle costs the driver C V^2 (the honest clock energy).
# cycle_held0_parts and cycle_held1_parts {supply source others total};
# cycle_held_parts their mean, cycle_held its total.
proc zu::char::flipflop::energies {grid slews loads} {
    set i [dict get $zu::spec::char report_point slew_index]
    set j [dict get $zu::spec::char report_point load_index]
    set recs [lindex $grid [expr {$i * [llength $loads] + $j}]]
    set out [dict create slew_ns [expr {[lindex $slews $i] * 1e9}] load_pf [expr {[lindex $loads $j] * 1e12}]]
    foreach {name tag} {clk_rise_q1 c_r  clk_rise_q0 c_f  clk_rise_held0 c_h0r  clk_fall_held0 c_h0f
                        clk_rise_held1 c_h1r  clk_fall_held1 c_h1f} {
        dict set out $name [zu::char::edge_energy [dict get $recs $tag]]
    }
    foreach b {0 1} {
        set r [dict get $out clk_rise_held$b]; set f [dict get $out clk_fall_held$b]
        set parts [dict create supply [expr {[dict get $r supply] + [dict get $f supply]}] \
            source [expr {[dict get $r source] - [dict get $f source]}] \
            others [expr {[dict get $r others] + [dict get $f others]}]]
        dict set parts total [expr {[dict get $parts supply] + [dict get $parts source] + [dict get $parts others]}]
        dict set out cycle_held${b}_parts $parts
    }
    dict set out clk_rise_held [zu::char::flipflop::mean_parts [dict get $out clk_rise_held0] [dict get $out clk_rise_held1]]
    dict set out clk_fall_held [zu::char::flipflop::mean_parts [dict get $out clk_fall_held0] [dict get $out clk_fall_held1]]
    dict set out cycle_held_parts [zu::char::flipflop::mean_parts [dict get $out cycle_held0_parts] [dict get $out cycle_held1_parts]]
    dict set out cycle_held [dict get $out cycle_held_parts total]
    return $out
}
