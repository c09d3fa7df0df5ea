# ----------------------------------------------------------------------------
# prove.test    lubgm prove: tolerances, pending rows, refusals, signoff run
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lubgm

set cases [file join $root tests cases prove]
set real  [file join $root signoff fc_ota_sky130.toml]

# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

# channel transform that keeps what is written in ::captured instead of passing it on
proc capture {command handle args} {
    switch -- $command {
        initialize { return {initialize finalize write} }
        write      { append ::captured [lindex $args 0]; return "" }
    }
}

# lubgm prove through lubgm::cli::main: {status output}, stderr in the output
proc prove {args} {
    set ::captured ""
    flush stdout
    flush stderr
    chan push stdout capture
    chan push stderr capture
    set status [lubgm::cli::main [list prove {*}$args]]
    flush stdout
    flush stderr
    chan pop stderr
    chan pop stdout
    return [list $status $::captured]
}

# prove on the fixture sizes with one values fixture and one pending fixture
proc fixture {values pending} {
    global cases real
    prove --config $real --sizes [file join $cases sizes.tcl] \
        --values [file join $cases $values] --pending [file join $cases $pending]
}

# figure -> verdict from the table of a run's output
proc verdicts {out} {
    set result [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+)\s+\w+\s+.*\s(pass|MISS)$} $line -> figure verdict]} {
            dict set result $figure $verdict
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# tolerances: 3 dB on the gain, 0.15 V on the swing, 25 % of the simulated value on
# the rest
# ----------------------------------------------------------------------------

# Each values fixture puts every simulated figure 0.01 dB, 1 mV or 0.1 % of the
# simulated value inside or past its tolerance, with the prediction above or below it.
foreach {values verdict} {
    values_inside_above.csv pass
    values_past_above.csv   MISS
    values_inside_below.csv pass
    values_past_below.csv   MISS
} {
    foreach figure {dc_gain_db ugb_mhz pm_deg idd_ma vn_1mhz_nv vpp_diff_v} {
        test tolerance-$figure-[file rootname $values] "$figure of $values: $verdict" -body {
            lassign [fixture $values pending_none.txt] status out
            dict get [verdicts $out] $figure
        } -result $verdict
    }
}

test tolerance-errors {the table gives the error in dB, in percent and in V} -body {
    lassign [fixture values_past_below.csv pending_none.txt] status out
    list [regexp {dc_gain_db\s+dc_gain\s+84.1\s+87.11\s+-3.01 dB\s+3 dB\s+MISS} $out] \
        [regexp {ugb_mhz\s+ugb\s+160.2\s+213.885\s+-25.1 %\s+25 %\s+MISS} $out] \
        [regexp {vn_1mhz_nv\s+noise_1mhz\s+22.4\s+29.9065\s+-25.1 %\s+25 %\s+MISS} $out] \
        [regexp {vpp_diff_v\s+swing\s+1.16\s+1.311\s+-0.151 V\s+0.15 V\s+MISS} $out]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# misses against the pending list
# ----------------------------------------------------------------------------

test unlisted-miss {a miss not in the pending file fails with status 1} -body {
    lassign [fixture values_past_above.csv pending.txt] status out
    list $status [regexp -all {\(not in [^)]*pending.txt\)} $out] \
        [string match "*4 unlisted misses, 0 stale rows*" $out]
} -result {1 4 1}

test listed-miss {misses listed in the pending file pass} -body {
    lassign [fixture values_listed.csv pending.txt] status out
    list $status [verdicts $out] [string match "*misses (2):*" $out] \
        [string match "*prove sky130 tt: 6 figures, 2 listed misses*" $out]
} -result {0 {dc_gain_db pass ugb_mhz MISS pm_deg pass idd_ma MISS vn_1mhz_nv pass vpp_diff_v pass} 1 1}

test stale-passing {a listed row whose figure passes fails with status 1} -body {
    lassign [fixture values_inside_above.csv pending.txt] status out
    list $status [regexp -all {is in \S+ but passes or is not compared} $out]
} -result {1 2}

test stale-unchecked {a listed row of a figure that is not compared fails} -body {
    lassign [fixture values_listed.csv pending_unchecked.txt] status out
    list $status [regexp {lubgm:prove:sky130:tt:cmrr_db is in \S+ but passes} $out]
} -result {1 1}

test pending-missing {a missing pending file is an input error} -body {
    lassign [fixture values_listed.csv absent.txt] status out
    list $status [string match "*no pending list*absent.txt*" $out]
} -result {2 1}

# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------

foreach {name values message} {
    values-missing values_absent.csv  {*no values file *values_absent.csv*}
    values-garbled values_garbled.csv {*values_garbled.csv:3: 4 fields, expected 5*}
    values-text    values_text.csv    {*values_text.csv:4: value 'nan' is not a number*}
    values-header  values_header.csv  {*values_header.csv: header 'row,corner,*}
    values-lacking values_missing.csv {*0 values of ac.pm_deg at tt (rows phase_margin, phase_margin_pvt)*}
    values-no-noise values_no_noise.csv {*0 values of noise.vn_1mhz_nv at tt (rows noise_1mhz)*}
} {
    test $name "$values exits 2 and prints no table" -body {
        lassign [fixture $values pending_none.txt] status out
        list $status [string match $message $out] [string match *verdict* $out]
    } -result {2 1 0}
}

test kit-nokit {a configuration of the kit nokit exits 2 naming the known kits} -body {
    lassign [prove --config [file join $cases fc_ota_nokit.toml]] status out
    list $status [string match "*unknown kit 'nokit'; known kits: ihp-sg13g2, sky130*" $out]
} -result {2 1}

test kit-none {a configuration whose include sets no kit exits 2} -body {
    lassign [prove --config [file join $cases fc_ota_kitless.toml]] status out
    list $status [string match "*no included file sets the kit*" $out]
} -result {2 1}

test include-missing {a missing include exits 2} -body {
    lassign [prove --config [file join $cases fc_ota_lost.toml]] status out
    list $status [string match "*fc_ota_lost.limits.toml, which is missing*" $out]
} -result {2 1}

test config-missing {a missing configuration exits 2} -body {
    lassign [prove --config [file join $cases absent.toml]] status out
    list $status [string match "*no configuration *absent.toml*" $out]
} -result {2 1}

test corner-unknown {a corner the kit lacks exits 2} -body {
    lassign [prove --config $real --corner xx --sizes [file join $cases sizes.tcl]] status out
    list $status [string match "*unknown corner 'xx' of kit sky130*" $out]
} -result {2 1}

test sizes-no-noise {a design description without the predicted noise exits 2} -body {
    lassign [prove --config $real --sizes [file join $cases sizes_no_noise.tcl] \
        --values [file join $cases values_listed.csv] --pending [file join $cases pending_none.txt]] \
        status out
    list $status [string match "*sizes_no_noise.tcl has no predicted vn_1mhz_nv at tt*" $out] \
        [string match *verdict* $out]
} -result {2 1 0}

test bench-absent {a SKY130 configuration without the noise testbench exits 2} -body {
    lassign [prove --config [file join $cases fc_ota_no_noise.toml] --sizes [file join $cases sizes.tcl] \
        --values [file join $cases values_listed.csv] --pending [file join $cases pending_none.txt]] \
        status out
    list $status [string match "*fc_ota_no_noise.toml has no \\\[\\\[bench\\\]\\\] noise, which measures vn_1mhz_nv*" $out]
} -result {2 1}

test swing-skipped-sg13g2 {SG13G2 has no swing testbench: the swing is skipped with its reason, the rest compared} -body {
    lassign [prove --config [file join $root signoff fc_ota_sg13g2.toml] \
        --sizes [file join $cases sizes_sg13g2.tcl] --values [file join $cases values_sg13g2.csv] \
        --pending [file join $cases pending_none.txt]] status out
    list $status [string match "*vpp_diff_v not compared: the SG13G2 specification has no swing row*" $out] \
        [verdicts $out] [string match "*prove ihp-sg13g2 tt: 5 figures, 0 listed misses*" $out]
} -result {0 1 {dc_gain_db pass ugb_mhz pass pm_deg pass idd_ma pass vn_1mhz_nv pass} 1}

test sizes-no-corner {a design description without predicted figures at the corner exits 2} -body {
    lassign [prove --config $real --corner ss --sizes [file join $cases sizes.tcl]] status out
    list $status [string match "*sizes.tcl has no predicted figures at ss*" $out]
} -result {2 1}

test signoff-absent {without signoff on the path the run fails with status 1} -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $root build tests prove_no_tools]
    lassign [prove --config $real --sizes [file join $cases sizes.tcl] \
        --pending [file join $cases pending_none.txt]] status out
    set ::env(PATH) $path
    list $status [string match "*signoff sim * failed*" $out]
} -result {1 1}

