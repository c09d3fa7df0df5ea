# Package index of lubgm: lubgm.tcl sources every other file of this folder.
package ifneeded lubgm 0.1 [list source [file join $dir lubgm.tcl]]
