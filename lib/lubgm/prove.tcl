# ----------------------------------------------------------------------------
# prove.tcl     predicted figures against signoff's at one corner
# ----------------------------------------------------------------------------

namespace eval lubgm::prove {
    # predicted figures, their testbench and tolerance
    # The error of a db figure is in dB, of a volt figure in V, of a relative figure over
    # the simulated value.
    # The noise tables hold the density at the kit's reference VDS and VSB 0, and the
    # devices sit at their own VDS, where gamma and the flicker noise differ, so the noise
    # takes 25 % of the simulated density, as the ac figures do.
    # The swing is predicted at the VDSAT of M5 and M9, while the testbench puts its edges
    # where the loop gain has fallen to 66 dB, a little way into the triode region, so the
    # swing takes 0.15 V, the bound that the testbench's own hand test sets on its width
    # against 4 times the room.
    # figure      testbench  kind      tolerance
    variable figures {
        dc_gain_db  ac     db        3.0
        ugb_mhz     ac     relative  0.25
        pm_deg      ac     relative  0.25
        idd_ma      ac     relative  0.25
        vn_1mhz_nv  noise  relative  0.25
        vpp_diff_v  swing  volt      0.15
    }

    # testbenches a kit's configuration lacks, with the reason printed when skipped
    variable absent {
        ihp-sg13g2 {swing "the SG13G2 specification has no swing row and its configuration no swing testbench"}
    }

    variable values_header row,where,value,unit,netlist

    # cores of each signoff sim
    variable cores 2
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
    set benches {}
    set section ""
    set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]} $line -> section]} {
            if {$section eq "spec"} { lappend specs [dict create] }
            if {$section eq "bench"} { lappend benches [dict create] }
            continue
        }
        if {[regexp {^\[\s*([\w.-]+)\s*\]} $line -> section]} { continue }
        if {$section ni {"" spec bench}} { continue }
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $line -> key value]} {
            input_error "$path:$n: cannot read '$line'"
        }
        switch -- $section {
            ""    { dict set top $key $value }
            spec  { lset specs end [dict replace [lindex $specs end] $key $value] }
            bench { lset benches end [dict replace [lindex $benches end] $key $value] }
        }
    }
    return [dict create top $top specs $specs benches $benches]
}

# single quoted string of a value
proc lubgm::prove::single {path key value} {
    set texts [quoted $value]
    if {[llength $texts] != 1} { input_error "$path: $key is not one quoted string: $value" }
    return [lindex $texts 0]
}

# name, kit, testbench names and spec rows of a configuration
# Read includes from the project root, where signoff runs.
proc lubgm::prove::config {path} {
    if {![file readable $path]} { input_error "no configuration $path" }
    set main [toml $path]
    if {![dict exists $main top include]} { input_error "$path has no include line" }
    set benches {}
    foreach block [dict get $main benches] {
        if {![dict exists $block name]} { input_error "$path: a \[\[bench\]\] block lacks its name" }
        lappend benches [single $path name [dict get $block name]]
    }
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
        benches $benches specs $specs]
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
# figures to compare
# ----------------------------------------------------------------------------

# {compared skipped}: compared {figure bench kind tolerance ...}, skipped {figure reason ...}
# A figure whose testbench the configuration lacks is skipped only where the kit is
# listed without it; anywhere else that is an input error.
proc lubgm::prove::plan {setup path} {
    variable figures
    variable absent
    set kit [dict get $setup kit]
    set compared {}
    set skipped {}
    foreach {figure bench kind tolerance} $figures {
        if {$bench in [dict get $setup benches]} {
            lappend compared $figure $bench $kind $tolerance
        } elseif {[dict exists $absent $kit $bench]} {
            lappend skipped $figure [dict get $absent $kit $bench]
        } else {
            input_error "$path has no \[\[bench\]\] $bench, which measures $figure"
        }
    }
    return [list $compared $skipped]
}

