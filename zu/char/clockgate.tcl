# zu/char/clockgate.tcl -- characterizing a cell of kind `clockgate`: a
# latch-based clock gate in the shape of the kit's dlclkp_1.  Roles (the
# definition maps them to pins): CLK the clock, GATE the enable (a latch,
# transparent while CLK is low, holds it while CLK is high), GCLK = CLK AND
# the held GATE.  On the peer's grid: CLK->GCLK delay, transition and power,
# pin capacitance and input power, the setup and hold of GATE against CLK
# rising, the minimum width of CLK's low pulse (the latch must open long
# enough to take GATE), leakage of every reachable state, and the energy of
# a clock cycle with GATE low (a closed column in run mode) and high.
namespace eval zu::char::clockgate {}

# One transient a (slew, load) point; each event spaced P apart.  Tags are
# short: ngspice keeps a measure's name only to a limited length, and each
# tag carries suffixes (_eogate_0).
#   tag    edge      state before             GCLK
variable zu::char::clockgate::sequence {
    g_or   {GATE 1}  {CLK 0 GATE 0 GCLK 0}    -
    c_r    {CLK 1}   {CLK 0 GATE 1 GCLK 0}    1
    g_hf   {GATE 0}  {CLK 1 GATE 1 GCLK 1}    -
    c_fo   {CLK 0}   {CLK 1 GATE 0 GCLK 1}    0
    c_ir   {CLK 1}   {CLK 0 GATE 0 GCLK 0}    -
    g_hr   {GATE 1}  {CLK 1 GATE 0 GCLK 0}    -
    c_if   {CLK 0}   {CLK 1 GATE 1 GCLK 0}    -
    c_r2   {CLK 1}   {CLK 0 GATE 1 GCLK 0}    1
    c_f    {CLK 0}   {CLK 1 GATE 1 GCLK 1}    0
    g_of   {GATE 0}  {CLK 0 GATE 1 GCLK 0}    -
    c_ir2  {CLK 1}   {CLK 0 GATE 0 GCLK 0}    -
    c_if2  {CLK 0}   {CLK 1 GATE 0 GCLK 0}    -
    c_ir3  {CLK 1}   {CLK 0 GATE 0 GCLK 0}    -
    c_if3  {CLK 0}   {CLK 1 GATE 0 GCLK 0}    -
}

# Every reachable state of (CLK, GATE, GCLK), by one walk (the kit's six).
variable zu::char::clockgate::leak_walk {
    {CLK 0 GATE 0}  {!CLK&!GATE&!GCLK}
    {CLK 0 GATE 1}  {!CLK&GATE&!GCLK}
    {CLK 1 GATE 1}  {CLK&GATE&GCLK}
    {CLK 1 GATE 0}  {CLK&!GATE&GCLK}
    {CLK 0 GATE 0}  -
    {CLK 1 GATE 0}  {CLK&!GATE&!GCLK}
    {CLK 1 GATE 1}  {CLK&GATE&!GCLK}
}

# The arcs of a clock gate entry, by role, in the kit's form for dlclkp_1:
#   {pin related timing_type timing_sense {tables}}
proc zu::char::clockgate::arcs {} {
    return {
        {GCLK CLK combinational  positive_unate {cell_rise cell_fall rise_transition fall_transition}}
        {GATE CLK setup_rising   {}             {rise_constraint fall_constraint}}
        {GATE CLK hold_rising    {}             {rise_constraint fall_constraint}}
        {CLK  CLK min_pulse_width {}            {fall_constraint}}
    }
}

# The same with a cell's pins (P: role -> pin).
proc zu::char::clockgate::pin_arcs {P} {
    return [lmap a [zu::char::clockgate::arcs] {lreplace $a 0 1 [dict get $P [lindex $a 0]] [dict get $P [lindex $a 1]]}]
}

