# Gate: no kit.  With PDK_ROOT unset, and with PDK_ROOT naming a folder
# without sky130A, every entry point stops with an error containing "nokit"
# and a non-zero status, and leaves views/ as it was.  Each entry point runs
# as a child process, the way a user types it.
package require tcltest 2
namespace import -force ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]

set nk_root $zu::root
set nk_empty [zu::build_dir tests nokit empty]
set nk_rcfile [zu::kit magicrc]   ;# the real kit's rcfile, read while the kit is still known
set nk_tclsh [info nameofexecutable]

# The contents of views/ (name -> bytes): nothing a failed command may change.
proc nokit_views {} {
    set out {}
    foreach p [lsort [glob -nocomplain -type f [file join $::nk_root views *]]] {
        set f [open $p rb]; dict set out [file tail $p] [read $f]; close $f
    }
    return $out
}

# Run a command in the repository with PDK_ROOT unset (bad "unset") or
# pointing at an empty folder (bad "empty"); returns {status output}.
proc nokit_run {bad args} {
    set envcmd [expr {$bad eq "unset" ? [list /usr/bin/env -u PDK_ROOT] : [list /usr/bin/env PDK_ROOT=$::nk_empty]}]
    set here [pwd]
    cd $::nk_root
    set rc [catch {exec {*}$envcmd {*}$args < /dev/null 2>@1} out opts]
    cd $here
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "failed-to-run: $ec"}]
    }
    return [list $code $out]
}

# Passes when the command stopped (non-zero status) saying nokit.
proc nokit_stops {bad args} {
    lassign [nokit_run $bad {*}$args] code out
    set says [regexp {nokit} $out]
    if {$code eq "0" || !$says} {
        return "did not stop with nokit (status $code):\n[zu::tail $out 12]"
    }
    return stops
}

set nk_views_before [nokit_views]

foreach bad {unset empty} {
    set typed [expr {$bad eq "unset" ? "" : $nk_empty}]/sky130A/libs.tech/magic/sky130A.magicrc

    test nokit-$bad-magic-typed "PDK_ROOT $bad: magic -rcfile \$PDK_ROOT/sky130A/.../sky130A.magicrc zuloom.tcl says nokit" -body {
        nokit_stops $bad magic -dnull -noconsole -rcfile $typed zuloom.tcl
    } -result stops

    # With the real kit's rcfile, the kit's own file loads its tech from
    # $PDK_ROOT (or a ~/.ciel default) and quits before zuloom.tcl is read:
    # nothing of ours runs, so nothing of ours can say nokit.  What is
    # checked: Magic stops there, naming the kit file it could not find, and
    # zuloom.tcl is never loaded.
    test nokit-$bad-magic-kitrc "PDK_ROOT $bad: magic -rcfile <real kit rcfile> zuloom.tcl stops in the kit's rcfile before zuloom.tcl" -body {
        lassign [nokit_run $bad magic -dnull -noconsole -rcfile $nk_rcfile zuloom.tcl] code out
        list [regexp {Could not find file '[^']*sky130A\.tech'} $out] [regexp {Loading "zuloom.tcl"} $out]
    } -result {1 0}

    # Not `make test` nor tests/all.tcl: they run this very file, and a
    # broken kit check would make them recurse.  `make test` needs the same
    # `kit` target as every target here.
    foreach target {leaf leaves check char views macro block all kit} {
        test nokit-$bad-make-$target "PDK_ROOT $bad: make $target says nokit" -body {
            nokit_stops $bad make --no-print-directory $target
        } -result stops
    }

    foreach cmd {kit_root {write_verilog views} {write_lef views} {char tt views} macro block_build nosuchcommand} {
        test nokit-$bad-cli-[lindex $cmd 0] "PDK_ROOT $bad: tclsh zu/cli.tcl $cmd says nokit" -body {
            nokit_stops $bad $nk_tclsh zu/cli.tcl {*}$cmd
        } -result stops
    }

}

test nokit-views "views/ is untouched by every stopped entry point" -body {
    expr {[nokit_views] eq $nk_views_before}
} -result 1

test nokit-kit-check "the kit check itself: unset, empty and incomplete kits each raise nokit, the real one passes" -body {
    set saved $env(PDK_ROOT)
    set out {}
    unset env(PDK_ROOT)
    lappend out [catch {zu::kit_root} m] [string match nokit:* $m]
    set env(PDK_ROOT) $nk_empty
    lappend out [catch {zu::kit_root} m] [string match nokit:* $m]
    # a folder with a sky130A that lacks the standard cells
    set part [zu::build_dir tests nokit partial]
    file mkdir [file join $part sky130A libs.tech magic]
    set env(PDK_ROOT) $part
    lappend out [catch {zu::kit_root} m] [string match nokit:* $m]
    set env(PDK_ROOT) $saved
    lappend out [catch {zu::kit_root}]
} -result {1 1 1 1 1 1 0}

cleanupTests
