# ----------------------------------------------------------------------------
# kit.tcl       kit descriptions of kits/*.tcl
# ----------------------------------------------------------------------------

namespace eval lubgm::kit {}

proc lubgm::kit::dir {} {
    return [file join $::lubgm::root kits]
}

# known kits
proc lubgm::kit::known {} {
    set names {}
    foreach f [lsort [glob -nocomplain -directory [dir] *.tcl]] {
        lappend names [file rootname [file tail $f]]
    }
    return $names
}

# bin/lubgm exits with status 2 on the error code {LUBGM USAGE}
proc lubgm::kit::usage_error {msg} {
    return -code error -errorcode {LUBGM USAGE} $msg
}

# kit dict by name
proc lubgm::kit::load {name} {
    if {$name ni [known]} {
        usage_error "unknown kit '$name'; known kits: [join [known] {, }]"
    }
    set kit {}
    source [file join [dir] $name.tcl]
    return $kit
}

# $PDK_ROOT expanded
proc lubgm::kit::expand {text} {
    if {![info exists ::env(PDK_ROOT)]} {
        return -code error -errorcode {LUBGM ENV} "PDK_ROOT is not set"
    }
    return [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $text]
}

# model lines of a corner
proc lubgm::kit::header {name corner} {
    set kit [load $name]
    set corners [dict get $kit corners]
    if {$corner ni $corners} {
        usage_error "unknown corner '$corner' of kit $name; known corners: [join $corners {, }]"
    }
    return [expand [dict get $kit header $corner]]
}

# device dict
proc lubgm::kit::device {name dev} {
    set kit [load $name]
    set devices [dict keys [dict get $kit devices]]
    if {$dev ni $devices} {
        usage_error "unknown device '$dev' of kit $name; known devices: [join $devices {, }]"
    }
    return [dict get $kit devices $dev]
}

# deck TEXT written as NAME.sp in DIR with the kit's start file beside it, to the
# environment ngspice needs
# The SG13G2 decks need the PDK's .spiceinit beside them and the PDK variable in the environment.
proc lubgm::kit::deck_dir {kit dir name text} {
    file mkdir $dir
    set f [open [file join $dir $name.sp] w]
    puts -nonewline $f $text
    close $f
    if {[dict get $kit spiceinit] ne ""} {
        file copy -force [expand [dict get $kit spiceinit]] [file join $dir .spiceinit]
    }
    set env_args {}
    foreach {key value} [dict get $kit env] { lappend env_args $key=$value }
    return $env_args
}
