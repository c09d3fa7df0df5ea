# ----------------------------------------------------------------------------
# char.tcl      transistor characterisation into gm/ID tables
# ----------------------------------------------------------------------------

namespace eval lubgm::char {
    # gm/ID points of the tables
    variable gmid_grid {3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36}
    # gm/ID points of the noise side table
    variable noise_gmid {6 10 14 18}
    variable kT [expr {1.380649e-23 * 300.15}]
    variable pi 3.14159265358979
}

# ----------------------------------------------------------------------------
# instances and probes
# ----------------------------------------------------------------------------

proc lubgm::char::instance {kit device name d g s b w l nf} {
    set dev [dict get $kit devices $device]
    set line [string map [list {{name}} $name {{d}} $d {{g}} $g {{s}} $s {{b}} $b \
        {{w}} $w {{l}} $l {{nf}} $nf] [dict get $dev instance]]
    set geometry [dict get $kit char geometry]
    if {$geometry ne ""} { append line " $geometry" }
    return $line
}

proc lubgm::char::probe {kit device inst param} {
    return [string map [list {{inst}} $inst {{param}} $param] \
        [dict get $kit devices $device probe]]
}

# operating-point parameters, by the kit's names
proc lubgm::char::op_params {kit} {
    set names {}
    foreach {role param} [dict get $kit char op] { lappend names $param }
    return [concat $names [dict get $kit char overlap]]
}

proc lubgm::char::ref_width {kit device} {
    return [expr {[dict get $kit char nf] * [dict get $kit devices $device finger_w]}]
}

# ----------------------------------------------------------------------------
# dense sweep deck
# ----------------------------------------------------------------------------

# one instance per L, all on the same four nodes
proc lubgm::char::dense_deck {kitname corner device} {
    set kit [lubgm::kit::load $kitname]
    set dev [lubgm::kit::device $kitname $device]
    set sign [expr {[dict get $dev polarity] eq "p" ? -1 : 1}]
    set w [ref_width $kit $device]
    set nf [dict get $kit char nf]
    set vdd [dict get $kit vdd]
    set step [dict get $kit char vgs_step]

    set out "lubgm char: $kitname $corner $device dense sweep\n"
    append out "[lubgm::kit::header $kitname $corner]\n.temp 27\n\n"
    set saves {}
    set k 0
    foreach l [dict get $dev lgrid] {
        incr k
        append out "[instance $kit $device m$k d g 0 b $w $l $nf]\n"
        foreach param [op_params $kit] {
            lappend saves [probe $kit $device m$k $param]
        }
    }
    append out "Vd d 0 0\nVg g 0 0\nVb b 0 0\n\n.control\nset num_threads=1\n"
    append out "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
    append out "save [join $saves]\n"
    set i 0
    foreach vsb [dict get $kit char vsb] {
        set j 0
        foreach vds [dict get $kit char vds] {
            append out "alter Vb dc = [expr {-$sign * $vsb}]\n"
            append out "alter Vd dc = [expr {$sign * $vds}]\n"
            append out "dc Vg 0 [expr {$sign * $vdd}] [expr {$sign * $step}]\n"
            append out "wrdata dense_${i}_${j}.txt [join $saves]\n"
            incr j
        }
        incr i
    }
    append out ".endc\n.end\n"
    return $out
}

# ----------------------------------------------------------------------------
# dense sweep reader
# ----------------------------------------------------------------------------

# sweep points: vgs and the magnitudes of each L
proc lubgm::char::read_dense {kit device path} {
    if {![file readable $path]} {
        error "no dense sweep $path (ngspice failed?)" {} {LUBGM RUN}
    }
    set f [open $path]
    set lines [split [string trim [::read $f]] \n]
    close $f
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set lgrid [dict get $kit devices $device lgrid]
    set roles [dict get $kit char op]
    set overlap [dict get $kit char overlap]
    set drain_overlap [dict get $kit char drain_overlap]

    # column of each probe
    set column [dict create]
    set c 0
    foreach name $names {
        dict set column [string tolower $name] $c
        incr c
    }
    set points {}
    foreach line [lrange $lines 1 end] {
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] != [llength $names]} {
            error "$path: a row of [llength $v] fields, expected [llength $names]" {} {LUBGM RUN}
        }
        set point [dict create vgs [expr {abs([lindex $v 0])}]]
        for {set k 1} {$k <= [llength $lgrid]} {incr k} {
            set q [dict create]
            foreach {role param} $roles {
                set key [string tolower [probe $kit $device m$k $param]]
                if {![dict exists $column $key]} {
                    error "$path has no column $key" {} {LUBGM RUN}
                }
                dict set q $role [expr {abs([lindex $v [dict get $column $key]])}]
            }
            set ov 0.0
            foreach param $overlap {
                set key [string tolower [probe $kit $device m$k $param]]
                set x [expr {abs([lindex $v [dict get $column $key]])}]
                set ov [expr {$ov + $x}]
                if {$param eq $drain_overlap} { set dov $x }
            }
            dict set q cgg [expr {[dict get $q cgg] + $ov}]
            dict set q cdd [expr {[dict get $q cdd] + $dov + [dict get $q cj]}]
            dict set point $k $q
        }
        lappend points $point
    }
    return $points
}

