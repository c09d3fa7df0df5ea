# ----------------------------------------------------------------------------
# prove.tcl     predicted figures against signoff's at one corner
# ----------------------------------------------------------------------------

namespace eval lubgm::prove {
    # tolerances: *_db figures in dB, the others relative to the simulated value
    variable db_tolerance       3.0
    variable relative_tolerance 0.25
    variable bench              ac
    variable values_header      row,where,value,unit,netlist
}

proc lubgm::prove::input_error {msg} {
    return -code error -errorcode {LUBGM USAGE} $msg
}

proc lubgm::prove::number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# ----------------------------------------------------------------------------
# configuration
# ----------------------------------------------------------------------------

# quoted strings of a TOML value
proc lubgm::prove::quoted {value} {
    return [lmap {all text} [regexp -all -inline {"([^"]*)"} $value] { set text }]
}

# top-level keys and [[spec]] blocks of a TOML file, by plain line parsing
proc lubgm::prove::toml {path} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set top [dict create]
    set specs {}
    set section ""
    set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]} $line -> section]} {
            if {$section eq "spec"} { lappend specs [dict create] }
            continue
        }
        if {[regexp {^\[\s*([\w.-]+)\s*\]} $line -> section]} { continue }
        if {$section ni {"" spec}} { continue }
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $line -> key value]} {
            input_error "$path:$n: cannot read '$line'"
        }
        if {$section eq ""} {
            dict set top $key $value
        } else {
            lset specs end [dict replace [lindex $specs end] $key $value]
        }
    }
    return [dict create top $top specs $specs]
}

# single quoted string of a value
proc lubgm::prove::single {path key value} {
    set texts [quoted $value]
    if {[llength $texts] != 1} { input_error "$path: $key is not one quoted string: $value" }
    return [lindex $texts 0]
}

# name, kit and spec rows of a configuration
# Read includes from the project root, where signoff runs.
proc lubgm::prove::config {path} {
    if {![file readable $path]} { input_error "no configuration $path" }
    set main [toml $path]
    if {![dict exists $main top include]} { input_error "$path has no include line" }
    set includes [quoted [dict get $main top include]]
    if {![llength $includes]} { input_error "$path: include names no file" }

    set kits {}
    set blocks [dict get $main specs]
    foreach include $includes {
        set file [file join $::lubgm::root $include]
        if {![file readable $file]} { input_error "$path includes $include, which is missing" }
        set part [toml $file]
        if {[dict exists $part top kit]} {
            lappend kits [single $file kit [dict get $part top kit]]
        }
        lappend blocks {*}[dict get $part specs]
    }
    set kits [lsort -unique $kits]
    if {![llength $kits]} { input_error "$path: no included file sets the kit" }
    if {[llength $kits] > 1} { input_error "$path: the included files set kits [join $kits {, }]" }

    set specs {}
    foreach block $blocks {
        if {![dict exists $block name] || ![dict exists $block figure]} {
            input_error "$path: a \[\[spec\]\] block lacks its name or figure"
        }
        lappend specs [list [single $path name [dict get $block name]] \
            [single $path figure [dict get $block figure]]]
    }
    return [dict create name [file rootname [file tail $path]] kit [lindex $kits 0] \
        specs $specs]
}

# ----------------------------------------------------------------------------
# predicted figures
# ----------------------------------------------------------------------------

# design/KIT/TOPOLOGY/sizes.tcl, TOPOLOGY from the name before _ota
proc lubgm::prove::sizes_path {name kit} {
    set at [string first _ota $name]
    if {$at < 1} { input_error "no topology in the configuration name '$name'; give --sizes" }
    return [file join $::lubgm::root design $kit [string range $name 0 $at-1] sizes.tcl]
}

