# ----------------------------------------------------------------------------
# chart.tcl     gm/ID charts of a table, drawn by gnuplot
# ----------------------------------------------------------------------------

namespace eval lubgm::chart {
    # chart name -> plotted column, y axis label, log y axis
    variable charts [dict create \
        gmgds {column gm/gds ylabel {gm/gds (V/V)} logy 0} \
        ft    {column fT     ylabel {fT (GHz)}     logy 0} \
        idw   {column ID/W   ylabel {ID/W (uA/um)} logy 1} \
    ]
    variable size 800,600
}

# chart.tcl is sourced before cli.tcl, which holds the other subcommands
namespace eval lubgm::cli {}

# ----------------------------------------------------------------------------
# table and grid
# ----------------------------------------------------------------------------

proc lubgm::chart::grid {table key} {
    set header [dict get $table header]
    if {![dict exists $header $key]} {
        lubgm::lut::input_error "table has no $key line"
    }
    return [dict get $header $key]
}

# grid value as the table writes it
proc lubgm::chart::on_grid {table key value name} {
    set values [grid $table $key]
    if {[string is double -strict $value]} {
        foreach g $values {
            if {$g == $value} { return $g }
        }
    }
    lubgm::kit::usage_error "$name '$value' is not on the table's grid; $key: [join $values {, }]"
}

# gm/ID first, then each chart's column
proc lubgm::chart::data_columns {} {
    variable charts
    set names gm/ID
    dict for {name chart} $charts {
        lappend names [dict get $chart column]
    }
    return $names
}

# L of the grid -> rows of the data columns at one VDS and VSB
proc lubgm::chart::blocks {table vds vsb} {
    set columns [dict get $table columns]
    set picks {}
    foreach name [data_columns] {
        lappend picks [lsearch -exact $columns $name]
    }
    set at_l   [lsearch -exact $columns L]
    set at_vds [lsearch -exact $columns VDS]
    set at_vsb [lsearch -exact $columns VSB]

    set blocks [dict create]
    foreach l [grid $table grid_l] {
        set rows {}
        foreach row [dict get $table rows] {
            if {[lindex $row $at_l] == $l && [lindex $row $at_vds] == $vds
                    && [lindex $row $at_vsb] == $vsb} {
                lappend rows [lmap i $picks { lindex $row $i }]
            }
        }
        if {![llength $rows]} {
            lubgm::lut::input_error "table has no rows at L $l, VDS $vds, VSB $vsb"
        }
        dict set blocks $l $rows
    }
    return $blocks
}

# ----------------------------------------------------------------------------
# data and script text
# ----------------------------------------------------------------------------

# two blank lines part the blocks, so that gnuplot's `index N` picks the Nth L
proc lubgm::chart::data_text {setting} {
    set out "# [join [data_columns] \t]\n"
    set parts {}
    dict for {l rows} [dict get $setting blocks] {
        set part "# L = $l um\n"
        foreach row $rows {
            append part [join $row \t]\n
        }
        lappend parts $part
    }
    append out [join $parts \n\n]
    return $out
}

proc lubgm::chart::title {setting what} {
    set names [lmap key {kit corner device} { dict get $setting $key }]
    return "[join $names]: $what at VDS = [dict get $setting vds] V,\
        VSB = [dict get $setting vsb] V"
}

proc lubgm::chart::plot_text {setting name} {
    variable charts
    set chart  [dict get $charts $name]
    set device [dict get $setting device]
    set column [expr {[lsearch -exact [data_columns] [dict get $chart column]] + 1}]

    set out "\nset output \"${device}_$name.png\"\n"
    append out "set title \"[title $setting [dict get $chart column]]\"\n"
    append out "set ylabel \"[dict get $chart ylabel]\"\n"
    append out [expr {[dict get $chart logy] ? "set logscale y\n" : "unset logscale y\n"}]
    set curves {}
    set i 0
    foreach l [dict keys [dict get $setting blocks]] {
        lappend curves "\"$device.dat\" index $i using 1:$column\
            with linespoints title \"L = $l um\""
        incr i
    }
    append out "plot [join $curves ", \\\n     "]\n"
    append out "unset output\n"
    return $out
}