# ----------------------------------------------------------------------------
# resampling against gm/ID
# ----------------------------------------------------------------------------

# strong-inversion branch of one L: {peak samples}
# Stop at the first maximum of gm/ID from the top of the sweep. The SKY130 PMOS models
# show a second, lower maximum near threshold at short L.
proc lubgm::char::branch {points k} {
    set samples {}
    set peak 0.0
    foreach p [lreverse $points] {
        set q [dict get $p $k]
        if {[dict get $q id] <= 0 || [dict get $q gm] <= 0} { break }
        set g [expr {[dict get $q gm] / [dict get $q id]}]
        if {$g <= $peak} { break }
        set peak $g
        lappend samples [list $g [dict get $p vgs] $q]
    }
    return [list $peak [lreverse $samples]]
}

# quantities at one gm/ID, linear in VGS
proc lubgm::char::at_gmid {samples target} {
    for {set i 1} {$i < [llength $samples]} {incr i} {
        lassign [lindex $samples [expr {$i - 1}]] g0 v0 q0
        lassign [lindex $samples $i] g1 v1 q1
        if {$g0 >= $target && $g1 <= $target} {
            set t [expr {($g0 - $target) / ($g0 - $g1)}]
            set q [dict create vgs [expr {$v0 + $t * ($v1 - $v0)}]]
            dict for {name x0} $q0 {
                dict set q $name [expr {$x0 + $t * ([dict get $q1 $name] - $x0)}]
            }
            return $q
        }
    }
    return {}
}

# one table row
proc lubgm::char::row {l vsb vds gmid q w} {
    variable pi
    set id [dict get $q id]
    set gm [dict get $q gm]
    set cgg [dict get $q cgg]
    return [list $l $vsb $vds $gmid \
        [lubgm::lut::num [expr {$id / $w * 1e6}]] \
        [lubgm::lut::num [expr {$gm / [dict get $q gds]}]] \
        [lubgm::lut::num [expr {$gm / (2 * $pi * $cgg) / 1e9}]] \
        [lubgm::lut::num [dict get $q vgs]] \
        [lubgm::lut::num [dict get $q vth]] \
        [lubgm::lut::num [dict get $q vdsat]] \
        [lubgm::lut::num [expr {$cgg / $w * 1e15}]] \
        [lubgm::lut::num [expr {[dict get $q cdd] / $w * 1e15}]] \
        [lubgm::lut::num [expr {[dict get $q gmb] / $gm}]]]
}

# table rows from the dense sweeps
proc lubgm::char::resample {kitname device dir} {
    variable gmid_grid
    set kit [lubgm::kit::load $kitname]
    set lgrid [dict get $kit devices $device lgrid]
    set w [ref_width $kit $device]
    set rows {}
    set sweeps {}
    set i 0
    foreach vsb [dict get $kit char vsb] {
        set j 0
        foreach vds [dict get $kit char vds] {
            lappend sweeps $vsb $vds [read_dense $kit $device [file join $dir dense_${i}_${j}.txt]]
            incr j
        }
        incr i
    }
    set k 0
    foreach l $lgrid {
        incr k
        foreach {vsb vds points} $sweeps {
            lassign [branch $points $k] peak samples
            foreach g $gmid_grid {
                if {$g >= $peak} { break }
                set q [at_gmid $samples $g]
                if {$q eq ""} { continue }
                lappend rows [row $l $vsb $vds $g $q $w]
            }
        }
    }
    return $rows
}

# ----------------------------------------------------------------------------
# noise side table
# ----------------------------------------------------------------------------

