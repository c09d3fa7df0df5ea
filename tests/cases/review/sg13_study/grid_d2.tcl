# ----------------------------------------------------------------------------
# grid_d2.tcl   search grid of attempt (d), both sides boosted
# ----------------------------------------------------------------------------

set base [dict create input n boost_fold 1 boost_src 1 margin_src 0.08 margin_tail 0.1 margin_sink 0.08 \
    roles [dict create pair {n 0.5 14} sink {p 1 12} casf {p 0.25 22} boostf {p 1 22} loadf {n 2 10} \
    psrc {n 1 12} cass {n 0.5 22} boosts {n 1 22} loads {p 2 10} tsrc {n 1 16} tcas {n 0.5 18}]]
set axes {
    roles.boostf {{p 0.5 22} {p 0.5 26} {p 1 22} {p 1 26} {p 2 26}}
    roles.casf   {{p 0.13 18} {p 0.18 22} {p 0.25 22}}
    roles.boosts {{n 1 22} {n 1 26}}
    roles.pair   {{n 0.5 14} {n 1 14}}
}
