# ----------------------------------------------------------------------------
# ktc.test      kT/C testbench against hand figures, its limits and refusals
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lubgm

set cases [file join $root tests cases ktc]
set build [file join $root build tests ktc]
file delete -force $build
file mkdir $build

set boltzmann 1.380649e-23
set kelvin    300.15

proc text_of {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# bin/lubgm ARGS from the project's root, to a dict of status, stdout and stderr
proc lubgm_run {name args} {
    global root build
    set err [file join $build $name.stderr]
    set here [pwd]
    cd $root
    set failed [catch {exec [info nameofexecutable] bin/lubgm {*}$args 2> $err} out opts]
    cd $here
    set status 0
    if {$failed} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error $out }
        set status [lindex $code 2]
    }
    return [dict create status $status out $out err [text_of $err]]
}

# name -> value of the "name = number" lines of a command's output
proc figures_of {out} {
    set values [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# the error message of a script, or "no error"
proc message_of {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error"
}

proc near {value target tol} {
    return [expr {abs($value / $target - 1.0) <= $tol}]
}

# ----------------------------------------------------------------------------
# arithmetic on fixed inputs
# ----------------------------------------------------------------------------

# hand_samples.txt: Cs samples 3, -4, 0 and 12 uV (rms 6.5 uV), outputs 10, 16, 8, 8
# and 32 uV, whose increments 6, -8, 0 and 24 uV have an rms of 13 uV
set hand_samples [lubgm::ktc::read_samples [file join $cases hand_samples.txt] 4 4e-9]

test ktc-rms-hand {rms of the Cs samples and the output increments, 6.5 and 13 uV} -body {
    list [format %.4f [expr {[lubgm::ktc::rms [dict get $hand_samples cs]] * 1e6}]] \
        [format %.4f [expr {[lubgm::ktc::rms \
            [lubgm::ktc::increments [dict get $hand_samples out]]] * 1e6}]]
} -result {6.5000 13.0000}

# hand_log.txt: Cs variance 169e-12 V^2 (13 uV), charge gain 0.5, phi2 output variance
# 126.75e-12 V^2, so the output figure is sqrt(0.25 * 169 + 126.75) = 13 uV
test ktc-figures-hand {figures of hand_log.txt and hand_samples.txt against hand values} -body {
    set values [lubgm::ktc::deck_values [text_of [file join $cases hand_log.txt]]]
    set figures [lubgm::ktc::figures $values $hand_samples 1.0]
    set result {}
    foreach name {ktc_density_nv ktc_noise_uv ktc_vrms_uv ktc_ratio ktc_out_noise_uv
            ktc_out_vrms_uv ktc_out_ratio ktc_n ktc_tol} {
        lappend result $name [format %.4f [dict get $figures $name]]
    }
    set result
} -result {ktc_density_nv 4.0000 ktc_noise_uv 13.0000 ktc_vrms_uv 6.5000 ktc_ratio 0.5000\
ktc_out_noise_uv 13.0000 ktc_out_vrms_uv 13.0000 ktc_out_ratio 1.0000 ktc_n 4.0000\
ktc_tol 2.1213}

test ktc-tolerance-hand {tolerance six times 3.8 % at 1000 and 800 samples, 3 sqrt(2/N) at 100} -body {
    list [format %.4f [lubgm::ktc::tolerance 1000]] [format %.4f [lubgm::ktc::tolerance 800]] \
        [format %.4f [lubgm::ktc::tolerance 100]]
} -result {0.2280 0.2280 0.4243}

test ktc-hand-1pf {sqrt(kT/C) of 1 pF is 64.37 uV at 27 C and 64.36 uV at 300 K} -body {
    set uv [lubgm::ktc::hand_uv 1.0]
    list [format %.2f $uv] [format %.2f [expr {$uv * sqrt(300.0 / $kelvin)}]]
} -result {64.37 64.36}

# ----------------------------------------------------------------------------
# limits
# ----------------------------------------------------------------------------

# a passing set of figures at N = 1000
proc passing {} {
    set hand [lubgm::ktc::hand_uv 1.0]
    return [dict create \
        ktc_density_nv 1.2875 ktc_noise_uv [expr {sqrt(2) * $hand}] ktc_vrms_uv 91.0 \
        ktc_ratio 1.0 ktc_out_noise_uv [expr {2 * $hand}] ktc_out_vrms_uv 128.7 \
        ktc_out_ratio 1.0 ktc_n 1000 ktc_tol [lubgm::ktc::tolerance 1000] \
        ktc_hand_uv [expr {sqrt(2) * $hand}] ktc_out_hand_uv [expr {2 * $hand}]]
}

# failures of the passing set with one figure moved
proc moved {name value} {
    set figures [passing]
    if {$name ne ""} { dict set figures $name $value }
    return [lubgm::ktc::failures $figures]
}

set tol [lubgm::ktc::tolerance 1000]
set step 1e-4

test ktc-limits-clean {the clean figures pass} -body {
    moved "" ""
} -result {}

foreach name {ktc_ratio ktc_out_ratio} {
    foreach {side sign} {high 1 low -1} {
        test ktc-$name-$side-past "$name just past the tolerance, $side side, fails" -body {
            llength [moved $name [expr {1.0 + $sign * ($tol + $step)}]]
        } -result 1
        test ktc-$name-$side-inside "$name just inside the tolerance, $side side" -body {
            llength [moved $name [expr {1.0 + $sign * ($tol - $step)}]]
        } -result 0
    }
}

foreach {name hand} {ktc_noise_uv ktc_hand_uv ktc_out_noise_uv ktc_out_hand_uv} {
    set target [dict get [passing] $hand]
    foreach {side sign} {high 1 low -1} {
        test ktc-$name-$side-past "$name 1 % past the hand kT/C, $side side, fails" -body {
            moved $name [expr {$target * (1.0 + $sign * 0.0101)}]
        } -match glob -result "*$name*from the hand kT/C*"
        test ktc-$name-$side-inside "$name just inside 1 % of the hand kT/C passes" -body {
            moved $name [expr {$target * (1.0 + $sign * 0.0099)}]
        } -result {}
    }
}

test ktc-samples-799 {799 samples fail} -body {
    moved ktc_n 799
} -match glob -result {*too few samples: 799*}

test ktc-samples-800 {800 samples pass} -body {
    moved ktc_n 800
} -result {}

# ----------------------------------------------------------------------------
# garbled and missing input
# ----------------------------------------------------------------------------

test ktc-log-unparsed {a nan in the ngspice log fails} -body {
    message_of {lubgm::ktc::deck_values [text_of [file join $cases garbled_log.txt]]}
} -match glob -result {unparsed line in the ngspice log: 'ktc_cs_var = nan'}

test ktc-log-missing {a log without ktc_na fails} -body {
    message_of {lubgm::ktc::deck_values [text_of [file join $cases missing_log.txt]]}
} -result {the ngspice log prints no ktc_na}

test ktc-samples-none {a sample file with its header alone fails} -body {
    message_of {lubgm::ktc::read_samples [file join $cases empty_samples.txt] 4 4e-9}
} -match glob -result {no samples in *empty_samples.txt}

test ktc-samples-short {three rows for four samples fail} -body {
    message_of {lubgm::ktc::read_samples [file join $cases short_samples.txt] 4 4e-9}
} -match glob -result {too few samples: *holds 3 rows, 4 samples need 6}

test ktc-samples-garbled {a nan in the samples fails} -body {
    message_of {lubgm::ktc::read_samples [file join $cases garbled_samples.txt] 4 4e-9}
} -match glob -result {*unparsed row*nan*}

test ktc-samples-skewed {a row off its period fails} -body {
    message_of {lubgm::ktc::read_samples [file join $cases skewed_samples.txt] 4 4e-9}
} -match glob -result {*row 3 at 1.30000000e-08 s, expected 1.2e-08 s}

test ktc-samples-absent {no sample file fails} -body {
    message_of {lubgm::ktc::read_samples [file join $cases no_such_file.txt] 4 4e-9}
} -match glob -result {no samples: *no_such_file.txt is missing}

test ktc-patch-absent {patching a parameter the deck lacks fails} -body {
    message_of {lubgm::ktc::patch [text_of [file join $root benches ktc.sp]] cx 2p}
} -result {the deck has 0 lines '.param cx = ...', expected one}

# ----------------------------------------------------------------------------
# bin/lubgm ktc refusals
# ----------------------------------------------------------------------------

test ktc-cli-no-deck {a missing deck exits 1} -body {
    set r [lubgm_run no_deck ktc --work build/tests/ktc/no_deck --deck no_such.sp]
    list [dict get $r status] [string match "*no deck no_such.sp*" [dict get $r err]]
} -result {1 1}

test ktc-cli-bad-count {--samples abc is a usage error} -body {
    set r [lubgm_run bad_count ktc --work build/tests/ktc/bad_count --samples abc]
    dict get $r status
} -result 2

test ktc-cli-ngspice-fails {a deck ngspice cannot read exits 1} -body {
    set deck [text_of [file join $root benches ktc.sp]]
    set text [lubgm::ktc::patch $deck cs "{no_such_param}"]
    set f [open [file join $build broken.sp] w]
    puts -nonewline $f $text
    close $f
    set r [lubgm_run broken ktc --work build/tests/ktc/broken --deck build/tests/ktc/broken.sp]
    list [dict get $r status] [string match "*ngspice failed*" [dict get $r err]]
} -result {1 1}

test ktc-cli-no-ngspice {no ngspice on the path exits 1} -body {
    set err [file join $build no_ngspice.stderr]
    set here [pwd]
    cd $root
    set failed [catch {
        exec env PATH=/usr/bin:/bin [info nameofexecutable] bin/lubgm ktc \
            --work build/tests/ktc/no_ngspice 2> $err
    } out opts]
    cd $here
    list $failed [lindex [dict get $opts -errorcode] 2] \
        [string match "*ngspice failed*" [text_of $err]]
} -result {1 1 1}

test ktc-cli-too-few {100 samples run and fail} -body {
    set r [lubgm_run few ktc --work build/tests/ktc/few --samples 100]
    list [dict get $r status] [string match "*too few samples: 100, at least 800*" \
        [dict get $r err]] [dict get [figures_of [dict get $r out]] ktc_n]
} -result {1 1 100}

# ----------------------------------------------------------------------------
# trnoise density against a hand figure
# ----------------------------------------------------------------------------

# The bench sets trnoise to NA = sqrt(S/(2 NT)) for a one-sided density S, so an RC low-pass
# (1 k-ohm, 1 pF) fed with NA = 1 mV, NT = 5 ps holds S/(4RC) = NA^2 NT/(2RC), 50 uV rms.
# Its rms over 4 us may stray 3 sqrt(2 RC/T) = 6.7 % from that: six standard deviations of
# a time-averaged variance, halved for an rms.
test ktc-trnoise-density {trnoise through an RC pole against NA sqrt(NT/(2RC))} -body {
    set log [lubgm::ktc::ngspice [file join $build rc] \
        [text_of [file join $cases trnoise_rc.sp]] ""]
    regexp -line {^rc_rms_uv = (\S+)$} $log -> rms
    set hand [expr {1e-3 * sqrt(5e-12 / (2 * 1e3 * 1e-12)) * 1e6}]
    puts "ktc: trnoise through RC [format %.2f $rms] uV, hand [format %.2f $hand] uV"
    near $rms $hand [expr {3 * sqrt(2 * 1e-9 / 4e-6)}]
} -result 1

# ----------------------------------------------------------------------------
# full runs
# ----------------------------------------------------------------------------

set names {ktc_density_nv ktc_noise_uv ktc_vrms_uv ktc_ratio ktc_out_noise_uv
    ktc_out_vrms_uv ktc_out_ratio ktc_n ktc_tol}

set start [clock seconds]
set clean [lubgm_run clean ktc --work build/tests/ktc/clean]
set clean_s [expr {[clock seconds] - $start}]
set clean_figures [figures_of [dict get $clean out]]
puts "ktc: clean run $clean_s s\n[dict get $clean out]"

test ktc-clean-passes {the clean deck passes and prints every figure} -body {
    set missing {}
    foreach name $names {
        if {![dict exists $clean_figures $name]} { lappend missing $name }
    }
    list [dict get $clean status] $missing [dict get $clean err]
} -result {0 {} {}}

# hand: 4kTR of 100 ohm; sqrt(2 kT/C) on the differential Cs (two sides); the output
# increment holds kT/C of both phases on both sides, 2 sqrt(kT/C) for Cs = Ci
test ktc-clean-density {one switch's density against sqrt(4kT 100 ohm), 1.2875 nV} -body {
    near [dict get $clean_figures ktc_density_nv] \
        [expr {sqrt(4 * $boltzmann * $kelvin * 100) * 1e9}] 0.01
} -result 1

test ktc-clean-cs-hand {the .noise Cs figure against sqrt(2 kT/C), 91.04 uV} -body {
    near [dict get $clean_figures ktc_noise_uv] \
        [expr {sqrt(2 * $boltzmann * $kelvin / 1e-12) * 1e6}] 0.01
} -result 1

test ktc-clean-out-hand {the .noise output figure against 2 sqrt(kT/C), 128.75 uV} -body {
    near [dict get $clean_figures ktc_out_noise_uv] \
        [expr {2 * sqrt($boltzmann * $kelvin / 1e-12) * 1e6}] 0.01
} -result 1

test ktc-cs-doubled {Cs doubled in a copy of the deck fails the hand figure} -body {
    set text [lubgm::ktc::patch [text_of [file join $root benches ktc.sp]] cs 2p]
    set f [open [file join $build doubled.sp] w]
    puts -nonewline $f $text
    close $f
    set r [lubgm_run doubled ktc --work build/tests/ktc/doubled \
        --deck build/tests/ktc/doubled.sp]
    set figures [figures_of [dict get $r out]]
    list [dict get $r status] \
        [string match "*ktc_noise_uv*from the hand kT/C*" [dict get $r err]] \
        [string match "*ktc_out_noise_uv*from the hand kT/C*" [dict get $r err]] \
        [near [dict get $figures ktc_noise_uv] \
            [expr {sqrt(2 * $boltzmann * $kelvin / 2e-12) * 1e6}] 0.01]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# amplifier noise on Cs and the total per sample
# ----------------------------------------------------------------------------

test ktc-amp-figures-hand {amplifier figures from fixed values against hand ones} -body {
    set amp [lubgm::ktc::amp_figures {ktc_amp_var 1e-8 ktc_amp_density 2e-16 ktc_amp_f3db_hz 50e6}]
    lmap name {ktc_amp_uv ktc_amp_f3db_mhz ktc_amp_onepole_uv} {
        format %.3f [dict get $amp $name]
    }
} -result {100.000 50.000 125.331}

test ktc-amp-figures-missing {an amplifier log without its density fails} -body {
    message_of { lubgm::ktc::amp_figures {ktc_amp_var 1e-8 ktc_amp_f3db_hz 50e6} }
} -match glob -result {*prints no ktc_amp_density*}

test ktc-amp-figures-no-edge {a -3 dB frequency of zero fails} -body {
    message_of { lubgm::ktc::amp_figures {ktc_amp_var 1e-8 ktc_amp_density 2e-16 ktc_amp_f3db_hz 0} }
} -match glob -result {*-3 dB frequency*}

test ktc-total-hand {phi1 64 uV, phi2 90 uV through a charge gain of 0.9, amplifier 100 uV} -body {
    set values {ktc_cs_var 4.096e-9 ktc_out2_var 6.561e-9 ktc_charge_gain 0.9}
    set total [lubgm::ktc::total $values {ktc_amp_uv 100.0}]
    list [format %.2f [dict get $total ktc_phi2_uv]] [format %.2f [dict get $total ktc_total_uv]]
} -result {90.00 148.98}

test ktc-amp-no-header {an amplifier deck without its header file fails} -body {
    message_of { lubgm::ktc::amp_deck "title\n.end\n" [file join $build none.spice] \
        [file join $root build sky130 netlist fc_ota.spice] }
} -match glob -result {*no file*none.spice*}

test ktc-cli-header-alone {--header without --netlist is a usage error} -body {
    dict get [lubgm_run header-alone ktc --work build/tests/ktc/alone --header x.spice] status
} -result 2

# fc_ota on SKY130 at tt: the integrated noise on Cs against the one-pole estimate, a second
# calculation from the density and the -3 dB frequency of the same run
test ktc-amp-sky130-onepole {fc_ota's noise on Cs within 15 % of its one-pole estimate} -body {
    set dir [file join $build amp_sky130]
    file mkdir $dir
    set header [file join $dir header.spice]
    set f [open $header w]
    puts $f [lubgm::kit::header sky130 tt]
    puts $f ".temp 27\n.param vdd=1.8"
    puts $f ".include [file join $root build sky130 netlist levels.spice]"
    close $f
    set text [lubgm::ktc::amp_deck [text_of [file join $root benches ktc_amp.sp]] $header \
        [file join $root build sky130 netlist fc_ota.spice]]
    set log [lubgm::ktc::ngspice $dir $text sky130]
    set amp [lubgm::ktc::amp_figures [lubgm::ktc::printed $log]]
    list [near [dict get $amp ktc_amp_uv] [dict get $amp ktc_amp_onepole_uv] 0.15] \
        [expr {[dict get $amp ktc_amp_f3db_mhz] > 20 && [dict get $amp ktc_amp_f3db_mhz] < 200}]
} -result {1 1}

foreach kitname {sky130 ihp-sg13g2} {
    test ktc-kit-$kitname "the clean deck passes in the configuration of $kitname" -body {
        set r [lubgm_run $kitname ktc --work build/tests/ktc/$kitname --kit $kitname]
        set figures [figures_of [dict get $r out]]
        list [dict get $r status] [dict get $r err] \
            [near [dict get $figures ktc_noise_uv] [dict get $clean_figures ktc_noise_uv] 1e-4]
    } -result {0 {} 1}
}

cleanupTests
