# ----------------------------------------------------------------------------
# remedy.tcl    netlist edits of the CMFB remedies
# ----------------------------------------------------------------------------

# ---- single edits ------------------------------------------------------------
# instance INST with its W or L times FACTOR; SKY130 lines give W=38, SG13G2 w=54u
proc cmfb::scale {ota inst key factor} {
    set out {}
    foreach line [split $ota \n] {
        if {[string match "X$inst *" $line]} {
            if {![regexp -nocase "\\m${key}=(\[0-9.eE+-\]+)(u?)" $line all value unit]} {
                error "no $key on X$inst"
            }
            set new [format %.4g [expr {$value * $factor}]]
            regsub -nocase "\\m${key}=$value$unit" $line "${key}=$new$unit" line
        }
        lappend out $line
    }
    return [join $out \n]
}

# line of instance INST
proc cmfb::line {ota inst} {
    foreach line [split $ota \n] {
        if {[string match "X$inst *" $line]} { return $line }
    }
    error "no X$inst"
}

# ---- split sink --------------------------------------------------------------
# Half the folding sink current comes from fixed sinks MF3, MF4 copied from the NB
# diode MN0, the other half from M3, M4 that the CMFB steers.
proc cmfb::split_sink {ota kit} {
    set width [dict get {sky130 31.9 ihp-sg13g2 34.8} $kit]
    set mn0 [cmfb::line $ota MN0]
    set ota [scale $ota M3 w 0.5]
    set ota [scale $ota M4 w 0.5]
    set added {}
    foreach {name drain} {MF3 X1 MF4 X2} {
        set line [string map [list "XMN0 NB NB VSS VSS" "X$name $drain NB VSS VSS"] $mn0]
        regsub -nocase {\mw=([0-9.eE+-]+)} $line "w=$width" line
        lappend added $line
    }
    set mc5 [cmfb::line $ota MC5]
    set ota [string map [list $mc5 "$mc5\n[join $added \n]"] $ota]
    return [join [lmap l [split $ota \n] { set l }] \n]
}

# ---- switched-capacitor CMFB alone --------------------------------------------
# The sense node drives the sinks M3, M4 through VCMC, and C2 stores VCM minus the
# gate voltage of a replica NSB in phi1. The replica MC5 runs at a quarter of its
# committed current from a copy of MB1; the pair MC0..MC4 and the mirror MC6 go.
proc cmfb::pure_sc {ota kit} {
    set feed [dict get {sky130 6.45 ihp-sg13g2 6.17} $kit]
    set out {}
    foreach line [split $ota \n] {
        if {[regexp {^X(MC0|MC1|MC2|MC3|MC4|MC6) } $line]} continue
        if {[regexp {^XM(3|4) } $line]} {
            set line [string map {" NS VSS VSS " " VCMC VSS VSS "} $line]
        }
        if {[regexp {^XMS(4|8)[NP] } $line]} {
            set line [string map {" VCM " " NSB "} $line]
        }
        if {[string match "XMC5 *" $line]} {
            set line [string map {"XMC5 NS NS " "XMC5 NSB NSB "} $line]
        }
        lappend out $line
    }
    set ota [join $out \n]
    set ota [scale $ota MC5 w 0.25]
    set feedline [string map {"XMB1 NB IBIAS " "XMC6 NSB IBIAS "} [line $ota MB1]]
    set mc5 [line $ota MC5]
    set ota [string map [list $mc5 "$mc5\n$feedline"] $ota]
    return [scale $ota MC6 w [expr {$feed * 0.25}]]
}

# ---- designs -----------------------------------------------------------------
# design name -> netlist: committed, or edits joined by commas, each INST.KEY*FACTOR,
# split or puresc
proc cmfb::variant {kit design} {
    set ota [netlist $kit]
    if {$design eq "committed"} { return $ota }
    foreach edit [split $design ,] {
        if {$edit eq "split"} {
            set ota [split_sink $ota $kit]
        } elseif {$edit eq "puresc"} {
            set ota [pure_sc $ota $kit]
        } elseif {[regexp {^(\w+)\.(w|l)\*([0-9.]+)$} $edit -> inst key factor]} {
            set ota [scale $ota $inst $key $factor]
        } else {
            error "unknown edit $edit"
        }
    }
    return $ota
}
