# ----------------------------------------------------------------------------
# all.tcl       every test file, each in its own tclsh
# ----------------------------------------------------------------------------

set dir [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $dir *.test]] {
    set name [file tail $file]
    set rc [catch {exec [info nameofexecutable] $file 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s f]} {
        incr passed $p
        incr failed $f
        if {$s > 0} {
            puts "$name: $s skipped; a skipped test counts as failed"
            incr failed $s
        }
    } else {
        puts "$name: did not run to its summary"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
