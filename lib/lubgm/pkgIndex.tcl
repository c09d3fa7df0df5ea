# ----------------------------------------------------------------------------
# pkgIndex.tcl  package index of lubgm
# ----------------------------------------------------------------------------

package ifneeded lubgm 0.1 [list source [file join $dir lubgm.tcl]]
