# ----------------------------------------------------------------------------
# lubgm.tcl     package lubgm, its other files sourced in sorted order
# ----------------------------------------------------------------------------

namespace eval lubgm {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]
}
foreach lubgm_file [lsort [glob -directory $lubgm::libdir *.tcl]] {
    if {[file tail $lubgm_file] ni {lubgm.tcl pkgIndex.tcl}} {
        source $lubgm_file
    }
}
unset lubgm_file
package provide lubgm 0.1
