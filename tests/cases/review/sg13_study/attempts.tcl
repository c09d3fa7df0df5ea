# ----------------------------------------------------------------------------
# attempts.tcl  the arrangements of the SG13G2 study, in order
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] study.tcl]

# roles shared by the PMOS-input attempts: {polarity L gm/ID}
set shared [dict create input p boost_fold 1 boost_src 0 \
    margin_src 0.05 margin_tail 0.1 margin_sink 0.08 \
    roles [dict create \
        pair   {p 0.5  14} \
        sink   {n 1    14} \
        casf   {n 0.5  22} \
        boostf {n 1    22} \
        loadf  {p 2    10} \
        psrc   {p 2    22} \
        cass   {p 1    22} \
        tsrc   {p 2    16} \
        tcas   {p 0.5  18}]]

set attempts {}

# (a) starting lengths: PMOS source 2 um, cascode 1 um
set a $shared
dict set a about "PMOS pair; NMOS cascodes boosted; PMOS source 2 um, cascode 1 um, unboosted"
lappend attempts a $a

# (b) lengths the cascode's fT allows
set a $shared
dict set a roles psrc {p 1.5 22}
dict set a roles cass {p 0.35 22}
dict set a about "as (a) with PMOS source 1.5 um, cascode 0.35 um"
lappend attempts b $a

set a $shared
dict set a roles psrc {p 4 22}
dict set a roles cass {p 0.35 26}
dict set a about "as (a) with PMOS source 4 um, cascode 0.35 um at gm/ID 26"
lappend attempts b2 $a

set a $shared
dict set a roles psrc {p 1 22}
dict set a roles cass {p 0.18 22}
dict set a about "as (a) with PMOS source 1 um, cascode 0.18 um"
lappend attempts b3 $a

# (b) kept form: the pair at L 0.35 um and gm/ID 22 raises the gain without moving f_Y
set a $shared
dict set a roles psrc {p 1.5 22}
dict set a roles cass {p 0.35 22}
dict set a roles pair {p 0.35 22}
dict set a about "as (b) with the input pair at L 0.35 um, gm/ID 22"
lappend attempts kept $a

# (c) boosters on both sides
set a $shared
dict set a boost_src 1
dict set a roles psrc {p 1 14}
dict set a roles cass {p 0.25 22}
dict set a roles boosts {p 0.5 26}
dict set a roles loads {n 2 10}
dict set a about "PMOS pair; both cascodes boosted; PMOS source 1 um, cascode 0.25 um"
lappend attempts c $a

# (d) NMOS input pair
set d [dict create input n boost_fold 0 boost_src 1 \
    margin_src 0.05 margin_tail 0.1 margin_sink 0.05 \
    roles [dict create \
        pair   {n 1    14} \
        sink   {p 2    22} \
        casf   {p 0.35 22} \
        psrc   {n 1    14} \
        cass   {n 0.5  22} \
        boosts {n 1    22} \
        loads  {p 2    10} \
        tsrc   {n 1    14} \
        tcas   {n 0.5  18}]]
dict set d about "NMOS pair; NMOS cascodes boosted; PMOS folding side unboosted, source 2 um, cascode 0.35 um"
lappend attempts d1 $d

set d2 $d
dict set d2 boost_fold 1
dict set d2 roles sink {p 1 14}
dict set d2 roles casf {p 0.25 22}
dict set d2 roles boostf {p 0.5 26}
dict set d2 roles loadf {n 2 10}
dict set d2 about "NMOS pair; both cascodes boosted; PMOS folding cascode 0.25 um"
lappend attempts d2 $d2

set which [lindex $argv 0]
foreach {name a} $attempts {
    if {$which ne "" && $which ne $name} { continue }
    study::report $name $a
}
