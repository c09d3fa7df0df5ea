# ----------------------------------------------------------------------------
# ktc.tcl       kT/C testbench of the first integrator's switches
# ----------------------------------------------------------------------------

namespace eval lubgm::ktc {
    variable boltzmann 1.380649e-23
    # 27 C, the .temp of benches/ktc.sp and of every corner
    variable kelvin    300.15

    # The .noise figures must lie within 1 % of the hand kT/C, as the integration leaves
    # out less than 0.1 % and a missed side or a factor of 2 moves them 29 % or more.
    variable hand_tol  0.01

    variable min_samples 800
    variable run_spread  0.038

    # what the deck prints
    variable deck_names {
        ktc_density ktc_cs_var ktc_out2_var ktc_charge_gain ktc_na ktc_samples ktc_period
    }
    variable sample_columns {time vcs vout}
}

proc lubgm::ktc::fail {msg} {
    return -code error -errorcode {LUBGM CHECK} $msg
}

# ----------------------------------------------------------------------------
# deck and run
# ----------------------------------------------------------------------------

# deck text with one .param line set to a new value
proc lubgm::ktc::patch {text name value} {
    set pattern "^(\\.param\\s+$name\\s*=\\s*)\\S+\\s*\$"
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> head]} {
            set line "$head$value"
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        fail "the deck has $found lines '.param $name = ...', expected one"
    }
    return [join $lines \n]
}

# Cs of the specification (pF)
proc lubgm::ktc::spec_cs_pf {} {
    set spec {}
    source [file join $::lubgm::root specs integrator.tcl]
    if {![dict exists $spec cs_pf]} { fail "specs/integrator.tcl sets no cs_pf" }
    return [dict get $spec cs_pf]
}

# a file's text, empty when it is missing
proc lubgm::ktc::text_of {path} {
    if {![file readable $path]} { return "" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# ngspice on TEXT as ktc.sp in DIR, to its log
# Without a kit, ngspice -n keeps a .spiceinit left in DIR out of the run.
proc lubgm::ktc::ngspice {dir text kitname} {
    foreach stale {ktc.sp ktc.log ktc.err ktc_samples.txt} {
        file delete [file join $dir $stale]
    }
    if {$kitname eq ""} {
        set flags -n
        set env_args {}
        file mkdir $dir
        set f [open [file join $dir ktc.sp] w]
        puts -nonewline $f $text
        close $f
    } else {
        set flags {}
        set env_args [lubgm::kit::deck_dir [lubgm::kit::load $kitname] $dir ktc $text]
    }

    set here [pwd]
    cd $dir
    set status [catch {
        exec env {*}$env_args ngspice {*}$flags -b ktc.sp > ktc.log 2> ktc.err
    } msg]
    cd $here
    set log [text_of [file join $dir ktc.log]]
    set err [text_of [file join $dir ktc.err]]
    if {$status || [regexp -nocase {error|could not find|singular matrix} "$log\n$err"]} {
        fail "ngspice failed on [file join $dir ktc.sp]; see ktc.log and ktc.err ($msg)"
    }
    return $log
}

# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

proc lubgm::ktc::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# name -> value of every "ktc_... = number" line of a log
proc lubgm::ktc::printed {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*(ktc_\w+)\s*=\s*(.*?)\s*$} $line -> name value]} { continue }
        if {![is_number $value]} { fail "unparsed line in the ngspice log: '$line'" }
        dict set values $name $value
    }
    return $values
}

# the deck's printed values, every one present
proc lubgm::ktc::deck_values {log} {
    variable deck_names
    set values [printed $log]
    foreach name $deck_names {
        if {![dict exists $values $name]} { fail "the ngspice log prints no $name" }
    }
    return $values
}