# predicted figures of one corner
proc lubgm::prove::predicted {path kit corner} {
    if {![file readable $path]} { input_error "no design description $path" }
    set sizes {}
    source $path
    if {![dict exists $sizes kit]} { input_error "$path sets no kit" }
    if {[dict get $sizes kit] ne $kit} {
        input_error "$path describes kit [dict get $sizes kit], the configuration kit $kit"
    }
    if {![dict exists $sizes predicted $corner]} {
        input_error "$path has no predicted figures at $corner"
    }
    set figures [dict get $sizes predicted $corner]
    if {![llength $figures] || [llength $figures] % 2} {
        input_error "$path: predicted $corner is not a list of figures and values: $figures"
    }
    dict for {figure value} $figures {
        if {![number $value]} { input_error "$path: predicted $corner $figure is '$value'" }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# simulated figures
# ----------------------------------------------------------------------------

# signoff sim of the testbench at one corner, to its values.csv
proc lubgm::prove::simulate {config name corner} {
    variable bench
    set root $::lubgm::root
    set values [file join $root build signoff $name.sim.$bench spec values.csv]

    # remove the last run's file, so a run that writes none is caught
    file delete $values
    set here [pwd]
    cd $root
    set failed [catch {
        exec signoff sim $config $bench --corner $corner --schematic 2>@1
    } out]
    cd $here
    if {$failed} {
        error "signoff sim $config $bench --corner $corner --schematic failed:\n$out" \
            {} {LUBGM RUN}
    }
    if {![file exists $values]} {
        error "signoff sim $config $bench --corner $corner wrote no $values" {} {LUBGM RUN}
    }
    return $values
}

# spec row -> value at one corner
# Rows at other temperatures and supplies have a longer where and are left out.
proc lubgm::prove::simulated {path corner} {
    variable values_header
    if {![file readable $path]} { input_error "no values file $path" }
    set f [open $path]
    set lines [split [read $f] \n]
    close $f

    set header [string trim [lindex $lines 0]]
    if {$header ne $values_header} {
        input_error "$path: header '$header', expected '$values_header'"
    }
    set values [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set line [string trim $line]
        if {$line eq ""} { continue }
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            input_error "$path:$n: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value
        if {![number $value]} { input_error "$path:$n: value '$value' is not a number" }
        if {$where ne $corner} { continue }
        if {[dict exists $values $row]} { input_error "$path:$n: second value of $row at $corner" }
        dict set values $row $value
    }
    return $values
}

# ----------------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------------

# spec row of a predicted figure
proc lubgm::prove::spec_row {specs values figure corner path} {
    variable bench
    set measuring {}
    foreach spec $specs {
        lassign $spec name measured
        if {$measured eq "$bench.$figure"} { lappend measuring $name }
    }
    if {![llength $measuring]} { input_error "no \[\[spec\]\] row measures $bench.$figure" }
    set found {}
    foreach name $measuring {
        if {[dict exists $values $name]} { lappend found $name }
    }
    if {[llength $found] != 1} {
        input_error "$path: [llength $found] values of $bench.$figure at $corner\
            (rows [join $measuring {, }]), expected 1"
    }
    return [lindex $found 0]
}

# {error tolerance} of one figure
proc lubgm::prove::judge {figure predicted simulated} {
    variable db_tolerance
    variable relative_tolerance
    if {[string match *_db $figure]} {
        return [list [expr {$predicted - $simulated}] $db_tolerance]
    }
    # a zero simulated value has no relative error, so only a zero prediction meets it
    if {$simulated == 0} {
        return [list [expr {$predicted == 0 ? 0.0 : Inf}] $relative_tolerance]
    }
    return [list [expr {($predicted - $simulated) / double(abs($simulated))}] \
        $relative_tolerance]
}

# rows {key figure row predicted simulated error tolerance verdict}
proc lubgm::prove::compare {kit corner specs predicted values path} {
    set rows {}
    dict for {figure want} $predicted {
        set row [spec_row $specs $values $figure $corner $path]
        set got [dict get $values $row]
        lassign [judge $figure $want $got] err tol
        set verdict [expr {abs($err) <= $tol ? "pass" : "MISS"}]
        lappend rows [list lubgm:prove:$kit:$corner:$figure $figure $row $want $got \
            $err $tol $verdict]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------

proc lubgm::prove::table {rows} {
    set form "%-12s %-16s %10s %10s %10s %9s  %s"
    set lines [list [format $form figure "spec row" predicted simulated error tolerance verdict]]
    foreach row $rows {
        lassign $row key figure name want got err tol verdict
        if {[string match *_db $figure]} {
            set err [format "%+.2f dB" $err]
            set tol [format "%g dB" $tol]
        } else {
            set err [format "%+.1f %%" [expr {100 * $err}]]
            set tol [format "%g %%" [expr {100 * $tol}]]
        }
        lappend lines [format $form $figure $name [format %.6g $want] [format %.6g $got] \
            $err $tol $verdict]
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# command
# ----------------------------------------------------------------------------

# prove one corner
proc lubgm::prove::run {config corner sizes values pending} {
    set config  [file normalize $config]
    set setup   [config $config]
    set name    [dict get $setup name]
    set kit     [dict get $setup kit]
    set corners [dict get [lubgm::kit::load $kit] corners]
    if {$corner ni $corners} {
        input_error "unknown corner '$corner' of kit $kit; known corners: [join $corners {, }]"
    }
    set keys [lubgm::pending::listed $pending "lubgm:prove:$kit:$corner:"]

    # predicted and simulated figures
    if {$sizes eq ""} { set sizes [sizes_path $name $kit] }
    set predicted [predicted $sizes $kit $corner]
    if {$values eq ""} { set values [simulate $config $name $corner] }
    set rows [compare $kit $corner [dict get $setup specs] $predicted \
        [simulated $values $corner] $values]
    puts [table $rows]

    # misses against the pending list
    set misses [lubgm::pending::judge "prove $kit $corner" $rows $keys $pending]
    puts "prove $kit $corner: [llength $rows] figures, $misses listed misses"
}

# prove --config FILE [--corner C] [--sizes FILE] [--values FILE] [--pending FILE]
proc lubgm::cli::cmd_prove {argv} {
    set opts [options $argv {config corner sizes values pending}]
    lubgm::prove::run [need $opts config] [optional $opts corner tt] \
        [optional $opts sizes ""] [optional $opts values ""] \
        [optional $opts pending [file join $::lubgm::root signoff pending]]
}