# ----------------------------------------------------------------------------
# configuration and default paths
# ----------------------------------------------------------------------------

test config-real {the committed configuration gives the kit and the ac rows} -body {
    set setup [lubgm::prove::config $real]
    set ac {}
    foreach spec [dict get $setup specs] {
        if {[string match ac.* [lindex $spec 1]]} { lappend ac $spec }
    }
    list [dict get $setup name] [dict get $setup kit] $ac
} -result {fc_ota_sky130 sky130 {{dc_gain ac.dc_gain_db} {ugb ac.ugb_mhz} {phase_margin ac.pm_deg} {supply_current ac.idd_ma} {dc_gain_pvt ac.dc_gain_db} {ugb_pvt ac.ugb_mhz} {phase_margin_pvt ac.pm_deg} {supply_current_pvt ac.idd_ma}}}

test sizes-default {the design description follows the kit and the name before _ota} -body {
    lubgm::prove::sizes_path fc_ota_sky130 sky130
} -result [file join $root design sky130 fc sizes.tcl]

# ----------------------------------------------------------------------------
# one run through signoff (needs build/KIT/netlist from make netlist)
# ----------------------------------------------------------------------------

# The committed schematic changes with its sizing, so the verdicts are worked out here
# from the runs' own values.csv files and the fixture prediction rather than written down.
test signoff-tt {signoff sim of ac, noise and swing at tt: the table holds their tt rows and verdicts} -body {
    lassign [prove --config $real --sizes [file join $cases sizes.tcl] \
        --pending [file join $cases pending_none.txt]] status out
    set simulated [dict create]
    foreach bench {ac noise swing} {
        set csv [file join $root build signoff fc_ota_sky130.sim.$bench spec values.csv]
        set simulated [dict merge $simulated [lubgm::prove::simulated $csv tt]]
    }
    set predicted {dc_gain_db 84.1 ugb_mhz 160.2 pm_deg 78.0 idd_ma 0.553 vn_1mhz_nv 22.4 vpp_diff_v 1.16}
    set agree {}
    set want {}
    set misses 0
    foreach {figure row} {dc_gain_db dc_gain ugb_mhz ugb pm_deg phase_margin idd_ma supply_current
            vn_1mhz_nv noise_1mhz vpp_diff_v swing} {
        set got  [dict get $simulated $row]
        set diff [expr {abs([dict get $predicted $figure] - $got)}]
        switch -- $figure {
            dc_gain_db { set ok [expr {$diff <= 3}] }
            vpp_diff_v { set ok [expr {$diff <= 0.15}] }
            default    { set ok [expr {$diff <= 0.25 * abs($got)}] }
        }
        if {!$ok} { incr misses }
        dict set want $figure [expr {$ok ? "pass" : "MISS"}]
        set value [string map {. \\.} [format %.6g $got]]
        lappend agree [regexp "\n$figure +$row +\\S+ +$value " $out]
    }
    list [expr {$status == ($misses ? 1 : 0)}] $agree [expr {[verdicts $out] eq $want}] \
        [string match "*misses ($misses):*" $out]
} -result {1 {1 1 1 1 1 1} 1 1}

test signoff-tt-sg13g2 {prove on SG13G2 runs ac and noise through signoff sim, skips the swing and sets five figures} -body {
    set csvs {}
    foreach bench {ac noise} {
        set csv [file join $root build signoff fc_ota_sg13g2.sim.$bench spec values.csv]
        file delete -force $csv
        lappend csvs $csv
    }
    lassign [prove --config [file join $root signoff fc_ota_sg13g2.toml] \
        --sizes [file join $cases sizes_sg13g2.tcl] --pending [file join $cases pending_none.txt]] \
        status out
    list [lmap csv $csvs { file exists $csv }] \
        [string match "*prove ihp-sg13g2 tt: 5 figures*" $out] \
        [string match "*vpp_diff_v not compared*" $out] \
        [regexp -all -line {^(dc_gain_db|ugb_mhz|pm_deg|idd_ma|vn_1mhz_nv) } $out]
} -result {{1 1} 1 1 5}

cleanupTests
