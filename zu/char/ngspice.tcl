# zu/char/ngspice.tcl -- one long-lived ngspice process driven through a pipe, so
# that the device models (several seconds to parse) load once and every
# transient after that costs only its own time.  One thread (.spiceinit).
#
#   set s [zu::spice::open_session dir deck]   ;# ngspice -p, `source deck`
#   set out [zu::spice::send $s {alter ...} {tran 2p 5n} {meas tran ...}]
#   zu::spice::measures $out                   ;# {name value ...} of .meas lines
#   zu::spice::close_session $s
namespace eval zu::spice {
    variable seq 0
}

# The .spiceinit ngspice reads from its working folder: HSPICE-compatible
# parsing (the kit's models need it), no model check, one thread.
proc zu::spice::spiceinit {dir} {
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset noaskquit"
    close $f
}

# One deck in batch (`ngspice -b`) in folder dir, one thread: the deck file
# must already be in dir.  Its output is kept beside it as <deck root>.out and
# returned; a run that stops (a model not found, a singular matrix, a step
# too small) is an error naming the deck.
proc zu::spice::batch {dir deck} {
    zu::need_tool ngspice
    zu::spice::spiceinit $dir
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $deck 2>@1} out]
    cd $here
    set f [open [file join $dir [file rootname $deck].out] w]; puts $f $out; close $f
    if {[regexp -line {^.*(could not find|singular matrix|timestep too small|no such vector|RHS .* invalid).*$} $out line]} {
        error "ngspice on [file join $dir $deck]: $line\n[zu::tail $out 20]"
    }
    return $out
}

proc zu::spice::open_session {dir deck} {
    zu::need_tool ngspice
    file mkdir $dir
    zu::spice::spiceinit $dir
    set here [pwd]
    cd $dir
    set rc [catch {open "|ngspice -p 2>@1" r+} chan]
    cd $here
    if {$rc} { error "cannot start ngspice: $chan" }
    fconfigure $chan -buffering line -translation lf
    set s [dict create chan $chan dir $dir]
    set out [zu::spice::send $s [list source [file normalize $deck]]]
    if {[regexp -line {^.*(Error|error:|could not find|not found|Unknown).*$} $out line]} {
        zu::spice::close_session $s
        error "ngspice could not load $deck: $line\n[zu::tail $out 20]"
    }
    return $s
}

# Load one more deck into a session: it becomes a circuit of its own (and
# the current one); the models it names are parsed again for it.
proc zu::spice::load {s deck} {
    set out [zu::spice::send $s [list source [file normalize $deck]]]
    if {[regexp -line {^.*(Error|error:|could not find|not found|Unknown).*$} $out line]} {
        error "ngspice could not load $deck: $line\n[zu::tail $out 20]"
    }
    return $out
}

# Send command lines; return everything ngspice printed until they are done.
# A simulation that stops (timestep too small, singular matrix) is an error.
proc zu::spice::send {s args} {
    variable seq
    set chan [dict get $s chan]
    set tag "__zu_done_[incr seq]__"
    foreach line $args { puts $chan $line }
    puts $chan "echo $tag"
    flush $chan
    set out {}
    while {1} {
        if {[gets $chan line] < 0} {
            if {[eof $chan]} { error "ngspice stopped:\n[zu::tail $out 20]" }
            continue
        }
        if {[string match "*$tag" $line]} break
        append out $line \n
    }
    if {[regexp -line {^.*(timestep too small|singular matrix|simulation\(s\) aborted|Transient solution failed).*$} $out line]} {
        error "ngspice: $line\n[zu::tail $out 20]"
    }
    return $out
}

proc zu::spice::close_session {s} {
    set chan [dict get $s chan]
    catch {puts $chan "quit"; flush $chan}
    catch {close $chan}
}

# Results of `meas` lines: "name = value ..." -> {name value}.  A measure
# that failed prints no such line and is simply absent.
proc zu::spice::measures {out} {
    set r {}
    foreach line [split $out \n] {
        # (a name of 20 characters or more has no space before its =)
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> name v]} {
            dict set r [string tolower $name] $v
        }
    }
    return $r
}

# The lines that load a corner's models and set its temperature (spec.tcl
# corners; the kit's combined library, read where it lies, through a
# cut-down library of the devices the decks use: zu/char/models.tcl).
# models (combined or ngspice) and model (the process section) may be
# given, else the corner's own: its temperature stays.
proc zu::spice::corner_lines {corner {models {}} {model {}}} {
    set c [zu::spec::corner $corner]
    if {$models eq ""} { set models [expr {[dict exists $c models] ? [dict get $c models] : "combined"}] }
    if {$model eq ""} { set model [dict get $c model] }
    return ".include \"[zu::spice::model_lib $models $model]\"\n.temp [dict get $c temp]\n"
}

# A PWL vector for `alter @src[pwl] = [ ... ]` from a start value and a list
# of transitions {t50 to_value full_ramp} (sorted, not overlapping).
proc zu::spice::pwl {v0 transitions} {
    set pts [list 0 $v0]
    set v $v0
    set tlast 0.0
    foreach tr $transitions {
        lassign $tr t50 vto ramp
        set a [expr {$t50 - $ramp / 2.0}]
        set b [expr {$t50 + $ramp / 2.0}]
        if {$a < $tlast - 1e-18 || $a <= 0} { error "zu::spice::pwl: transitions overlap or start before 0 (at $t50)" }
        # a ramp that starts where the last one ended shares its corner
        if {$a > $tlast + 1e-18} { lappend pts [format %.12g $a] $v }
        lappend pts [format %.12g $b] $vto
        set v $vto
        set tlast $b
    }
    return $pts
}
