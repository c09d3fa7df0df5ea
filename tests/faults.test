# ----------------------------------------------------------------------------
# faults.test   planted-fault patches apply to the current tree
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# lubgm size rewrites sizes.tcl, so a patch made against older sizes stops applying, and
# signoff would then report the fault as uncaught
foreach patch [lsort [glob -directory [file join $root tests faults] *.patch]] {
    test applies-[file rootname [file tail $patch]] "[file tail $patch] applies" -body {
        set here [pwd]
        cd $root
        set code [catch {exec patch -p1 --dry-run --silent < $patch} out]
        cd $here
        list $code $out
    } -result {0 {}}

    test says-deliberate-[file rootname [file tail $patch]] "[file tail $patch] says it is a deliberate test bug" -body {
        set f [open $patch]
        set first [gets $f]
        close $f
        string match "Deliberate test bug:*" $first
    } -result 1
}

cleanupTests
