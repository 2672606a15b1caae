# zu/char/models.tcl -- cut-down model libraries: a section of the kit's
# model library (libs.tech/combined or libs.tech/ngspice) that loads only
# the devices zuloom's decks instantiate.
#
# Loading a whole section costs seconds of every ngspice process (KIT-NOTES,
# "ngspice", and "Corners: which models the kit's Liberty follows", give the
# load times), and characterization starts one process a group and a model
# set; the decks need four devices of the dozens a section defines.  A cut-down library keeps, in the kit's own
# order, the section's .param and .option lines and the .include lines of
# the files that define those devices (by absolute path: the model text is
# read from the kit, never copied), and drops the rest.  With MC_MM_SWITCH
# and MC_PR_SWITCH 0 the devices kept depend on nothing dropped, and a
# deck that names a device not kept stops ngspice ("unknown subckt").
#
#   zu::spice::model_lib combined ss   -> path of the cut-down library file
#
# The files are derived from the kit, so they live outside the repository:
# under ${XDG_CACHE_HOME:-$HOME/.cache}/zuloom/models (or $TMPDIR when that
# cannot be written), named by a hash of their text and of the path, size
# and time of every kit file they were derived from.  CI starts with an
# empty HOME: a file is made when first asked for, written under a name of
# its own and renamed into place, so processes that make it at once (the
# characterization jobs) each read a whole file.
namespace eval zu::spice {
    # The devices the decks instantiate (extracted cells, reference schematics,
    # the kit peers: special_* are the W 0.36 um keepers of some kit cells).
    # Per model set: the file names, matched on the include's tail, that
    # define them; and the files opened to find those includes.
    variable cut {
        combined {
            keep {parameters_fet_%s.spice parameters_res_nom.spice parameters_cap_nom.spice
                  models_global.spice models_fet.spice
                  sky130_fd_pr__special_nfet_01v8__%s.pm3.spice sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice
                  sky130_fd_pr__special_pfet_01v8_hvt__%s.pm3.spice sky130_fd_pr__special_pfet_01v8_hvt__mismatch.corner.spice}
            open {corners/%s.spice}
        }
        ngspice {
            keep {sky130_fd_pr__nfet_01v8__%s.pm3.spice sky130_fd_pr__nfet_01v8__mismatch.corner.spice
                  sky130_fd_pr__pfet_01v8_hvt__%s.pm3.spice sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice}
            open {corners/%s.spice all.spice}
        }
    }
    # path of a made library, by model set and section (one process asks often)
    variable made {}
}

# The full library of a model set, where the kit keeps it.
proc zu::spice::full_lib {models} {
    return [dict get [list combined [zu::kit models] ngspice [zu::kit ngmodels]] $models]
}

# The lines of one section (.lib name ... .endl) of a library file.
proc zu::spice::lib_section {path section} {
    set f [open $path]; set text [read $f]; close $f
    set in 0; set out {}
    foreach line [split $text \n] {
        if {!$in && [regexp -nocase "^\\s*\\.lib\\s+$section\\s*\$" $line]} { set in 1; continue }
        if {$in && [regexp -nocase {^\s*\.endl} $line]} { return $out }
        if {$in} { lappend out $line }
    }
    error "model library $path has no section '$section'"
}

# Walk lines read from file `from`: keep the section's .param lines (with
# their + lines) and every .option line, an .include of a kept file (as an absolute path), and
# descend into the includes named `open`.  Returns {text sources}: the
# cut-down text and every kit file read or included.
proc zu::spice::cut_lines {lines from keep open {depth 0}} {
    set dir [file dirname $from]
    set text ""; set sources [list $from]
    set cont 0
    foreach line $lines {
        if {[regexp {^\s*\+} $line]} {
            if {$cont} { append text $line \n }
            continue
        }
        set cont 0
        # the section's own parameters (the statistical switches, corner
        # factors); a file opened below it gives its options only (its
        # parameters belong to devices not kept)
        if {$depth == 0 && [regexp -nocase {^\s*\.param} $line]} { append text $line \n; set cont 1; continue }
        if {[regexp -nocase {^\s*\.option} $line]} { append text $line \n; continue }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> inc]} {
            set p [file normalize [file join $dir $inc]]
            set kept 0
            foreach k $keep { if {[file tail $p] eq $k} { set kept 1 } }
            if {$kept} {
                if {![file exists $p]} { error "model library: $from includes $inc, which does not exist" }
                append text ".include \"$p\"\n"
                lappend sources $p
                continue
            }
            foreach o $open {
                if {[string match */$o $p]} {
                    set f [open $p]; set sub [split [read $f] \n]; close $f
                    lassign [zu::spice::cut_lines $sub $p $keep $open [expr {$depth + 1}]] t s
                    append text $t
                    lappend sources {*}$s
                }
            }
        }
    }
    return [list $text $sources]
}

# The cut-down library of one section of a model set; its path.
proc zu::spice::model_lib {models section} {
    variable cut
    variable made
    if {[dict exists $made $models $section]} { return [dict get $made $models $section] }
    set full [zu::spice::full_lib $models]
    set keep [lmap k [dict get $cut $models keep] {format $k $section}]
    set open [lmap o [dict get $cut $models open] {format $o $section}]
    lassign [zu::spice::cut_lines [zu::spice::lib_section $full $section] $full $keep $open] body sources
    # every kept file must be there: a kit that moved one would otherwise
    # lose a device silently until a deck names it
    foreach k $keep {
        if {![llength [lsearch -all -inline $sources */$k]]} {
            error "model library: section $section of $full includes no $k"
        }
    }
    set text "* zuloom: cut-down section $section of $full\n"
    append text "* (written by zu/char/models.tcl; derived from the kit, not a kit file)\n"
    append text $body
    set key $text
    foreach s [lsort -unique $sources] { append key "\n$s [file size $s] [file mtime $s]" }
    set name [format %s_%s_%08x%08x.lib $models $section [zlib crc32 $key] [zlib adler32 $key]]
    set path ""
    foreach base [zu::spice::cache_dirs] {
        set p [file join $base $name]
        if {[file exists $p]} { set path $p; break }
        if {[catch {
            file mkdir $base
            # a name of this process's own, then one rename: a reader
            # never sees a half-written file
            set tmp $p.[pid].[clock clicks]
            set f [open $tmp w]; puts -nonewline $f $text; close $f
            file rename -force $tmp $p
        }]} {
            catch {file delete $tmp}
            continue
        }
        set path $p
        break
    }
    if {$path eq ""} { error "model library: no folder to write $name in ([join [zu::spice::cache_dirs] {, }])" }
    dict set made $models $section $path
    return $path
}

# Where cut-down libraries are kept, in order of preference; never inside
# the repository.
proc zu::spice::cache_dirs {} {
    global env
    set out {}
    if {[info exists env(XDG_CACHE_HOME)] && $env(XDG_CACHE_HOME) ne ""} {
        lappend out [file join $env(XDG_CACHE_HOME) zuloom models]
    } elseif {[info exists env(HOME)] && $env(HOME) ne ""} {
        lappend out [file join $env(HOME) .cache zuloom models]
    }
    set tmp [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : "/tmp"}]
    lappend out [file join $tmp zuloom-$::tcl_platform(user) models]
    set root [file normalize $zu::root]
    return [lmap d $out {
        set n [file normalize $d]
        if {[string first $root/ $n/] == 0} continue
        set n
    }]
}