# noise bias points at the reference VDS, VSB 0
proc lubgm::char::noise_points {kit rows} {
    variable noise_gmid
    set vds [lubgm::lut::ref_vds $kit]
    set vsb [lindex [dict get $kit char vsb] 0]
    set points {}
    foreach r $rows {
        lassign $r l rvsb rvds gmid
        if {$rvsb == $vsb && $rvds == $vds && $gmid in $noise_gmid} {
            lappend points [list $l $vsb $vds $gmid [lindex $r 7]]
        }
    }
    return $points
}

# one device per bias point
# Read the drain current through a 1 ohm transresistance, so that onoise is the drain
# noise in A/rtHz and inoise the gate-referred noise in V/rtHz.
proc lubgm::char::noise_deck {kitname corner device points} {
    set kit [lubgm::kit::load $kitname]
    set dev [lubgm::kit::device $kitname $device]
    set sign [expr {[dict get $dev polarity] eq "p" ? -1 : 1}]
    set w [ref_width $kit $device]
    set nf [dict get $kit char nf]

    set out "lubgm char: $kitname $corner $device noise\n"
    append out "[lubgm::kit::header $kitname $corner]\n.temp 27\n\n"
    set k 0
    foreach p $points {
        lassign $p l vsb vds gmid vgs
        incr k
        append out "[instance $kit $device m$k d$k g$k 0 b$k $w $l $nf]\n"
        append out "Vg$k g$k 0 dc [expr {$sign * $vgs}] ac 1\n"
        append out "Vd$k d$k 0 [expr {$sign * $vds}]\n"
        append out "Vb$k b$k 0 [expr {-$sign * $vsb}]\n"
        append out "H$k h$k 0 Vd$k 1\n"
    }
    append out "\n.control\nset num_threads=1\noption numdgt=8\nop\n"
    for {set k 1} {$k <= [llength $points]} {incr k} {
        set id [probe $kit $device m$k [dict get $kit char op id]]
        set gm [probe $kit $device m$k [dict get $kit char op gm]]
        append out "echo noise_op $k \$&$id \$&$gm\n"
    }
    for {set k 1} {$k <= [llength $points]} {incr k} {
        append out "noise v(h$k) Vg$k dec 1 1k 100meg\n"
        append out "setplot previous\n"
        append out "echo noise_output $k \$&onoise_spectrum\n"
        append out "echo noise_input $k \$&inoise_spectrum\n"
    }
    append out ".endc\n.end\n"
    return $out
}