proc zu::char::clockgate::characterize {S group kitlib vdd} {
    set kit [lindex [dict get $group duts] 1]
    set KP {}; dict for {role pi} [dict get $kit pins] { dict set KP $role [lindex $pi 0] }
    set grid [zu::char::grid $kitlib [dict get $kit cell] \
        [list [dict get $KP GCLK] [dict get $KP CLK] combinational cell_rise] \
        [list [dict get $KP GATE] [dict get $KP CLK] setup_rising rise_constraint]]
    set degrade [expr {[dict get $grid degrade_pct] / 100.0}]
    set slews [dict get $grid slews]
    set loads [dict get $grid loads]
    set cslews [dict get $grid cslews]
    set slew0 [lindex $slews 0]
    set cload [lindex $loads [zu::char::opt constraint_load_index]]
    set n [llength [dict get $group duts]]
    set cells {}
    foreach g [zu::char::grid_runs $S $group $zu::char::clockgate::sequence GCLK $slews $loads $vdd] {
        lappend cells [dict create grid $g]
    }
    # setup and hold of GATE against CLK rising (3x3: CLK slew x GATE slew)
    foreach {kind v} {setup 1 setup 0 hold 1 hold 0} {
        set tbl {}
        foreach sclk $cslews {
            set row {}
            foreach sg $cslews {
                lappend row [zu::char::clockgate::constraint $S $group $kind $v $sclk $sg $slew0 $cload $vdd $degrade [zu::char::grid_hint $tbl $row]]
            }
            lappend tbl $row
        }
        zu::char::scatter cells [list constraint $kind,$v] $tbl 2
    }
    # the narrowest low pulse of CLK that still opens the latch
    set per {}
    foreach s $cslews { lappend per [zu::char::clockgate::min_pulse $S $group $s $slew0 $cload $vdd $degrade] }
    zu::char::scatter cells mpw $per 1
    zu::char::scatter cells leakage [zu::char::leakage $S $group $zu::char::clockgate::leak_walk {CLK 0 GATE 0} $vdd $slew0 $cload]
    return [zu::char::state_group $slews $loads $cslews $cload $zu::char::clockgate::sequence GCLK $grid $cells]
}

# ---- constraints ---------------------------------------------------------------
# Setup (GATE's edge sep before CLK rises) and hold (GATE's edge h after
# CLK rises), GATE rising (v 1) or falling (v 0).  The latch starts holding
# !v (CLK low, GATE at !v, then settled).  Setup of a rise passes when GCLK
# rises with CLK within the kit's delay degradation of the reference (GATE
# long before); setup of a fall passes when GCLK stays low.  Hold passes
# when GATE's late edge is not taken: GCLK stays low (rise) or stays high
# for the whole CLK pulse (fall).  A trial's offset is t(CLK) - t(GATE) for
# setup and t(GATE) - t(CLK) for hold.
proc zu::char::clockgate::stims {kind v offs slew_clk slew_g slew0 cload} {
    set P [zu::char::prep $cload $slew0]
    set span [zu::char::span $offs]
    set r0 [zu::char::ramp $slew0]
    set rc [zu::char::ramp $slew_clk]
    set rg [zu::char::ramp $slew_g]
    set stims {}
    foreach o $offs {
        set edges {}
        if {!$v} { lappend edges [list $P GATE 1 $r0] }
        set t0 [expr {3 * $P + $rc + $rg + $span}]
        if {$kind eq "setup"} {
            set tg $t0; set tclk [expr {$t0 + $o}]
        } else {
            set tclk $t0; set tg [expr {$t0 + $o}]
        }
        lappend edges [list $tg GATE $v $rg] [list $tclk CLK 1 $rc]
        set from [expr {min($tg - $rg / 2.0, $tclk - $rc / 2.0) - [zu::char::opt td_margin]}]
        # from when GCLK, once risen with CLK, must stay high
        set settled [expr {$tclk + $rc / 2.0 + 0.5 * [zu::char::settle_base]}]
        lappend stims [dict create edges $edges tclk $tclk from $from settled $settled]
    }
    return $stims
}

