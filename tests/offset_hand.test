# ----------------------------------------------------------------------------
# offset_hand.test  offset testbench: sign, samples, sigma against Pelgrom
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require lubgm

set build [file join $root build tests offset_hand]
file delete -force $build
file mkdir $build

set kit     [lubgm::kit::load sky130]
set netlist [file join $root build sky130 netlist]
set devices_per_type 200

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# name -> value of every "name = value" line of an ngspice log
proc printed {log} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\S+)\s+=\s+([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# one section of the PDK's combined library, its includes made absolute
# Read the section's lines and not a .lib statement of the file: ngspice takes about 5 s
# for the statement and well under 1 s for the lines.
proc kit_section {section} {
    regexp {^\.lib\s+(\S+)\s+tt$} [lubgm::kit::header sky130 tt] -> library
    set dir [file dirname $library]
    set text [slurp $library]
    if {![regexp "\n\\.lib $section\n(.*?)\n\\.endl $section\n" $text -> body]} {
        error "no section $section in $library"
    }
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set line ".include [file join $dir [string trim $path \"]]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# offset testbench on the built netlist, CONTROL in place of its own when given
proc offset_deck {section seed extra {control ""}} {
    global root netlist
    set lines [split [slurp [file join $root benches offset.sp]] \n]
    set start [lsearch -exact $lines .control]
    set body  [expr {$control eq "" ? [lrange $lines 1 end] : [lrange $lines 1 [expr {$start - 1}]]}]
    set deck  [list [lindex $lines 0] [kit_section $section] ".option seed=$seed" .temp\ 27 \
        ".param vdd=1.8" ".include [file join $netlist levels.spice]" \
        ".include [file join $netlist fc_ota.spice]" {*}$body {*}$extra]
    if {$control ne ""} { lappend deck $control .end }
    return [join $deck \n]
}

proc run {name deck} {
    global kit build
    return [printed [lubgm::char::ngspice $kit [file join $build $name] $name $deck]]
}

# instance line of DEVICE in the built netlist: {model w l mult line}
proc netlist_device {file device} {
    global netlist
    set text [string map {"\n+" " "} [slurp [file join $netlist $file]]]
    foreach line [split $text \n] {
        if {[regexp "^$device\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+sky130_fd_pr__(\\S+)\\s+(.*)$" $line -> model params]} {
            regexp -nocase {\mw=([0-9.]+)} $params -> w
            regexp -nocase {\ml=([0-9.]+)} $params -> l
            set mult 1
            regexp {\mmult=([0-9]+)} $params -> mult
            return [list $model $w $l $mult $params]
        }
    }
    error "no $device in $file"
}

# ----------------------------------------------------------------------------
# fresh operating point at tt, no mismatch
# ----------------------------------------------------------------------------

# role -> netlist file, instance, path in the testbench, drain gate source bulk nets
set roles {
    pair {fc_inpair.spice XM1 dut.xp.xm1 xdut.x1 vinp  xdut.tail xdut.tail}
    sink {fc_ota.spice    XM3 dut.xm3    xdut.x1 xdut.ns 0       0}
    top  {fc_ota.spice    XM7 dut.xm7    xdut.y1 ibias vdd       vdd}
}

set probes {}
dict for {role spec} $roles {
    lassign $spec file inst path
    dict set geometry $role [netlist_device $file $inst]
    set model [lindex [dict get $geometry $role] 0]
    foreach param {gm id} { lappend probes [lubgm::char::probe $kit $model $path $param] }
    foreach net [lrange $spec 3 end] { if {$net ne "0"} { lappend probes v($net) } }
}
set op [run op [offset_deck tt 1 {} ".control\nset num_threads=1\nop\nprint [join [lsort -unique $probes]]\n.endc"]]

proc op_value {role param} {
    global op kit roles geometry
    set model [lindex [dict get $geometry $role] 0]
    set path [lindex [dict get $roles $role] 2]
    return [dict get $op [string tolower [lubgm::char::probe $kit $model $path $param]]]
}

proc net_voltage {net} {
    global op
    return [expr {$net eq "0" ? 0.0 : [dict get $op v($net)]}]
}

# ----------------------------------------------------------------------------
# the testbench itself
# ----------------------------------------------------------------------------

test offset-systematic {without mismatch the symmetric schematic reads under 0.05 mV} -body {
    set vos [dict get [run systematic [offset_deck tt 1 {}]] vos_mv]
    expr {abs($vos) < 0.05}
} -result 1

test offset-known-source {a 2 mV source in series with the VINP pin reads +2 mV within 1 %} -body {
    set deck [string map {"Xdut VINP " "Xdut VINP_PIN "} [offset_deck tt 1 {"VSERIES VINP_PIN VINP 2m"}]]
    set vos [dict get [run known_source $deck] vos_mv]
    expr {abs($vos / 2.0 - 1) < 0.01 ? "+2 mV" : "read $vos mV"}
} -result {+2 mV}

# ----------------------------------------------------------------------------
# the 40 samples of signoff
# ----------------------------------------------------------------------------

set samples {}
foreach line [split [slurp [file join $root tests cases offset vos_tt_40.txt]] \n] {
    if {[regexp {^(\d+)\s+(\S+)$} $line -> n vos]} { dict set samples $n $vos }
}

proc sigma {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + ($v - $mean) ** 2}] }
    return [expr {sqrt($sum / ($n - 1))}]
}