# every compared figure predicted, and nothing predicted that prove cannot compare
proc lubgm::prove::check_predicted {predicted compared path corner} {
    variable figures
    foreach {figure bench kind tolerance} $compared {
        if {![dict exists $predicted $figure]} {
            input_error "$path has no predicted $figure at $corner"
        }
    }
    set known [lmap {figure bench kind tolerance} $figures { set figure }]
    foreach figure [dict keys $predicted] {
        if {$figure ni $known} {
            input_error "$path: predicted $figure at $corner has no testbench in prove"
        }
    }
}

# ----------------------------------------------------------------------------
# simulated figures
# ----------------------------------------------------------------------------

# signoff sim of one testbench at one corner, to its values.csv
proc lubgm::prove::simulate {config name bench corner} {
    variable cores
    set root $::lubgm::root
    set values [file join $root build signoff $name.sim.$bench spec values.csv]

    # remove the last run's file, so a run that writes none is caught
    file delete $values
    set here [pwd]
    cd $root
    set failed [catch {
        exec signoff sim -j $cores $config $bench --corner $corner --schematic 2>@1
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

# values of every compared testbench: one signoff sim each, one after the other, or
# the rows of one given file
proc lubgm::prove::collect {config name compared corner given} {
    if {$given ne ""} {
        return [list [simulated $given $corner] $given]
    }
    set values [dict create]
    set paths {}
    set benches [lsort -unique [lmap {figure bench kind tolerance} $compared { set bench }]]
    foreach bench $benches {
        set path [simulate $config $name $bench $corner]
        lappend paths $path
        dict for {row value} [simulated $path $corner] {
            if {[dict exists $values $row]} { input_error "$path: second value of $row at $corner" }
            dict set values $row $value
        }
    }
    return [list $values [join $paths {, }]]
}

# ----------------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------------

# spec row of a predicted figure
proc lubgm::prove::spec_row {specs values bench figure corner path} {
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

# error of one figure, in dB, in V or relative to the simulated value
proc lubgm::prove::judge {kind predicted simulated} {
    switch -- $kind {
        db - volt { return [expr {$predicted - $simulated}] }
        relative {
            # a zero simulated value has no relative error, so only a zero prediction meets it
            if {$simulated == 0} { return [expr {$predicted == 0 ? 0.0 : Inf}] }
            return [expr {($predicted - $simulated) / double(abs($simulated))}]
        }
    }
    error "unknown kind of tolerance '$kind'"
}

# rows {key figure row predicted simulated error tolerance kind verdict}
proc lubgm::prove::compare {kit corner specs compared predicted values path} {
    set rows {}
    foreach {figure bench kind tolerance} $compared {
        set row [spec_row $specs $values $bench $figure $corner $path]
        set want [dict get $predicted $figure]
        set got [dict get $values $row]
        set err [judge $kind $want $got]
        set verdict [expr {abs($err) <= $tolerance ? "pass" : "MISS"}]
        lappend rows [list lubgm:prove:$kit:$corner:$figure $figure $row $want $got \
            $err $tolerance $kind $verdict]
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
        lassign $row key figure name want got err tol kind verdict
        switch -- $kind {
            db {
                set err [format "%+.2f dB" $err]
                set tol [format "%g dB" $tol]
            }
            volt {
                set err [format "%+.3f V" $err]
                set tol [format "%g V" $tol]
            }
            default {
                set err [format "%+.1f %%" [expr {100 * $err}]]
                set tol [format "%g %%" [expr {100 * $tol}]]
            }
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

    # predicted figures and the testbenches that measure them
    if {$sizes eq ""} { set sizes [sizes_path $name $kit] }
    lassign [plan $setup $config] compared skipped
    set predicted [predicted $sizes $kit $corner]
    check_predicted $predicted $compared $sizes $corner

    # simulated figures
    lassign [collect $config $name $compared $corner $values] simulated paths
    set rows [compare $kit $corner [dict get $setup specs] $compared $predicted $simulated $paths]
    foreach {figure reason} $skipped {
        puts "$figure not compared: $reason"
    }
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
