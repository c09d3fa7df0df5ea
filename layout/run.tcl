# ----------------------------------------------------------------------------
# run.tcl       one layout script, exit 1 on its error
# ----------------------------------------------------------------------------

# Magic exits 0 after a Tcl error in the script it was given, so the layout target
# hands it this file and names the script in LAYOUT_SCRIPT.
if {![info exists ::env(LAYOUT_SCRIPT)]} {
    puts stderr "run.tcl: LAYOUT_SCRIPT names no layout script"
    exit 1
}
if {[catch {source $::env(LAYOUT_SCRIPT)} message]} {
    puts "[file rootname [file tail $::env(LAYOUT_SCRIPT)]]: error: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