proc zu::char::clockgate::meas {v vdd s tstop} {
    set from [dict get $s from]
    set out [list [zu::char::m_at qend GCLK [expr {$tstop - 1e-12}]]]
    # GCLK's largest excursion from where it must stay (low: its maximum;
    # high after its rise: its minimum from the rise on) and the delay of
    # its rise from CLK's
    lappend out [zu::char::m_max qmax GCLK $from $tstop]
    lappend out [zu::char::m_delay d CLK 1 GCLK 1 $from $vdd]
    lappend out [zu::char::m_min qmin_after GCLK [expr {min([dict get $s settled], $tstop - 2e-12)}] $tstop]
    return $out
}

proc zu::char::clockgate::run {S group kind v offs slew_clk slew_g slew0 cload vdd} {
    set stims [zu::char::clockgate::stims $kind $v $offs $slew_clk $slew_g $slew0 $cload]
    lassign [zu::char::run_stims $S $group $stims $cload $vdd {CLK 0 GATE 0} [list zu::char::clockgate::meas $v $vdd]] res
    return $res
}

# pass/fail of each cell's run: want 1 means GCLK must pulse (with the
# reference's delay), 0 that it must stay low; keep_high that once up it
# stays up to the end.
proc zu::char::clockgate::judge {r want refd degrade vdd} {
    set g [expr {[zu::char::opt glitch_frac] * $vdd}]
    if {![dict exists $r qend] || ![dict exists $r qmax]} { return 0 }
    if {!$want} { return [expr {[dict get $r qmax] < $g}] }
    if {![dict exists $r d] || ![dict exists $r qmin_after]} { return 0 }
    return [expr {abs([dict get $r qend] - $vdd) < $g && [dict get $r qmin_after] > $vdd - $g
                  && ($refd eq "" || [zu::char::within_degrade [dict get $r d] $refd $degrade])}]
}

proc zu::char::clockgate::test {S group kind v slew_clk slew_g slew0 cload vdd refs degrade offs} {
    set res [zu::char::clockgate::run $S $group $kind $v $offs $slew_clk $slew_g $slew0 $cload $vdd]
    # setup: the edge is taken (GCLK pulses for a rise, stays low for a
    # fall); hold: the edge is not taken (stays low for a rise, pulses for a
    # fall, its reference the latched 1's)
    set want [expr {$kind eq "setup" ? $v : !$v}]
    set ok {}
    foreach r $res ref $refs { lappend ok [zu::char::clockgate::judge $r $want [expr {$want ? $ref : ""}] $degrade $vdd] }
    return $ok
}

proc zu::char::clockgate::constraint {S group kind v slew_clk slew_g slew0 cload vdd degrade {hint {}}} {
    set duts [dict get $group duts]
    set n [llength $duts]
    set rc [zu::char::ramp $slew_clk]; set rg [zu::char::ramp $slew_g]
    set what "$kind [expr {$v ? "rise" : "fall"}] CLK slew $slew_clk GATE slew $slew_g"
    set far [expr {$rc + $rg + [zu::char::settle_base] + [zu::char::opt settle_s_per_f] * $cload}]
    # the reference delay of a taken 1: GATE rising long before CLK (setup
    # rise), or GATE falling long after it (hold fall)
    set refkind [expr {$kind eq "setup" ? "setup" : "hold"}]
    set refs [lrepeat $n {}]
    if {($kind eq "setup" && $v) || ($kind eq "hold" && !$v)} {
        set ref [zu::char::clockgate::run $S $group $refkind $v [lrepeat $n $far] $slew_clk $slew_g $slew0 $cload $vdd]
        set refs {}
        foreach d $duts r $ref {
            zu::char::need $r d "[dict get $d cell] $what reference delay"
            lappend refs [dict get $r d]
        }
    }
    set test [list zu::char::clockgate::test $S $group $kind $v $slew_clk $slew_g $slew0 $cload $vdd $refs $degrade]
    # setup: large offsets (GATE early) pass; hold: large offsets (GATE
    # late) pass.  The easy end is the reference's own offset, where the
    # GATE edge has had the latch, the NAND and a settled output behind it.
    set pass_at $far
    set fail_at [expr {-($rc + $rg) - [zu::char::opt hold_fail_extra] - [zu::char::opt bracket_margin]}]
    return [zu::char::bisect $duts $test $pass_at $fail_at $what $hint]
}

