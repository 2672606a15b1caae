# zu/run.tcl -- running the tools from tclsh: one place that knows how each is
# called in batch, so that generators, characterization and tests agree.

# Run Magic in batch on a script (text), in folder dir; the script may use
# every zu proc, since zuloom.tcl is loaded first.  Returns Magic's output;
# raises an error with that output when Magic fails or the script errs.
proc zu::run_magic {dir script} {
    zu::need_tool magic
    file mkdir $dir
    set wrapped "if {\[catch {\n$script\n} zu_e\]} { puts \"ZU-ERROR: \$zu_e\"; quit -noprompt }\nputs ZU-DONE\nquit -noprompt\n"
    set cmd [list magic -dnull -noconsole -rcfile [zu::kit magicrc] [file join $zu::root zuloom.tcl]]
    set here [pwd]
    cd $dir
    set rc [catch {exec {*}$cmd << $wrapped 2>@1} out]
    cd $here
    if {[regexp {ZU-ERROR: ([^\n]*)} $out -> msg]} { error "magic: $msg\n[zu::tail $out 30]" }
    if {![string match *ZU-DONE* $out]} { error "magic did not finish:\n[zu::tail $out 30]" }
    return $out
}

proc zu::tail {text n} { return [join [lrange [split $text \n] end-$n end] \n] }