# gnuplot script, pngcairo where gnuplot has it, else png
# Turn enhanced text off, so that the underscores of device names are not read as
# subscripts.
proc lubgm::chart::script_text {setting} {
    variable charts
    variable size
    set device [dict get $setting device]
    set out "# [title $setting {gm/ID charts}]\n"
    append out "# written by bin/lubgm chart; remake in this folder with: gnuplot $device.gp\n"
    append out "if (strstrt(GPVAL_TERMINALS, \"pngcairo\") > 0) {\n"
    append out "    set terminal pngcairo noenhanced size $size\n"
    append out "} else {\n"
    append out "    set terminal png noenhanced size $size\n"
    append out "}\n"
    append out "set grid\nset key outside right\nset format y \"%g\"\n"
    append out "set xlabel \"gm/ID (1/V)\"\n"
    foreach name [dict keys $charts] {
        append out [plot_text $setting $name]
    }
    return $out
}

# ----------------------------------------------------------------------------
# drawing
# ----------------------------------------------------------------------------

proc lubgm::chart::gnuplot {} {
    set path [auto_execok gnuplot]
    if {$path eq ""} {
        return -code error -errorcode {LUBGM ENV} "gnuplot is not installed"
    }
    return $path
}

proc lubgm::chart::write_file {path text} {
    set f [open $path w]
    fconfigure $f -translation lf
    puts -nonewline $f $text
    close $f
}

proc lubgm::chart::pngs {setting} {
    variable charts
    set device [dict get $setting device]
    return [lmap name [dict keys $charts] { string cat ${device}_$name.png }]
}

# data, script and charts into OUT
proc lubgm::chart::draw {setting out} {
    set device [dict get $setting device]
    file mkdir $out
    write_file [file join $out $device.dat] [data_text $setting]
    write_file [file join $out $device.gp] [script_text $setting]

    # old charts go first, so a chart gnuplot did not write is seen
    set paths [lmap png [pngs $setting] { file join $out $png }]
    file delete {*}$paths

    # the script names its files relative to OUT
    set here [pwd]
    cd $out
    try {
        exec [gnuplot] $device.gp 2>@ stderr
    } trap CHILDSTATUS {msg} {
        return -code error -errorcode {LUBGM RUN} "gnuplot failed on [file join $out $device.gp]"
    } finally {
        cd $here
    }

    foreach path $paths {
        if {![file isfile $path] || [file size $path] == 0} {
            return -code error -errorcode {LUBGM RUN} "gnuplot wrote no chart $path"
        }
    }
    return $paths
}

# ----------------------------------------------------------------------------
# command
# ----------------------------------------------------------------------------

# chart --kit K --corner C --device D [--vds V] [--vsb V] [--lut DIR] [--out DIR]
proc lubgm::cli::cmd_chart {argv} {
    set opts   [options $argv {kit corner device vds vsb lut out}]
    set kit    [need $opts kit]
    set corner [need $opts corner]
    set device [need $opts device]
    lubgm::kit::header $kit $corner
    lubgm::kit::device $kit $device

    set dir   [optional $opts lut [lubgm::lut::committed_dir]]
    set out   [optional $opts out "build/$kit/chart/$corner"]
    set table [lubgm::lut::load $kit $corner $device $dir]

    # the kit's reference VDS and the first VSB unless given
    set vsb_grid [lubgm::chart::grid $table grid_vsb]
    set vds [optional $opts vds [lubgm::lut::ref_vds [lubgm::kit::load $kit]]]
    set vsb [optional $opts vsb [lindex $vsb_grid 0]]
    set vds [lubgm::chart::on_grid $table grid_vds $vds VDS]
    set vsb [lubgm::chart::on_grid $table grid_vsb $vsb VSB]

    set setting [dict create kit $kit corner $corner device $device vds $vds vsb $vsb \
        blocks [lubgm::chart::blocks $table $vds $vsb]]
    lubgm::chart::gnuplot
    set paths [lubgm::chart::draw $setting [file normalize $out]]
    puts "wrote [join $paths {, }]"
}