# noise table rows from the log
# The deck's frequencies are 1k 10k 100k 1M 10M 100M, so index 0 is 1 kHz, 3 is 1 MHz
# and 5 is 100 MHz.
proc lubgm::char::noise_rows {kit device points log} {
    variable kT
    set w [ref_width $kit $device]
    set seen [dict create]
    foreach line [split $log \n] {
        if {[regexp {^noise_(op|output|input) (\d+) (.*)$} $line -> kind k values]} {
            dict set seen $kind $k [regexp -all -inline {\S+} $values]
        }
    }
    set rows {}
    set k 0
    foreach p $points {
        lassign $p l vsb vds gmid
        incr k
        foreach kind {op output input} n {2 6 6} {
            if {![dict exists $seen $kind $k] || [llength [dict get $seen $kind $k]] != $n} {
                error "noise point $k (L $l, gm/ID $gmid) has no $kind figures" {} {LUBGM RUN}
            }
        }
        lassign [dict get $seen op $k] id gm
        set vin [dict get $seen input $k]
        set sid [expr {[lindex [dict get $seen output $k] 5] ** 2}]
        set scale [expr {sqrt($w) * 1e9}]
        lappend rows [list $l $vsb $vds $gmid \
            [lubgm::lut::num [expr {$id / $w * 1e6}]] \
            [lubgm::lut::num [expr {[lindex $vin 0] * $scale}]] \
            [lubgm::lut::num [expr {[lindex $vin 3] * $scale}]] \
            [lubgm::lut::num [expr {$sid / (4 * $kT * $gm)}]]]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# one table
# ----------------------------------------------------------------------------

# one deck through ngspice in its own folder, to its log
proc lubgm::char::ngspice {kit dir name text} {
    set env_args [lubgm::kit::deck_dir $kit $dir $name $text]
    set here [pwd]
    cd $dir
    set status [catch {exec env {*}$env_args ngspice -b $name.sp 2> $name.err} log]
    cd $here
    set f [open [file join $dir $name.log] w]
    puts -nonewline $f $log
    close $f
    set f [open [file join $dir $name.err]]
    set err [::read $f]
    close $f
    if {$status || [regexp -nocase {error|could not find|singular matrix} "$log\n$err"]} {
        error "ngspice failed on [file join $dir $name.sp]; see $name.log and $name.err" {} {LUBGM RUN}
    }
    return $log
}

proc lubgm::char::header {kitname corner device} {
    set kit [lubgm::kit::load $kitname]
    set dev [dict get $kit devices $device]
    set model [lindex [regexp -all -inline {\S+} [dict get $dev instance]] 5]
    return [list \
        generated "by bin/lubgm char (lib/lubgm/char.tcl); do not edit" \
        kit       $kitname \
        corner    $corner \
        temp      "27 C" \
        model     [dict get $kit header $corner] \
        device    "$device ($model)" \
        reference "W [ref_width $kit $device] um, [dict get $kit char nf] fingers of [dict get $dev finger_w] um, the layout's drain and source geometry" \
        polarity  "[dict get $dev polarity]; voltages, currents and capacitances as magnitudes" \
        grid_l    [dict get $dev lgrid] \
        grid_vds  [dict get $kit char vds] \
        grid_vsb  [dict get $kit char vsb]]
}

# one table and its noise table
proc lubgm::char::table {kitname corner device out work} {
    set kit [lubgm::kit::load $kitname]
    lubgm::kit::header $kitname $corner
    lubgm::kit::device $kitname $device
    set dir [file join $work $kitname $corner $device]
    file delete -force $dir

    ngspice $kit $dir dense [dense_deck $kitname $corner $device]
    set rows [resample $kitname $device $dir]
    set head [header $kitname $corner $device]
    lubgm::lut::write [lubgm::lut::path $out $kitname $corner $device] \
        "gm/ID table, $kitname $corner" $head \
        $lubgm::lut::columns $lubgm::lut::units $rows

    set points [noise_points $kit $rows]
    set log [ngspice $kit $dir noise [noise_deck $kitname $corner $device $points]]
    lubgm::lut::write [lubgm::lut::path $out $kitname $corner $device noise.tsv] \
        "noise table, $kitname $corner" [concat $head [list \
            noise "gate-referred density for W = 1 um (divide by sqrt(W/um)); gamma = Sid / (4 kT gm) at 100 MHz"]] \
        $lubgm::lut::noise_columns $lubgm::lut::noise_units [noise_rows $kit $device $points $log]
    return [llength $rows]
}

# ----------------------------------------------------------------------------
# many tables in parallel
# ----------------------------------------------------------------------------

# kit, corner and device of each table
proc lubgm::char::selection {kits corner device} {
    set jobs {}
    foreach kitname $kits {
        set kit [lubgm::kit::load $kitname]
        set corners [expr {$corner eq "" ? [dict get $kit corners] : [list $corner]}]
        set devices [expr {$device eq "" ? [dict keys [dict get $kit devices]] : [list $device]}]
        foreach c $corners {
            lubgm::kit::header $kitname $c
            foreach d $devices {
                lubgm::kit::device $kitname $d
                lappend jobs [list $kitname $c $d]
            }
        }
    }
    return $jobs
}

proc lubgm::char::cpus {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 1 }
    return $n
}

# one bin/lubgm process per table, to the count that failed
proc lubgm::char::parallel {jobs out work njobs} {
    variable running 0
    variable failed 0
    variable done 0
    set total [llength $jobs]
    set lubgm [file join $::lubgm::root bin lubgm]
    set queue $jobs
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $njobs && [llength $queue] > 0} {
            lassign [lindex $queue 0] kitname corner device
            set queue [lrange $queue 1 end]
            set pipe [open [list | [info nameofexecutable] $lubgm char --kit $kitname \
                --corner $corner --device $device --out $out --work $work 2>@1]]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list lubgm::char::collect $pipe \
                "$kitname $corner $device" [clock milliseconds] $total]
            incr running
        }
        vwait lubgm::char::running
    }
    return $failed
}

proc lubgm::char::collect {pipe name start total} {
    variable running
    variable failed
    variable done
    variable output
    append output($pipe) [::read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} msg]
    incr done
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    set text [string trim $output($pipe)]
    unset output($pipe)
    if {$status} {
        incr failed
        puts "\[$done/$total\] $name: FAILED after $seconds s\n$text"
    } else {
        puts "\[$done/$total\] $name: [lindex [split $text \n] end], $seconds s"
    }
    flush stdout
    incr running -1
}