test offset-samples-differ {the 40 samples of the fixture are distinct and spread by more than 0.5 mV} -body {
    set values [dict values $samples]
    list [llength $values] [llength [lsort -unique -real $values]] [expr {[sigma $values] > 0.5}]
} -result {40 40 1}

test offset-samples-reproduced {seeds 1 and 2 with the kit's tt_mm section give the fixture's samples 1 and 2} -body {
    set result {}
    foreach seed {1 2} {
        set vos [dict get [run seed_$seed [offset_deck tt_mm $seed {}]] vos_mv]
        lappend result [expr {abs($vos - [dict get $samples $seed]) < 1e-3}]
    }
    set result
} -result {1 1}

# ----------------------------------------------------------------------------
# second simulation: matching coefficients of each device at its own bias
# ----------------------------------------------------------------------------

# devices_per_type copies of each role's instance at the fresh operating point
# A copy's current error over its gm is its gate-referred error, the models' threshold
# shift and the mobility change that comes with it.
proc matching_deck {section seed} {
    global kit roles geometry devices_per_type
    set deck [list "offset_hand: device Monte Carlo" [kit_section $section] ".option seed=$seed" .temp\ 27]
    set nodes {}
    set prints {}
    dict for {role spec} $roles {
        lassign [dict get $geometry $role] model w l mult params
        lassign [lrange $spec 3 end] d g s b
        foreach net [list $d $g $s $b] {
            set node [expr {$net eq "0" ? 0 : "n_[string map {. _} $net]"}]
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
                lappend deck "V$node $node 0 [net_voltage $net]"
            }
        }
        set terminals {}
        foreach net [list $d $g $s $b] { lappend terminals [expr {$net eq "0" ? 0 : "n_[string map {. _} $net]"}] }
        for {set k 0} {$k < $devices_per_type} {incr k} {
            lappend deck "X$role$k [join $terminals] sky130_fd_pr__$model $params"
            lappend prints [lubgm::char::probe $kit $model $role$k id] [lubgm::char::probe $kit $model $role$k gm]
        }
    }
    lappend deck .control "set num_threads=1" op
    foreach {id gm} $prints { lappend deck "print $id $gm" }
    lappend deck .endc .end
    return [join $deck \n]
}

# role -> single-device sigma of the gate-referred error (V) of one run
proc gate_sigma {name section seed} {
    global roles geometry devices_per_type kit
    set values [run $name [matching_deck $section $seed]]
    set result [dict create]
    dict for {role spec} $roles {
        set model [lindex [dict get $geometry $role] 0]
        set ids {}
        set gms {}
        for {set k 0} {$k < $devices_per_type} {incr k} {
            lappend ids [dict get $values [string tolower [lubgm::char::probe $kit $model $role$k id]]]
            lappend gms [dict get $values [string tolower [lubgm::char::probe $kit $model $role$k gm]]]
        }
        set mean [expr {[tcl::mathop::+ {*}$ids] / double($devices_per_type)}]
        set errors {}
        foreach id $ids gm $gms { lappend errors [expr {($id - $mean) / $gm}] }
        dict set result $role [sigma $errors]
    }
    return $result
}

set single [gate_sigma matching tt_mm 1]

test matching-switch {with the tt section (MC_MM_SWITCH=0) every copy carries the same current} -body {
    set flat [gate_sigma matching_off tt 1]
    set result {}
    dict for {role s} $flat { lappend result [expr {$s < 1e-6}] }
    set result
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Pelgrom estimate against the 40 samples
# ----------------------------------------------------------------------------

# A pair's difference has sigma A / sqrt(W L) with A = sqrt(2) sigma_single sqrt(W L), so
# at the same W and L it is sqrt(2) times the single-device sigma. Each pair is referred to
# the input by its gm over gm1.
set gm1 [op_value pair gm]
set variance 0.0
dict for {role s} $single {
    lassign [dict get $geometry $role] model w l mult
    set area [expr {$w * $l * $mult}]
    set coefficient [expr {sqrt(2) * $s * 1e3 * sqrt($area)}]
    set pair_sigma [expr {$coefficient / sqrt($area)}]
    set ratio [expr {[op_value $role gm] / $gm1}]
    set variance [expr {$variance + ($ratio * $pair_sigma) ** 2}]
    puts [format "%-5s %-14s W L m %6.2f %5.2f %d  A %6.2f mV um  pair %5.3f mV  gm/gm1 %5.3f  at input %5.3f mV" \
        $role $model $w $l $mult $coefficient $pair_sigma $ratio [expr {$ratio * $pair_sigma}]]
}
set hand [expr {sqrt($variance)}]
set simulated [sigma [dict values $samples]]
puts [format "sigma: Pelgrom %.3f mV, 40 samples of signoff %.3f mV, ratio %.3f" $hand $simulated [expr {$simulated / $hand}]]

# The band allows the spread of a 40-sample sigma (about 11 %) and of the coefficients
# (about 5 % each), twice over.
proc agrees {simulated hand} {
    set ratio [expr {$simulated / $hand}]
    return [expr {$ratio > 0.7 && $ratio < 1.4}]
}

test offset-pelgrom {the sigma of the 40 samples is within 0.7 to 1.4 times the Pelgrom estimate} -body {
    agrees $simulated $hand
} -result 1

test offset-pelgrom-factor-two {a sigma twice or half the simulated one falls outside the band} -body {
    list [agrees [expr {2 * $simulated}] $hand] [agrees [expr {$simulated / 2}] $hand]
} -result {0 0}

cleanupTests