# cs and out samples of a wrdata file with a row every PERIOD
# Row 0 is the start, before any phi1. Rows 1 to COUNT hold the Cs samples, rows 1 to
# COUNT + 1 the outputs whose COUNT increments span the phi2 after each Cs sample.
proc lubgm::ktc::read_samples {path count period} {
    variable sample_columns
    if {![file readable $path]} { fail "no samples: $path is missing" }
    set lines [split [string trim [text_of $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $sample_columns} {
        fail "$path: header '[lindex $lines 0]', expected '$sample_columns'"
    }
    set rows [lrange $lines 1 end]
    if {![llength $rows]} { fail "no samples in $path" }
    if {[llength $rows] < $count + 2} {
        fail "too few samples: $path holds [llength $rows] rows,\
            $count samples need [expr {$count + 2}]"
    }

    set cs {}
    set out {}
    set i 0
    foreach line $rows {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} { fail "$path: unparsed row '$line'" }
        foreach field $fields {
            if {![is_number $field]} { fail "$path: unparsed row '$line'" }
        }
        lassign $fields time vcs vout
        if {abs($time - $i * $period) > 1e-3 * $period} {
            fail "$path: row $i at $time s, expected [format %.6g [expr {$i * $period}]] s"
        }
        if {$i >= 1 && $i <= $count} { lappend cs $vcs }
        if {$i >= 1 && $i <= $count + 1} { lappend out $vout }
        incr i
    }
    return [dict create cs $cs out $out]
}

# ----------------------------------------------------------------------------
# arithmetic
# ----------------------------------------------------------------------------

proc lubgm::ktc::increments {values} {
    set steps {}
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        lappend steps [expr {$b - $a}]
    }
    return $steps
}

# rms about zero, the mean the noise has
proc lubgm::ktc::rms {values} {
    if {![llength $values]} { fail "rms of no samples" }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v * $v}] }
    return [expr {sqrt($sum / [llength $values])}]
}

# Allow each ratio of rms values six standard deviations about 1, as ngspice 45's trnoise
# differs in every run whatever the seed. One deviation is sqrt(2/N)/2 from the count (that
# of a variance halved for an rms), but not less than 3.8 %, the spread of the Cs ratio over
# 16 runs of 1000 samples (2026-12-23), as trnoise's generator wanders more than counting.
proc lubgm::ktc::tolerance {count} {
    variable run_spread
    return [expr {6.0 * max(sqrt(2.0 / $count) / 2.0, $run_spread)}]
}

# sqrt(kT/C) of one side (uV)
proc lubgm::ktc::hand_uv {cs_pf} {
    variable boltzmann
    variable kelvin
    return [expr {sqrt($boltzmann * $kelvin / ($cs_pf * 1e-12)) * 1e6}]
}

# figures from the deck's values and the samples
# The differential Cs holds kT/C of two sides, the output increment kT/C of both phases on
# both sides: sqrt(2) and 2 times the hand figure of one side for Cs = Ci.
proc lubgm::ktc::figures {values samples cs_pf} {
    set count [expr {int(round([dict get $values ktc_samples]))}]
    set cs_var [dict get $values ktc_cs_var]

    # phi1's variance on Cs reaches the output through the charge gain of the .ac run
    set gain [dict get $values ktc_charge_gain]
    set out_var [expr {$gain * $gain * $cs_var + [dict get $values ktc_out2_var]}]

    set noise [expr {sqrt($cs_var) * 1e6}]
    set out_noise [expr {sqrt($out_var) * 1e6}]
    set vrms [expr {[rms [dict get $samples cs]] * 1e6}]
    set out_vrms [expr {[rms [increments [dict get $samples out]]] * 1e6}]
    set hand [hand_uv $cs_pf]
    return [dict create \
        ktc_density_nv   [expr {sqrt([dict get $values ktc_density]) * 1e9}] \
        ktc_noise_uv     $noise \
        ktc_vrms_uv      $vrms \
        ktc_ratio        [expr {$vrms / $noise}] \
        ktc_out_noise_uv $out_noise \
        ktc_out_vrms_uv  $out_vrms \
        ktc_out_ratio    [expr {$out_vrms / $out_noise}] \
        ktc_n            $count \
        ktc_tol          [tolerance $count] \
        ktc_hand_uv      [expr {sqrt(2.0) * $hand}] \
        ktc_out_hand_uv  [expr {2.0 * $hand}] \
    ]
}

# what fails in FIGURES, one message each
proc lubgm::ktc::failures {figures} {
    variable hand_tol
    variable min_samples
    set messages {}
    set count [dict get $figures ktc_n]
    if {$count < $min_samples} {
        lappend messages "too few samples: $count, at least $min_samples"
    }
    set tol [tolerance $count]
    foreach name {ktc_ratio ktc_out_ratio} {
        set ratio [dict get $figures $name]
        if {abs($ratio - 1.0) > $tol} {
            lappend messages \
                "$name [format %.4f $ratio] lies more than [format %.4f $tol] from 1"
        }
    }
    foreach {name hand} {ktc_noise_uv ktc_hand_uv ktc_out_noise_uv ktc_out_hand_uv} {
        set deviation [expr {[dict get $figures $name] / [dict get $figures $hand] - 1.0}]
        if {abs($deviation) > $hand_tol} {
            lappend messages "$name [format %.2f [dict get $figures $name]] lies\
                [format %+.1f [expr {$deviation * 100}]] % from the hand kT/C\
                [format %.2f [dict get $figures $hand]] of Cs = [spec_cs_pf] pF"
        }
    }
    return $messages
}