# ---- minimum low pulse of CLK ----------------------------------------------------
# The latch holds 0 (CLK high), GATE rises while CLK is high; CLK then falls
# for w and rises again.  Pass: GCLK rises on that rise, within the
# degradation of the delay after a long low pulse.  Never below one ramp.
proc zu::char::clockgate::mpw_stims {ws slew slew0 cload} {
    set P [zu::char::prep $cload $slew0]
    set r0 [zu::char::ramp $slew0]
    set r [zu::char::ramp $slew]
    set stims {}
    foreach w $ws {
        set edges [list [list $P CLK 1 $r0] [list [expr {2 * $P}] GATE 1 $r0]]
        set t1 [expr {3 * $P + $r}]
        lappend edges [list $t1 CLK 0 $r] [list [expr {$t1 + $w}] CLK 1 $r]
        lappend stims [dict create edges $edges tclk [expr {$t1 + $w}] from [expr {$t1 + $w - $r / 2.0 - [zu::char::opt td_margin]}]]
    }
    return $stims
}

proc zu::char::clockgate::mpw_run {S group slew slew0 cload vdd ws} {
    set stims [zu::char::clockgate::mpw_stims $ws $slew $slew0 $cload]
    lassign [zu::char::run_stims $S $group $stims $cload $vdd {CLK 0 GATE 0} \
        [list zu::char::clockgate::mpw_meas $vdd]] res
    return $res
}

proc zu::char::clockgate::mpw_meas {vdd s tstop} {
    return [list [zu::char::m_delay d CLK 1 GCLK 1 [dict get $s from] $vdd] [zu::char::m_at qend GCLK [expr {$tstop - 1e-12}]]]
}

# The minimum low pulse at one slew, every cell of the group
# (zu::char::min_pulse: GCLK must rise; the bracket's easy end the
# reference's own long pulse).
proc zu::char::clockgate::min_pulse {S group slew slew0 cload vdd degrade} {
    set r [zu::char::ramp $slew]
    set long [expr {$r + [zu::char::settle_base] + [zu::char::opt settle_s_per_f] * $cload}]
    return [dict get [zu::char::min_pulse [dict get $group duts] [list zu::char::clockgate::mpw_run $S $group $slew $slew0 $cload $vdd] \
        1 $r $long $vdd $degrade "min low pulse of CLK slew $slew"] values]
}

