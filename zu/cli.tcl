# zu/cli.tcl -- the Makefile's door into the zu namespace for work that needs
# no Magic:  tclsh zu/cli.tcl <command> ?args?  runs zu::<command> args.
source [file join [file dirname [file normalize [info script]]] .. zuloom.tcl]
set cmd [lindex $argv 0]
if {$cmd eq "" || [info commands ::zu::$cmd] eq ""} {
    puts stderr "zuloom: unknown command '$cmd'"
    exit 2
}
if {[catch {zu::$cmd {*}[lrange $argv 1 end]} result opts]} {
    puts stderr "zuloom: $result"
    exit 1
}
if {$result ne ""} { puts $result }
