# ----------------------------------------------------------------------------
# grid_c.tcl    search grid of attempt (c), both sides boosted
# ----------------------------------------------------------------------------

set base [dict create input p boost_fold 1 boost_src 1 margin_src 0.08 margin_tail 0.1 margin_sink 0.1 \
    roles [dict create pair {p 0.5 14} sink {n 1 12} casf {n 0.5 22} boostf {n 1 22} \
    loadf {p 2 10} psrc {p 1 14} cass {p 0.25 22} boosts {p 1 22} loads {n 2 10} tsrc {p 2 16} tcas {p 0.5 18}]]
set axes {
    roles.boosts {{p 0.5 22} {p 0.5 26} {p 1 22} {p 1 26} {p 2 26}}
    roles.cass   {{p 0.13 18} {p 0.18 18} {p 0.18 22} {p 0.25 18} {p 0.25 22}}
    roles.psrc   {{p 0.5 10} {p 1 10} {p 1 14}}
    roles.boostf {{n 1 22} {n 1 26}}
}