# ---- from measurements to Liberty figures ---------------------------------------
# A cell's `lib` dict (what zu::char::latch::derive says), plus the energy of
# a clock cycle with GATE low and high.
proc zu::char::clockgate::derive {c g vdd} {
    set slews [dict get $g slews]
    set loads [dict get $g loads]
    set ns [zu::char::ns_list $slews]
    set cns [zu::char::ns_list [dict get $g cslews]]
    set nl [llength $loads]
    set P {}; dict for {role pi} [dict get $c pins] { dict set P $role [lindex $pi 0] }
    set grid [dict get $c grid]
    set tables {}; set lin {}; set power {}; set caps {}
    foreach {tag tname sname pname} {c_r2 cell_rise rise_transition rise_power c_f cell_fall fall_transition fall_power} {
        set key [list [dict get $P GCLK] [dict get $P CLK] combinational $tname]
        dict set tables $key [zu::char::grid_table $grid $slews $loads $tag delay $vdd]
        dict set lin $key [zu::lin::fit_table [dict get $tables $key]]
        dict set tables [list [dict get $P GCLK] [dict get $P CLK] combinational $sname] [zu::char::grid_table $grid $slews $loads $tag slew $vdd]
        dict set power [list [dict get $P GCLK] [dict get $P CLK] $pname] [zu::char::grid_table $grid $slews $loads $tag energy $vdd]
    }
    # inputs: own power (edges that leave GCLK alone) and capacitance
    set idle {
        CLK  {rise {c_ir c_ir2} fall {c_if c_if2} rise_sw {c_r c_r2} fall_sw {c_f c_fo}}
        GATE {rise {g_or g_hr} fall {g_hf g_of} rise_sw {} fall_sw {}}
    }
    foreach role {CLK GATE} {
        set pin [dict get $P $role]
        foreach dir {rise fall} {
            set row {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set recs [lindex $grid [expr {$i * $nl}]]
                set sum 0.0
                foreach tag [dict get $idle $role $dir] { set sum [expr {$sum + [dict get $recs $tag supply]}] }
                lappend row [zu::char::fmt [expr {$sum / [llength [dict get $idle $role $dir]] * 1e12}]]
            }
            dict set power [list $pin {} ${dir}_power] [dict create index_1 $ns values [list $row]]
            dict set caps $pin $dir [zu::char::pin_cap $grid $nl [concat [dict get $idle $role $dir] [dict get $idle $role ${dir}_sw]]]
        }
        dict set caps $pin capacitance [zu::char::fmt [expr {([dict get $caps $pin rise] + [dict get $caps $pin fall]) / 2.0}]]
    }
    foreach {kind v type tname} {setup 1 setup_rising rise_constraint  setup 0 setup_rising fall_constraint
                                 hold 1 hold_rising rise_constraint    hold 0 hold_rising fall_constraint} {
        set t [lmap row [dict get $c constraint $kind,$v] {lmap x $row {zu::char::fmt [expr {$x * 1e9}]}}]
        dict set tables [list [dict get $P GATE] [dict get $P CLK] $type $tname] [dict create index_1 $cns index_2 $cns values $t]
    }
    set pin [dict get $P CLK]
    dict set tables [list $pin $pin min_pulse_width fall_constraint] \
        [dict create index_1 $cns values [list [lmap x [dict get $c mpw] {zu::char::fmt [expr {$x * 1e9}]}]]]
    set states {}
    foreach {when w} [dict get $c leakage] { lappend states [zu::char::latch::when_pins $when $P] $w }
    lassign [zu::char::leakage_lib $states] leak leak_default
    # energy of a clock cycle at the report point: the two CLK edges with
    # GATE low (the closed column) and high, every source counted
    set i [dict get $zu::spec::char report_point slew_index]
    set j [dict get $zu::spec::char report_point load_index]
    set recs [lindex $grid [expr {$i * $nl + $j}]]
    set energy [dict create slew_ns [expr {[lindex $slews $i] * 1e9}] load_pf [expr {[lindex $loads $j] * 1e12}]]
    # (the closed cycle is the second after GATE fell: the first still
    # pays for the latch's nodes settling into the closed state, 2.74 fJ of
    # supply at tt against 0.09 fJ a cycle after, the run-mode cost)
    foreach {name tag} {clk_rise_closed c_ir3 clk_fall_closed c_if3 clk_rise_open c_r2 clk_fall_open c_f} {
        dict set energy $name [zu::char::edge_energy [dict get $recs $tag]]
    }
    # A cycle: both edges' supply and other sources, and what the clock's
    # source put in on the rise less what it took back on the fall: an ideal
    # ramp source recovers the pin's 1/2 C V^2 on the fall, a real driver
    # burns it, so a cycle costs the driver C V^2 (the honest clock energy)
    foreach k {closed open} {
        set r [dict get $energy clk_rise_$k]; set f [dict get $energy clk_fall_$k]
        set parts [dict create supply [expr {[dict get $r supply] + [dict get $f supply]}] \
            source [expr {[dict get $r source] - [dict get $f source]}] \
            others [expr {[dict get $r others] + [dict get $f others]}]]
        dict set parts total [expr {[dict get $parts supply] + [dict get $parts source] + [dict get $parts others]}]
        dict set energy cycle_${k}_parts $parts
        dict set energy cycle_$k [dict get $parts total]
    }
    return [dict create area [dict get $c area] pins $P tables $tables lin $lin caps $caps power $power \
        leakage $leak leakage_default $leak_default \
        max_transition [zu::char::max_transition $tables] max_capacitance [lindex [zu::char::pf_list $loads] end] \
        input_max_transition [lindex $ns end] energy $energy]
}