# ----------------------------------------------------------------------------
# amplifier noise on Cs
# ----------------------------------------------------------------------------

# the amplifier deck with the header and the netlist after its title line
proc lubgm::ktc::amp_deck {text header netlist} {
    foreach path [list $header $netlist] {
        if {![file readable $path]} { fail "no file $path" }
    }
    set lines [split $text \n]
    set includes [list ".include \"$header\"" ".include \"$netlist\""]
    return [join [linsert $lines 1 {*}$includes] \n]
}

# amplifier figures from the amplifier deck's printed values
# The one-pole estimate takes the density at a fifth of the -3 dB frequency, inside the
# loop's band and above most flicker noise, over pi/2 times that frequency.
proc lubgm::ktc::amp_figures {values} {
    foreach name {ktc_amp_var ktc_amp_density ktc_amp_f3db_hz} {
        if {![dict exists $values $name]} { fail "the amplifier log prints no $name" }
    }
    set pi 3.14159265358979
    set f3db [dict get $values ktc_amp_f3db_hz]
    if {$f3db <= 0} { fail "the amplifier log gives a -3 dB frequency of $f3db Hz" }
    set onepole [expr {sqrt([dict get $values ktc_amp_density] * $pi / 2 * $f3db)}]
    return [dict create \
        ktc_amp_uv         [expr {sqrt([dict get $values ktc_amp_var]) * 1e6}] \
        ktc_amp_f3db_mhz   [expr {$f3db / 1e6}] \
        ktc_amp_onepole_uv [expr {$onepole * 1e6}] \
    ]
}

# input-referred noise per sample: phi1 on Cs, phi2 through the charge gain, the amplifier
proc lubgm::ktc::total {values amp} {
    set gain [dict get $values ktc_charge_gain]
    set phi2_var [expr {[dict get $values ktc_out2_var] / ($gain * $gain)}]
    set amp_var [expr {pow([dict get $amp ktc_amp_uv] * 1e-6, 2)}]
    return [dict create \
        ktc_phi2_uv  [expr {sqrt($phi2_var) * 1e6}] \
        ktc_total_uv [expr {sqrt([dict get $values ktc_cs_var] + $phi2_var + $amp_var) * 1e6}] \
    ]
}

# ----------------------------------------------------------------------------
# the check
# ----------------------------------------------------------------------------

# figures of the deck run in WORK, from its log and samples
proc lubgm::ktc::collect {work log} {
    set values [deck_values $log]
    set count [expr {int(round([dict get $values ktc_samples]))}]
    set samples [read_samples [file join $work ktc_samples.txt] $count \
        [dict get $values ktc_period]]
    return [figures $values $samples [spec_cs_pf]]
}

# run DECK in WORK, and with HEADER and NETLIST the amplifier deck in WORK/amp; print the
# figures, fail on any miss
proc lubgm::ktc::check {work deck count kitname {header ""} {netlist ""}} {
    if {![file readable $deck]} { fail "no deck $deck" }
    set text [text_of $deck]
    if {$count ne ""} { set text [patch $text samples $count] }

    set work [file normalize $work]
    set log [ngspice $work $text $kitname]
    set figures [collect $work $log]

    if {$header ne ""} {
        set amp_text [text_of [file join $::lubgm::root benches ktc_amp.sp]]
        if {$amp_text eq ""} { fail "no deck benches/ktc_amp.sp" }
        set amp_log [ngspice [file join $work amp] [amp_deck $amp_text $header $netlist] $kitname]
        set amp [amp_figures [printed $amp_log]]
        set figures [dict merge $figures $amp [total [deck_values $log] $amp]]
    }
    dict for {name value} $figures {
        puts [format "%-16s = %.6g" $name $value]
    }
    flush stdout
    set messages [failures $figures]
    if {[llength $messages]} { fail "ktc: [join $messages {; }]" }
}
